v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------------
rx_term.sch   Pad termination, pad load and vcm decoupling
----------------------------------------------------------------------} 0 -400 0 0 0.3 0.3 {}
C {iopin.sym} -200 -250 0 0 {name=p1 lab=padp}
C {iopin.sym} -200 -210 0 0 {name=p2 lab=padn}
C {opin.sym} -200 -170 0 0 {name=p3 lab=inp}
C {opin.sym} -200 -130 0 0 {name=p4 lab=inn}
C {iopin.sym} -200 -90 0 0 {name=p5 lab=vcm}
C {iopin.sym} -200 -50 0 0 {name=p6 lab=vss}
T {termination} 0 -120 0 0 0.25 0.25 {}
C {res.sym} 0 0 0 0 {name=R1 value="\{50*rscale\}" m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=padp}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=vcm}
T {50 ohm: matched to the line} 70 -10 0 0 0.15 0.15 {}
C {res.sym} 500 0 0 0 {name=R2 value="\{50*rscale\}" m=1}
C {lab_pin.sym} 500 -30 0 0 {name=l3 sig_type=std_logic lab=padn}
C {lab_pin.sym} 500 30 0 0 {name=l4 sig_type=std_logic lab=vcm}
T {50 ohm: matched to the line} 570 -10 0 0 0.15 0.15 {}
T {pad and ESD load} 0 130 0 0 0.25 0.25 {}
C {capa.sym} 0 250 0 0 {name=C1 value="\{150f*cscale\}" m=1}
C {lab_pin.sym} 0 220 0 0 {name=l5 sig_type=std_logic lab=padp}
C {lab_pin.sym} 0 280 0 0 {name=l6 sig_type=std_logic lab=vss}
T {150 fF: pad and ESD} 70 240 0 0 0.15 0.15 {}
C {capa.sym} 500 250 0 0 {name=C2 value="\{150f*cscale\}" m=1}
C {lab_pin.sym} 500 220 0 0 {name=l7 sig_type=std_logic lab=padn}
C {lab_pin.sym} 500 280 0 0 {name=l8 sig_type=std_logic lab=vss}
T {150 fF: pad and ESD} 570 240 0 0 0.15 0.15 {}
T {series isolation} 0 380 0 0 0.25 0.25 {}
C {res.sym} 0 500 0 0 {name=R3 value="\{10*rscale\}" m=1}
C {lab_pin.sym} 0 470 0 0 {name=l9 sig_type=std_logic lab=padp}
C {lab_pin.sym} 0 530 0 0 {name=l10 sig_type=std_logic lab=inp}
T {10 ohm: secondary ESD isolation of the gates, pole above 300 GHz} 70 490 0 0 0.15 0.15 {}
C {res.sym} 500 500 0 0 {name=R4 value="\{10*rscale\}" m=1}
C {lab_pin.sym} 500 470 0 0 {name=l11 sig_type=std_logic lab=padn}
C {lab_pin.sym} 500 530 0 0 {name=l12 sig_type=std_logic lab=inn}
T {10 ohm: secondary ESD isolation of the gates, pole above 300 GHz} 570 490 0 0 0.15 0.15 {}
T {vcm decoupling} 0 630 0 0 0.25 0.25 {}
C {capa.sym} 0 750 0 0 {name=C3 value="\{2p*cscale\}" m=1}
C {lab_pin.sym} 0 720 0 0 {name=l13 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 0 780 0 0 {name=l14 sig_type=std_logic lab=vss}
T {2 pF: holds vcm against pad common-mode steps} 70 740 0 0 0.15 0.15 {}
