v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
T {----------------------------------------------------------------------
clk_buf.sym   Clock buffer for ck0 and ck180
----------------------------------------------------------------------} -130 -130 0 0 0.15 0.15 {}
P 4 5 -60 -60 60 -60 60 60 -60 60 -60 -60 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=ckp dir=in}
L 4 -80 -40 -60 -40 {}
T {ckp} -55 -46 0 0 0.2 0.2 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=ckn dir=in}
L 4 -80 -20 -60 -20 {}
T {ckn} -55 -26 0 0 0.2 0.2 {}
B 5 77.5 -42.5 82.5 -37.5 {name=ck0 dir=out}
L 4 60 -40 80 -40 {}
T {ck0} 55 -46 0 1 0.2 0.2 {}
B 5 77.5 -22.5 82.5 -17.5 {name=ck180 dir=out}
L 4 60 -20 80 -20 {}
T {ck180} 55 -26 0 1 0.2 0.2 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
L 4 0 -80 0 -60 {}
T {vdd} 4 -76 0 0 0.2 0.2 {}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
L 4 0 80 0 60 {}
T {vss} 4 64 0 0 0.2 0.2 {}
T {@symname} -30 20 0 0 0.2 0.2 {}
T {@name} -30 35 0 0 0.2 0.2 {}
