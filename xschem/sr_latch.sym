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
sr_latch.sym   SR latch switching in one gate on either edge
----------------------------------------------------------------------} -120 -160 0 0 0.15 0.15 {layer=8}
P 4 5 -80 -20 80 -20 80 80 -80 80 -80 -20 {}
T {@symname} -40 85 0 0 0.25 0.25 {}
T {@name} -40 -40 0 0 0.25 0.25 {}
L 4 -100 0 -80 0 {}
T {s} -75 -6 0 0 0.2 0.2 {}
L 4 -100 20 -80 20 {}
T {r} -75 14 0 0 0.2 0.2 {}
L 4 80 0 100 0 {}
T {q} 75 -6 0 1 0.2 0.2 {}
L 4 80 20 100 20 {}
T {qb} 75 14 0 1 0.2 0.2 {}
L 4 80 40 100 40 {}
T {vdd} 75 34 0 1 0.2 0.2 {}
L 4 80 60 100 60 {}
T {vss} 75 54 0 1 0.2 0.2 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=s dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=r dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=q dir=out}
B 5 97.5 17.5 102.5 22.5 {name=qb dir=out}
B 5 97.5 37.5 102.5 42.5 {name=vdd dir=inout}
B 5 97.5 57.5 102.5 62.5 {name=vss dir=inout}
