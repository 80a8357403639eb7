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
thr_dac.sym   Sign and 6-bit magnitude threshold DAC
----------------------------------------------------------------------} -120 -240 0 0 0.15 0.15 {layer=8}
P 4 5 -80 -20 80 -20 80 160 -80 160 -80 -20 {}
T {@symname} -40 165 0 0 0.25 0.25 {}
T {@name} -40 -40 0 0 0.25 0.25 {}
L 4 -100 0 -80 0 {}
T {s} -75 -6 0 0 0.2 0.2 {}
L 4 -100 20 -80 20 {}
T {m5} -75 14 0 0 0.2 0.2 {}
L 4 -100 40 -80 40 {}
T {m4} -75 34 0 0 0.2 0.2 {}
L 4 -100 60 -80 60 {}
T {m3} -75 54 0 0 0.2 0.2 {}
L 4 -100 80 -80 80 {}
T {m2} -75 74 0 0 0.2 0.2 {}
L 4 -100 100 -80 100 {}
T {m1} -75 94 0 0 0.2 0.2 {}
L 4 -100 120 -80 120 {}
T {m0} -75 114 0 0 0.2 0.2 {}
L 4 80 0 100 0 {}
T {injp} 75 -6 0 1 0.2 0.2 {}
L 4 80 20 100 20 {}
T {injn} 75 14 0 1 0.2 0.2 {}
L 4 -100 140 -80 140 {}
T {vbn_dac} -75 134 0 0 0.2 0.2 {}
L 4 80 40 100 40 {}
T {vdd} 75 34 0 1 0.2 0.2 {}
L 4 80 60 100 60 {}
T {vss} 75 54 0 1 0.2 0.2 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=s dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=m5 dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=m4 dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=m3 dir=in}
B 5 -102.5 77.5 -97.5 82.5 {name=m2 dir=in}
B 5 -102.5 97.5 -97.5 102.5 {name=m1 dir=in}
B 5 -102.5 117.5 -97.5 122.5 {name=m0 dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=injp dir=inout}
B 5 97.5 17.5 102.5 22.5 {name=injn dir=inout}
B 5 -102.5 137.5 -97.5 142.5 {name=vbn_dac dir=in}
B 5 97.5 37.5 102.5 42.5 {name=vdd dir=inout}
B 5 97.5 57.5 102.5 62.5 {name=vss dir=inout}
