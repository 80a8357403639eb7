v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -20 60 -20 {}
L 4 -60 160 60 160 {}
L 4 -60 -20 -60 160 {}
L 4 60 -20 60 160 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=a dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=b dir=in}
B 5 -82.5 37.5 -77.5 42.5 {name=sel dir=in}
B 5 -82.5 57.5 -77.5 62.5 {name=selb dir=in}
B 5 -82.5 77.5 -77.5 82.5 {name=clk dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=q dir=out}
B 5 77.5 17.5 82.5 22.5 {name=qb dir=out}
B 5 -82.5 97.5 -77.5 102.5 {name=vdd dir=inout}
B 5 -82.5 117.5 -77.5 122.5 {name=vss dir=inout}
L 4 -80 0 -60 0 {}
T {a} -55 -6 0 0 0.2 0.2 {}
L 4 -80 20 -60 20 {}
T {b} -55 14 0 0 0.2 0.2 {}
L 4 -80 40 -60 40 {}
T {sel} -55 34 0 0 0.2 0.2 {}
L 4 -80 60 -60 60 {}
T {selb} -55 54 0 0 0.2 0.2 {}
L 4 -80 80 -60 80 {}
T {clk} -55 74 0 0 0.2 0.2 {}
L 4 60 0 80 0 {}
T {q} 55 -6 0 1 0.2 0.2 {}
L 4 60 20 80 20 {}
T {qb} 55 14 0 1 0.2 0.2 {}
L 4 -80 100 -60 100 {}
T {vdd} -55 94 0 0 0.2 0.2 {}
L 4 -80 120 -60 120 {}
T {vss} -55 114 0 0 0.2 0.2 {}
T {@symname} -40 165 0 0 0.25 0.25 {}
T {@name} -40 -40 0 0 0.25 0.25 {}
