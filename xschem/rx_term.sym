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
rx_term.sym   Pad termination
----------------------------------------------------------------------} -130 -150 0 0 0.15 0.15 {}
P 4 5 -60 -80 60 -80 60 80 -60 80 -60 -80 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=padp dir=inout}
L 4 -80 -60 -60 -60 {}
T {padp} -55 -66 0 0 0.2 0.2 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=padn dir=inout}
L 4 -80 -40 -60 -40 {}
T {padn} -55 -46 0 0 0.2 0.2 {}
B 5 77.5 -62.5 82.5 -57.5 {name=inp dir=out}
L 4 60 -60 80 -60 {}
T {inp} 55 -66 0 1 0.2 0.2 {}
B 5 77.5 -42.5 82.5 -37.5 {name=inn dir=out}
L 4 60 -40 80 -40 {}
T {inn} 55 -46 0 1 0.2 0.2 {}
B 5 77.5 -22.5 82.5 -17.5 {name=vcm dir=inout}
L 4 60 -20 80 -20 {}
T {vcm} 55 -26 0 1 0.2 0.2 {}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout}
L 4 0 100 0 80 {}
T {vss} 4 84 0 0 0.2 0.2 {}
T {@symname} -30 -10 0 0 0.2 0.2 {}
T {@name} -30 5 0 0 0.2 0.2 {}
