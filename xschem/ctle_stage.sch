v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------------
ctle_stage.sch   Source-degenerated CML equaliser stage
----------------------------------------------------------------------} 0 -400 0 0 0.3 0.3 {}
C {ipin.sym} -200 -250 0 0 {name=p1 lab=inp}
C {ipin.sym} -200 -210 0 0 {name=p2 lab=inn}
C {opin.sym} -200 -170 0 0 {name=p3 lab=outp}
C {opin.sym} -200 -130 0 0 {name=p4 lab=outn}
C {ipin.sym} -200 -90 0 0 {name=p5 lab=vbn}
C {iopin.sym} -200 -50 0 0 {name=p6 lab=vdd}
C {iopin.sym} -200 -10 0 0 {name=p7 lab=vss}
T {loads} 0 -120 0 0 0.25 0.25 {}
C {res.sym} 0 0 0 0 {name=R1 value="\{330*rscale\}" m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=outn}
T {330 ohm: 0.235 V drop at 714 uA, output near 0.465 V} 70 -10 0 0 0.15 0.15 {}
C {res.sym} 500 0 0 0 {name=R2 value="\{330*rscale\}" m=1}
C {lab_pin.sym} 500 -30 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 500 30 0 0 {name=l4 sig_type=std_logic lab=outp}
T {330 ohm: matches R1} 570 -10 0 0 0.15 0.15 {}
T {input pair} 0 130 0 0 0.25 0.25 {}
C {asap7/nfet.sym} 0 250 0 0 {name=M1 model=nmos_slvt nfin=192}
C {lab_pin.sym} 20 220 0 0 {name=l5 sig_type=std_logic lab=outn}
C {lab_pin.sym} 20 280 0 0 {name=l6 sig_type=std_logic lab=sp}
C {lab_pin.sym} -20 250 0 0 {name=l7 sig_type=std_logic lab=inp}
C {lab_pin.sym} 20 250 0 0 {name=l8 sig_type=std_logic lab=vss}
T {192 fins: near weak inversion for gm/Id of about 12} 70 240 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 500 250 0 0 {name=M2 model=nmos_slvt nfin=192}
C {lab_pin.sym} 520 220 0 0 {name=l9 sig_type=std_logic lab=outp}
C {lab_pin.sym} 520 280 0 0 {name=l10 sig_type=std_logic lab=sn}
C {lab_pin.sym} 480 250 0 0 {name=l11 sig_type=std_logic lab=inn}
C {lab_pin.sym} 520 250 0 0 {name=l12 sig_type=std_logic lab=vss}
T {192 fins: matches M1} 570 240 0 0 0.15 0.15 {}
T {degeneration} 0 380 0 0 0.25 0.25 {}
C {res.sym} 0 500 0 0 {name=R3 value="\{600*rscale\}" m=1}
C {lab_pin.sym} 0 470 0 0 {name=l13 sig_type=std_logic lab=sp}
C {lab_pin.sym} 0 530 0 0 {name=l14 sig_type=std_logic lab=sn}
T {600 ohm: DC gain near -3.9 dB a stage} 70 490 0 0 0.15 0.15 {}
C {capa.sym} 500 500 0 0 {name=C1 value="\{70f*cscale\}" m=1}
C {lab_pin.sym} 500 470 0 0 {name=l15 sig_type=std_logic lab=sp}
C {lab_pin.sym} 500 530 0 0 {name=l16 sig_type=std_logic lab=sn}
T {70 fF: zero near 3.8 GHz at tt, ss peaking 13 dB} 570 490 0 0 0.15 0.15 {}
T {split tail} 0 630 0 0 0.25 0.25 {}
C {asap7/nfet.sym} 0 750 0 0 {name=M3 model=nmos_slvt nfin=128}
C {lab_pin.sym} 20 720 0 0 {name=l17 sig_type=std_logic lab=sp}
C {lab_pin.sym} 20 780 0 0 {name=l18 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 750 0 0 {name=l19 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 20 750 0 0 {name=l20 sig_type=std_logic lab=vss}
T {128 fins: 714 uA at 0.2 V of VDS} 70 740 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 500 750 0 0 {name=M4 model=nmos_slvt nfin=128}
C {lab_pin.sym} 520 720 0 0 {name=l21 sig_type=std_logic lab=sn}
C {lab_pin.sym} 520 780 0 0 {name=l22 sig_type=std_logic lab=vss}
C {lab_pin.sym} 480 750 0 0 {name=l23 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 520 750 0 0 {name=l24 sig_type=std_logic lab=vss}
T {128 fins: matches M3} 570 740 0 0 0.15 0.15 {}
