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
strongarm.sym   StrongARM latch with DAC injection nodes
----------------------------------------------------------------------} -120 -200 0 0 0.15 0.15 {layer=8}
P 4 5 -80 -20 80 -20 80 120 -80 120 -80 -20 {}
T {@symname} -40 125 0 0 0.25 0.25 {}
T {@name} -40 -40 0 0 0.25 0.25 {}
L 4 -100 0 -80 0 {}
T {inp} -75 -6 0 0 0.2 0.2 {}
L 4 -100 20 -80 20 {}
T {inn} -75 14 0 0 0.2 0.2 {}
L 4 -100 40 -80 40 {}
T {clk} -75 34 0 0 0.2 0.2 {}
L 4 80 0 100 0 {}
T {outp} 75 -6 0 1 0.2 0.2 {}
L 4 80 20 100 20 {}
T {outn} 75 14 0 1 0.2 0.2 {}
L 4 80 40 100 40 {}
T {injp} 75 34 0 1 0.2 0.2 {}
L 4 80 60 100 60 {}
T {injn} 75 54 0 1 0.2 0.2 {}
L 4 80 80 100 80 {}
T {vdd} 75 74 0 1 0.2 0.2 {}
L 4 80 100 100 100 {}
T {vss} 75 94 0 1 0.2 0.2 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=inp dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=inn dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=clk dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=outp dir=out}
B 5 97.5 17.5 102.5 22.5 {name=outn dir=out}
B 5 97.5 37.5 102.5 42.5 {name=injp dir=inout}
B 5 97.5 57.5 102.5 62.5 {name=injn dir=inout}
B 5 97.5 77.5 102.5 82.5 {name=vdd dir=inout}
B 5 97.5 97.5 102.5 102.5 {name=vss dir=inout}
