v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------------
ctle_stage.sch   Source-degenerated CML equaliser stage
----------------------------------------------------------------------} -160 -420 0 0 0.3 0.3 {}
N 20 -240 200 -240 {lab=vdd}
N 200 -240 380 -240 {lab=vdd}
N 200 -280 200 -240 {lab=vdd}
N 20 -240 20 -190 {lab=vdd}
N 380 -240 380 -190 {lab=vdd}
N 20 -130 20 -80 {lab=outn}
N 20 -80 20 -30 {lab=outn}
N 380 -130 380 -80 {lab=outp}
N 380 -80 380 -30 {lab=outp}
N -120 -80 20 -80 {lab=outn}
N 20 -80 170 -80 {lab=outn}
N 230 -80 380 -80 {lab=outp}
N 380 -80 520 -80 {lab=outp}
N -120 0 -20 0 {lab=inp}
N 420 0 520 0 {lab=inn}
N 20 30 20 100 {lab=sp}
N 20 100 20 170 {lab=sp}
N 20 170 20 240 {lab=sp}
N 380 30 380 100 {lab=sn}
N 380 100 380 170 {lab=sn}
N 380 170 380 240 {lab=sn}
N 20 100 100 100 {lab=sp}
N 100 100 170 100 {lab=sp}
N 230 100 300 100 {lab=sn}
N 300 100 380 100 {lab=sn}
N 20 170 170 170 {lab=sp}
N 230 170 380 170 {lab=sn}
N 20 300 20 340 {lab=vss}
N 380 300 380 340 {lab=vss}
N 20 340 200 340 {lab=vss}
N 200 340 380 340 {lab=vss}
N 200 340 200 380 {lab=vss}
N -120 270 -70 270 {lab=vbn}
N -70 270 -20 270 {lab=vbn}
N -70 270 -70 420 {lab=vbn}
N -70 420 470 420 {lab=vbn}
N 470 270 470 420 {lab=vbn}
N 420 270 470 270 {lab=vbn}
C {iopin.sym} 200 -280 3 0 {name=p6 lab=vdd}
C {iopin.sym} 200 380 1 0 {name=p7 lab=vss}
C {ipin.sym} -120 0 0 0 {name=p1 lab=inp}
C {ipin.sym} 520 0 2 0 {name=p2 lab=inn}
C {opin.sym} 520 -80 0 0 {name=p3 lab=outp}
C {opin.sym} -120 -80 2 0 {name=p4 lab=outn}
C {ipin.sym} -120 270 0 0 {name=p5 lab=vbn}
C {res.sym} 20 -160 0 0 {name=R1 value="\{330*rscale\}" m=1}
T {330 ohm: 0.235 V drop at 714 uA
sets the output common mode} -190 -175 0 0 0.15 0.15 {}
C {res.sym} 380 -160 0 0 {name=R2 value="\{330*rscale\}" m=1}
T {330 ohm: matches R1} 400 -175 0 0 0.15 0.15 {}
C {res.sym} 200 -80 3 0 {name=R5 value="\{2.5k*rscale\}" m=1}
T {2.5 kohm across the outputs: sets the
differential gain (main cursor 151 mV
at ss, 114 mV at ff); no DC current, so the
common mode stays set by R1 and R2} 110 -150 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 0 0 0 0 {name=M1 model=nmos_slvt nfin=192}
T {192 fins: gm/Id near 16,
leaves 0.2 V on the tail} -190 30 0 0 0.15 0.15 {}
C {lab_pin.sym} 60 0 2 0 {name=l1 sig_type=std_logic lab=vss}
N 20 0 60 0 {lab=vss}
C {asap7/nfet.sym} 400 0 0 1 {name=M2 model=nmos_slvt nfin=192}
T {192 fins: matches M1} 430 30 0 0 0.15 0.15 {}
C {lab_pin.sym} 340 0 0 0 {name=l2 sig_type=std_logic lab=vss}
N 340 0 380 0 {lab=vss}
C {lab_wire.sym} 100 100 0 0 {name=l5 sig_type=std_logic lab=sp}
C {lab_wire.sym} 300 100 0 0 {name=l6 sig_type=std_logic lab=sn}
C {res.sym} 200 100 3 0 {name=R3 value="\{350*rscale\}" m=1}
T {350 ohm: 11 dB of peaking at ss, which
leaves h1 to the DFE (h1 >= 0 at tt)} 130 50 0 0 0.15 0.15 {}
C {capa.sym} 200 170 3 0 {name=C1 value="\{120f*cscale\}" m=1}
T {120 fF: zero near 3.8 GHz at tt, so the
+20% passives at ss peak 1.2 dB more than
tt and tt keeps h1 positive} 110 190 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 0 270 0 0 {name=M3 model=nmos_slvt nfin=128}
T {128 fins: 714 uA at 0.2 V of VDS} -210 200 0 0 0.15 0.15 {}
C {lab_pin.sym} 60 270 2 0 {name=l3 sig_type=std_logic lab=vss}
N 20 270 60 270 {lab=vss}
C {asap7/nfet.sym} 400 270 0 1 {name=M4 model=nmos_slvt nfin=128}
T {128 fins: matches M3} 490 290 0 0 0.15 0.15 {}
C {lab_pin.sym} 340 270 0 0 {name=l4 sig_type=std_logic lab=vss}
N 340 270 380 270 {lab=vss}
