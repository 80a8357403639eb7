DFE critical loop: slicer clock-to-q and mux-latch set-up at 10 mV overdrive
* ----------------------------------------------------------------------
* loop.sp   Critical loop slack of the DFE at 10 mV overdrive
* ----------------------------------------------------------------------

.include header.spice
.include cells.spice
.include levels.spice

.param vcm = 0.475

vdd  vdd  0 {vdd}
vss  vss  0 0

* ----------------------------------------------------------------------
* Bench clock and clock buffer
* ----------------------------------------------------------------------
vckp ckp_src 0 pwl(
+ 0 0
+ 32.5p 0 47.5p {vdd}
+ 95p {vdd} 110p 0
+ 157.5p 0 172.5p {vdd}
+ 220p {vdd} 235p 0
+ 282.5p 0 297.5p {vdd}
+ 345p {vdd} 360p 0
+ 407.5p 0 422.5p {vdd}
+ 470p {vdd} 485p 0
+ 532.5p 0 547.5p {vdd}
+ 595p {vdd} 610p 0
+ 657.5p 0 672.5p {vdd}
+ 720p {vdd} 735p 0
+ 782.5p 0 797.5p {vdd}
+ 845p {vdd} 860p 0
+ )
vckn ckn_src 0 pwl(
+ 0 {vdd}
+ 32.5p {vdd} 47.5p 0
+ 95p 0 110p {vdd}
+ 157.5p {vdd} 172.5p 0
+ 220p 0 235p {vdd}
+ 282.5p {vdd} 297.5p 0
+ 345p 0 360p {vdd}
+ 407.5p {vdd} 422.5p 0
+ 470p 0 485p {vdd}
+ 532.5p {vdd} 547.5p 0
+ 595p 0 610p {vdd}
+ 657.5p {vdd} 672.5p 0
+ 720p 0 735p {vdd}
+ 782.5p {vdd} 797.5p 0
+ 845p 0 860p {vdd}
+ )
rckp    ckp_src ckp 50
rckn    ckn_src ckn 50
xclk    ckp ckn ck0 ck180 vdd vss clk_buf
cwck0   ck0   vss {cw_clock*wire_all*cscale}
cwck180 ck180 vss {cw_clock*wire_all*cscale}

* ----------------------------------------------------------------------
* Input through the CTLE output impedance
* ----------------------------------------------------------------------
* Each slot is centred 25 ps after its bench clock edge, on the
* sampling instant behind the clock buffer. A test slot is 10 mV from the
* threshold, every other slot 100 mV. The 4.7 fF a side is the second
* CTLE stage's own output capacitance (AC run of ctle_stage, tt), which
* with its load resistor sets how far slicer kickback moves the input.
vinp inp_src 0 pwl(
+ 0 {vcm-0.05}
+ 211.25p {vcm-0.05} 231.25p {vcm+0.005}
+ 336.25p {vcm+0.005} 356.25p {vcm-0.005}
+ 461.25p {vcm-0.005} 481.25p {vcm-0.05}
+ 523.75p {vcm-0.05} 543.75p {vcm+0.005}
+ 648.75p {vcm+0.005} 668.75p {vcm-0.005}
+ 773.75p {vcm-0.005} 793.75p {vcm-0.05}
+ )
vinn inn_src 0 pwl(
+ 0 {vcm+0.05}
+ 211.25p {vcm+0.05} 231.25p {vcm-0.005}
+ 336.25p {vcm-0.005} 356.25p {vcm+0.005}
+ 461.25p {vcm+0.005} 481.25p {vcm+0.05}
+ 523.75p {vcm+0.05} 543.75p {vcm-0.005}
+ 648.75p {vcm-0.005} 668.75p {vcm+0.005}
+ 773.75p {vcm+0.005} 793.75p {vcm+0.05}
+ )
rinp    inp_src inp {330*rscale}
rinn    inn_src inn {330*rscale}
cctp    inp     vss 4.7f
cctn    inn     vss 4.7f

* ----------------------------------------------------------------------
* DFE, data codes zero, deserialiser front as load
* ----------------------------------------------------------------------
* With every data threshold at zero both slicers of a phase decide alike,
* and the select alone decides which of them a case goes through. The
* error slicer sits at +60 (about 150 mV), above every input slot, as it
* does near dLev + h1 in the lane. The deserialiser's retiming latches
* load the decisions and the clocks, and a mux-latch clock input stands
* in for the divider on ck180.
xdfe inp inn ck0 ck180
+ vss vss vss vss vss vss vss  vss vss vss vss vss vss vss
+ vss vss vss vss vss vss vss  vss vss vss vss vss vss vss
+ vss vss vdd vdd vdd vdd vss vss
+ d_even d_evenb d_odd d_oddb e_even e_evenb vbn_dac vdd vss dfe
ibn     vdd vbn_dac 10u
nbn     vbn_dac vbn_dac vss vss nmos_lvt nfin=4
xdl1    d_even d_even vdd vss ck180 del1 del1b vdd vss mux_latch
xdl2    del1   del1   vdd vss ck0   del2 del2b vdd vss mux_latch
xdol2   d_odd  d_odd  vdd vss ck0   dol2 dol2b vdd vss mux_latch
xdrl1   e_even e_even vdd vss ck180 drl1 drl1b vdd vss mux_latch
xdrl2   drl1   drl1   vdd vss ck0   drl2 drl2b vdd vss mux_latch
xddiv   vss    vss    vdd vss ck180 ddiv ddivb vdd vss mux_latch
cwdck0   ck0   vss {cw_deser_clock*wire_all*cscale}
cwdck180 ck180 vss {cw_deser_clock*wire_all*cscale}

* ----------------------------------------------------------------------
* Measurement
* ----------------------------------------------------------------------
* The loop above runs once on the unchanged clock and gives the
* StrongARM and SR latch delays of every case. The set-up of the
* mux-latch is then searched on a second circuit built below with
* circbyline: the same clock buffer and bench clock, StrongARMs as
* the slicers' clock load, and per phase and select one mux-latch with
* its real loads (the other phase's mux-latch, a deserialiser latch and
* the decision wires). Its input comes from an sr_latch whose inputs
* fall with the slowest StrongARM edge found in the loop, and each case
* moves that edge against the falling clock by its own xn.
*
* A case holds when its decision is past mid-rail 20 ps after the clock
* falls and within 10 % of its rail at the next rising edge. The 20 ps
* leave the other phase's mux-latch two thirds of its half period to pass
* the new select. An anchor run fixes each case's bracket from -8 ps to
* +12 ps of set-up, and four halvings close it to 1.25 ps.
*
* Cases:
*   n    phase  slicer  decision
*   1    even   up      rising
*   2    even   up      falling
*   3    even   lo      rising
*   4    even   lo      falling
*   5    odd    up      rising
*   6    odd    up      falling
*   7    odd    lo      rising
*   8    odd    lo      falling

.control
set noaskquit
option klu
let sa      = vector(8)*0
let sr      = vector(8)*0
let mt      = vector(8)*0
let su      = vector(8)*0
let held    = vector(8)*0
let lo      = vector(8)*0
let hi      = vector(8)*0
let hi0     = vector(8)*0
let lo0     = vector(8)*0
let mid     = vector(8)*0
let tsa_max = 0
let tsa_ramp = 0
let vhi     = 0
let vmid    = 0
let v80     = 0
let v20     = 0
let xm      = 0
let bound   = 20e-12
let step    = 0
let nstep   = 4

* loop on the unchanged clock
tran 0.5p 862.5p
let vhi  = v(vdd)[0]
let vmid = vhi/2
let v80  = 0.8*vhi
let v20  = 0.2*vhi
* odd phase, lo slicer, decision rises
let tr = -1
let ts = -1
let t8 = -1
let t2 = -1
let td = -1
let tq = -1
let qo = -1
let qh = -1
meas tran tr when v(ck180)=$&vmid rise=1 td=222.5p > loop_meas.txt
meas tran ts when v(xdfe.xodd.xlo.outn)=$&vmid fall=1 td=$&tr > loop_meas.txt
meas tran t8 when v(xdfe.xodd.xlo.outn)=$&v80 fall=1 td=$&tr > loop_meas.txt
meas tran t2 when v(xdfe.xodd.xlo.outn)=$&v20 fall=1 td=$&tr > loop_meas.txt
meas tran td when v(xdfe.xodd.lo_q)=$&vmid rise=1 td=$&tr > loop_meas.txt
meas tran tq when v(d_odd)=$&vmid rise=1 td=$&tr > loop_meas.txt
meas tran qo find v(d_odd) at=$&td > loop_meas.txt
meas tran qh find v(d_odd) at=347.5p > loop_meas.txt
if tr > 0 & ts > tr & t2 > t8 & td > ts & tq > td & qo > -0.5 & qh > -0.5 & qo < vmid & qh > 0.9*vhi
  let sa[6] = ts - tr
  let sr[6] = td - ts
  let mt[6] = tq - td
  let tfall = t2 - t8
  if tfall > tsa_max
    let tsa_max = tfall
  end
else
  echo "loop: the odd lo slicer misses its rising decision at 10 mV"
  quit 1
end

* even phase, up slicer, decision rises
let tr = -1
let ts = -1
let t8 = -1
let t2 = -1
let td = -1
let tq = -1
let qo = -1
let qh = -1
meas tran tr when v(ck0)=$&vmid rise=1 td=285p > loop_meas.txt
meas tran ts when v(xdfe.xeven.xup.outn)=$&vmid fall=1 td=$&tr > loop_meas.txt
meas tran t8 when v(xdfe.xeven.xup.outn)=$&v80 fall=1 td=$&tr > loop_meas.txt
meas tran t2 when v(xdfe.xeven.xup.outn)=$&v20 fall=1 td=$&tr > loop_meas.txt
meas tran td when v(xdfe.xeven.up_q)=$&vmid rise=1 td=$&tr > loop_meas.txt
meas tran tq when v(d_even)=$&vmid rise=1 td=$&tr > loop_meas.txt
meas tran qo find v(d_even) at=$&td > loop_meas.txt
meas tran qh find v(d_even) at=410p > loop_meas.txt
if tr > 0 & ts > tr & t2 > t8 & td > ts & tq > td & qo > -0.5 & qh > -0.5 & qo < vmid & qh > 0.9*vhi
  let sa[0] = ts - tr
  let sr[0] = td - ts
  let mt[0] = tq - td
  let tfall = t2 - t8
  if tfall > tsa_max
    let tsa_max = tfall
  end
else
  echo "loop: the even up slicer misses its rising decision at 10 mV"
  quit 1
end

* odd phase, up slicer, decision falls
let tr = -1
let ts = -1
let t8 = -1
let t2 = -1
let td = -1
let tq = -1
let qo = -1
let qh = -1
meas tran tr when v(ck180)=$&vmid rise=1 td=347.5p > loop_meas.txt
meas tran ts when v(xdfe.xodd.xup.outp)=$&vmid fall=1 td=$&tr > loop_meas.txt
meas tran t8 when v(xdfe.xodd.xup.outp)=$&v80 fall=1 td=$&tr > loop_meas.txt
meas tran t2 when v(xdfe.xodd.xup.outp)=$&v20 fall=1 td=$&tr > loop_meas.txt
meas tran td when v(xdfe.xodd.up_q)=$&vmid fall=1 td=$&tr > loop_meas.txt
meas tran tq when v(d_odd)=$&vmid fall=1 td=$&tr > loop_meas.txt
meas tran qo find v(d_odd) at=$&td > loop_meas.txt
meas tran qh find v(d_odd) at=472.5p > loop_meas.txt
if tr > 0 & ts > tr & t2 > t8 & td > ts & tq > td & qo > -0.5 & qh > -0.5 & qo > vmid & qh < 0.1*vhi
  let sa[5] = ts - tr
  let sr[5] = td - ts
  let mt[5] = tq - td
  let tfall = t2 - t8
  if tfall > tsa_max
    let tsa_max = tfall
  end
else
  echo "loop: the odd up slicer misses its falling decision at 10 mV"
  quit 1
end

* even phase, lo slicer, decision falls
let tr = -1
let ts = -1
let t8 = -1
let t2 = -1
let td = -1
let tq = -1
let qo = -1
let qh = -1
meas tran tr when v(ck0)=$&vmid rise=1 td=410p > loop_meas.txt
meas tran ts when v(xdfe.xeven.xlo.outp)=$&vmid fall=1 td=$&tr > loop_meas.txt
meas tran t8 when v(xdfe.xeven.xlo.outp)=$&v80 fall=1 td=$&tr > loop_meas.txt
meas tran t2 when v(xdfe.xeven.xlo.outp)=$&v20 fall=1 td=$&tr > loop_meas.txt
meas tran td when v(xdfe.xeven.lo_q)=$&vmid fall=1 td=$&tr > loop_meas.txt
meas tran tq when v(d_even)=$&vmid fall=1 td=$&tr > loop_meas.txt
meas tran qo find v(d_even) at=$&td > loop_meas.txt
meas tran qh find v(d_even) at=535p > loop_meas.txt
if tr > 0 & ts > tr & t2 > t8 & td > ts & tq > td & qo > -0.5 & qh > -0.5 & qo > vmid & qh < 0.1*vhi
  let sa[3] = ts - tr
  let sr[3] = td - ts
  let mt[3] = tq - td
  let tfall = t2 - t8
  if tfall > tsa_max
    let tsa_max = tfall
  end
else
  echo "loop: the even lo slicer misses its falling decision at 10 mV"
  quit 1
end

* even phase, lo slicer, decision rises
let tr = -1
let ts = -1
let t8 = -1
let t2 = -1
let td = -1
let tq = -1
let qo = -1
let qh = -1
meas tran tr when v(ck0)=$&vmid rise=1 td=535p > loop_meas.txt
meas tran ts when v(xdfe.xeven.xlo.outn)=$&vmid fall=1 td=$&tr > loop_meas.txt
meas tran t8 when v(xdfe.xeven.xlo.outn)=$&v80 fall=1 td=$&tr > loop_meas.txt
meas tran t2 when v(xdfe.xeven.xlo.outn)=$&v20 fall=1 td=$&tr > loop_meas.txt
meas tran td when v(xdfe.xeven.lo_q)=$&vmid rise=1 td=$&tr > loop_meas.txt
meas tran tq when v(d_even)=$&vmid rise=1 td=$&tr > loop_meas.txt
meas tran qo find v(d_even) at=$&td > loop_meas.txt
meas tran qh find v(d_even) at=660p > loop_meas.txt
if tr > 0 & ts > tr & t2 > t8 & td > ts & tq > td & qo > -0.5 & qh > -0.5 & qo < vmid & qh > 0.9*vhi
  let sa[2] = ts - tr
  let sr[2] = td - ts
  let mt[2] = tq - td
  let tfall = t2 - t8
  if tfall > tsa_max
    let tsa_max = tfall
  end
else
  echo "loop: the even lo slicer misses its rising decision at 10 mV"
  quit 1
end

* odd phase, up slicer, decision rises
let tr = -1
let ts = -1
let t8 = -1
let t2 = -1
let td = -1
let tq = -1
let qo = -1
let qh = -1
meas tran tr when v(ck180)=$&vmid rise=1 td=597.5p > loop_meas.txt
meas tran ts when v(xdfe.xodd.xup.outn)=$&vmid fall=1 td=$&tr > loop_meas.txt
meas tran t8 when v(xdfe.xodd.xup.outn)=$&v80 fall=1 td=$&tr > loop_meas.txt
meas tran t2 when v(xdfe.xodd.xup.outn)=$&v20 fall=1 td=$&tr > loop_meas.txt
meas tran td when v(xdfe.xodd.up_q)=$&vmid rise=1 td=$&tr > loop_meas.txt
meas tran tq when v(d_odd)=$&vmid rise=1 td=$&tr > loop_meas.txt
meas tran qo find v(d_odd) at=$&td > loop_meas.txt
meas tran qh find v(d_odd) at=722.5p > loop_meas.txt
if tr > 0 & ts > tr & t2 > t8 & td > ts & tq > td & qo > -0.5 & qh > -0.5 & qo < vmid & qh > 0.9*vhi
  let sa[4] = ts - tr
  let sr[4] = td - ts
  let mt[4] = tq - td
  let tfall = t2 - t8
  if tfall > tsa_max
    let tsa_max = tfall
  end
else
  echo "loop: the odd up slicer misses its rising decision at 10 mV"
  quit 1
end

* even phase, up slicer, decision falls
let tr = -1
let ts = -1
let t8 = -1
let t2 = -1
let td = -1
let tq = -1
let qo = -1
let qh = -1
meas tran tr when v(ck0)=$&vmid rise=1 td=660p > loop_meas.txt
meas tran ts when v(xdfe.xeven.xup.outp)=$&vmid fall=1 td=$&tr > loop_meas.txt
meas tran t8 when v(xdfe.xeven.xup.outp)=$&v80 fall=1 td=$&tr > loop_meas.txt
meas tran t2 when v(xdfe.xeven.xup.outp)=$&v20 fall=1 td=$&tr > loop_meas.txt
meas tran td when v(xdfe.xeven.up_q)=$&vmid fall=1 td=$&tr > loop_meas.txt
meas tran tq when v(d_even)=$&vmid fall=1 td=$&tr > loop_meas.txt
meas tran qo find v(d_even) at=$&td > loop_meas.txt
meas tran qh find v(d_even) at=785p > loop_meas.txt
if tr > 0 & ts > tr & t2 > t8 & td > ts & tq > td & qo > -0.5 & qh > -0.5 & qo > vmid & qh < 0.1*vhi
  let sa[1] = ts - tr
  let sr[1] = td - ts
  let mt[1] = tq - td
  let tfall = t2 - t8
  if tfall > tsa_max
    let tsa_max = tfall
  end
else
  echo "loop: the even up slicer misses its falling decision at 10 mV"
  quit 1
end

* odd phase, lo slicer, decision falls
let tr = -1
let ts = -1
let t8 = -1
let t2 = -1
let td = -1
let tq = -1
let qo = -1
let qh = -1
meas tran tr when v(ck180)=$&vmid rise=1 td=722.5p > loop_meas.txt
meas tran ts when v(xdfe.xodd.xlo.outp)=$&vmid fall=1 td=$&tr > loop_meas.txt
meas tran t8 when v(xdfe.xodd.xlo.outp)=$&v80 fall=1 td=$&tr > loop_meas.txt
meas tran t2 when v(xdfe.xodd.xlo.outp)=$&v20 fall=1 td=$&tr > loop_meas.txt
meas tran td when v(xdfe.xodd.lo_q)=$&vmid fall=1 td=$&tr > loop_meas.txt
meas tran tq when v(d_odd)=$&vmid fall=1 td=$&tr > loop_meas.txt
meas tran qo find v(d_odd) at=$&td > loop_meas.txt
meas tran qh find v(d_odd) at=847.5p > loop_meas.txt
if tr > 0 & ts > tr & t2 > t8 & td > ts & tq > td & qo > -0.5 & qh > -0.5 & qo > vmid & qh < 0.1*vhi
  let sa[7] = ts - tr
  let sr[7] = td - ts
  let mt[7] = tq - td
  let tfall = t2 - t8
  if tfall > tsa_max
    let tsa_max = tfall
  end
else
  echo "loop: the odd lo slicer misses its falling decision at 10 mV"
  quit 1
end

* set-up search
circbyline DFE loop, mux-latch set-up
circbyline .include header.spice
circbyline .include cells.spice
circbyline .include levels.spice
circbyline .param vcm = 0.475
circbyline .param x1=0 x2=0 x3=0 x4=0 x5=0 x6=0 x7=0 x8=0 tsa=5p
circbyline vdd vdd 0 {vdd}
circbyline vss vss 0 0
circbyline vcmb cm 0 {vcm}
circbyline vckp ckp_src 0 pwl(0 0 32.5p 0 47.5p {vdd} 95p {vdd} 110p 0 157.5p 0 172.5p {vdd} 220p {vdd} 235p 0 282.5p 0 297.5p {vdd} 345p {vdd} 360p 0 407.5p 0 422.5p {vdd} 470p {vdd} 485p 0)
circbyline vckn ckn_src 0 pwl(0 {vdd} 32.5p {vdd} 47.5p 0 95p 0 110p {vdd} 157.5p {vdd} 172.5p 0 220p 0 235p {vdd} 282.5p {vdd} 297.5p 0 345p 0 360p {vdd} 407.5p {vdd} 422.5p 0 470p 0 485p {vdd})
circbyline rckp ckp_src ckp 50
circbyline rckn ckn_src ckn 50
circbyline xclk ckp ckn ck0 ck180 vdd vss clk_buf
circbyline cwck0 ck0 vss {cw_clock*wire_all*cscale}
circbyline cwck180 ck180 vss {cw_clock*wire_all*cscale}
circbyline cwdck0 ck0 vss {cw_deser_clock*wire_all*cscale}
circbyline cwdck180 ck180 vss {cw_deser_clock*wire_all*cscale}
circbyline xsa0 cm cm ck0 sap0 san0 sip0 sin0 vdd vss strongarm
circbyline xsa1 cm cm ck0 sap1 san1 sip1 sin1 vdd vss strongarm
circbyline xsa2 cm cm ck0 sap2 san2 sip2 sin2 vdd vss strongarm
circbyline xsa3 cm cm ck180 sap3 san3 sip3 sin3 vdd vss strongarm
circbyline xsa4 cm cm ck180 sap4 san4 sip4 sin4 vdd vss strongarm
circbyline vse1 se1 0 pwl(0 {vdd} {122.5p-x1} {vdd} {122.5p-x1+tsa} 0 {162.5p-x1} 0 {167.5p-x1} {vdd})
circbyline vre1 re1 0 pwl(0 {vdd} 5p {vdd} 10p 0 25p 0 30p {vdd} {247.5p-x2} {vdd} {247.5p-x2+tsa} 0 {287.5p-x2} 0 {292.5p-x2} {vdd})
circbyline xsre1 se1 re1 de1 dbe1 vdd vss sr_latch
circbyline xdute1 de1 vss vdd vss ck0 qe1 qbe1 vdd vss mux_latch
circbyline xothe1 vss vss qe1 qbe1 ck180 oqe1 oqbe1 vdd vss mux_latch
circbyline xdese1 qe1 qe1 vdd vss ck180 dqe1 dqbe1 vdd vss mux_latch
circbyline cwqe1 qe1 vss {cw_decision*wire_loop*cscale}
circbyline cwqbe1 qbe1 vss {cw_decision*wire_loop*cscale}
circbyline vse0 se0 0 pwl(0 {vdd} {122.5p-x3} {vdd} {122.5p-x3+tsa} 0 {162.5p-x3} 0 {167.5p-x3} {vdd})
circbyline vre0 re0 0 pwl(0 {vdd} 5p {vdd} 10p 0 25p 0 30p {vdd} {247.5p-x4} {vdd} {247.5p-x4+tsa} 0 {287.5p-x4} 0 {292.5p-x4} {vdd})
circbyline xsre0 se0 re0 de0 dbe0 vdd vss sr_latch
circbyline xdute0 vss de0 vss vdd ck0 qe0 qbe0 vdd vss mux_latch
circbyline xothe0 vss vss qe0 qbe0 ck180 oqe0 oqbe0 vdd vss mux_latch
circbyline xdese0 qe0 qe0 vdd vss ck180 dqe0 dqbe0 vdd vss mux_latch
circbyline cwqe0 qe0 vss {cw_decision*wire_loop*cscale}
circbyline cwqbe0 qbe0 vss {cw_decision*wire_loop*cscale}
circbyline vso1 so1 0 pwl(0 {vdd} {185p-x5} {vdd} {185p-x5+tsa} 0 {225p-x5} 0 {230p-x5} {vdd})
circbyline vro1 ro1 0 pwl(0 {vdd} 5p {vdd} 10p 0 25p 0 30p {vdd} {310p-x6} {vdd} {310p-x6+tsa} 0 {350p-x6} 0 {355p-x6} {vdd})
circbyline xsro1 so1 ro1 do1 dbo1 vdd vss sr_latch
circbyline xduto1 do1 vss vdd vss ck180 qo1 qbo1 vdd vss mux_latch
circbyline xotho1 vss vss qo1 qbo1 ck0 oqo1 oqbo1 vdd vss mux_latch
circbyline xdeso1 qo1 qo1 vdd vss ck0 dqo1 dqbo1 vdd vss mux_latch
circbyline cwqo1 qo1 vss {cw_decision*wire_loop*cscale}
circbyline cwqbo1 qbo1 vss {cw_decision*wire_loop*cscale}
circbyline vso0 so0 0 pwl(0 {vdd} {185p-x7} {vdd} {185p-x7+tsa} 0 {225p-x7} 0 {230p-x7} {vdd})
circbyline vro0 ro0 0 pwl(0 {vdd} 5p {vdd} 10p 0 25p 0 30p {vdd} {310p-x8} {vdd} {310p-x8+tsa} 0 {350p-x8} 0 {355p-x8} {vdd})
circbyline xsro0 so0 ro0 do0 dbo0 vdd vss sr_latch
circbyline xduto0 vss do0 vss vdd ck180 qo0 qbo0 vdd vss mux_latch
circbyline xotho0 vss vss qo0 qbo0 ck0 oqo0 oqbo0 vdd vss mux_latch
circbyline xdeso0 qo0 qo0 vdd vss ck0 dqo0 dqbo0 vdd vss mux_latch
circbyline cwqo0 qo0 vss {cw_decision*wire_loop*cscale}
circbyline cwqbo0 qbo0 vss {cw_decision*wire_loop*cscale}
circbyline .end
let tsa_ramp = tsa_max/0.6
alterparam tsa = $&tsa_ramp
while step <= nstep
  if step > 0
    let mid = (lo + hi)/2
  end
  let xm = mid[0]
  alterparam x1 = $&xm
  let xm = mid[1]
  alterparam x2 = $&xm
  let xm = mid[2]
  alterparam x3 = $&xm
  let xm = mid[3]
  alterparam x4 = $&xm
  let xm = mid[4]
  alterparam x5 = $&xm
  let xm = mid[5]
  alterparam x6 = $&xm
  let xm = mid[6]
  alterparam x7 = $&xm
  let xm = mid[7]
  alterparam x8 = $&xm
  reset
  tran 0.5p 357.5p
  let vhi  = v(vdd)[0]
  let vmid = vhi/2
  * test 1: even phase, sel 1, decision rises
  let tr = -1
  let tf = -1
  let td = -1
  let qo = -1
  let qx = -1
  let qh = -1
  meas tran tr when v(ck0)=$&vmid rise=1 td=35p > loop_meas.txt
  meas tran tf when v(ck0)=$&vmid fall=1 td=$&tr > loop_meas.txt
  meas tran td when v(de1)=$&vmid rise=1 td=35p > loop_meas.txt
  meas tran qo find v(qe1) at=$&td > loop_meas.txt
  let tx = tf + bound
  meas tran qx find v(qe1) at=$&tx > loop_meas.txt
  meas tran qh find v(qe1) at=160p > loop_meas.txt
  if step = 0
    if tr > 0 & tf > tr & td > 0
      let lo[0] = -8e-12 - (tf - td)
      let hi[0] = 12e-12 - (tf - td)
      let lo0[0] = lo[0]
      let hi0[0] = hi[0]
    else
      echo "loop: case 1 has no data edge in the set-up circuit"
      quit 1
    end
  else
    if tr > 0 & tf > tr & td > 0 & qo > -0.5 & qx > -0.5 & qh > -0.5 & qo < vmid & qx > vmid & qh > 0.9*vhi
      let hi[0] = mid[0]
      let held[0] = 1
      let su[0] = tf - td
    else
      let lo[0] = mid[0]
    end
  end
  * test 2: even phase, sel 1, decision falls
  let tr = -1
  let tf = -1
  let td = -1
  let qo = -1
  let qx = -1
  let qh = -1
  meas tran tr when v(ck0)=$&vmid rise=1 td=160p > loop_meas.txt
  meas tran tf when v(ck0)=$&vmid fall=1 td=$&tr > loop_meas.txt
  meas tran td when v(de1)=$&vmid fall=1 td=160p > loop_meas.txt
  meas tran qo find v(qe1) at=$&td > loop_meas.txt
  let tx = tf + bound
  meas tran qx find v(qe1) at=$&tx > loop_meas.txt
  meas tran qh find v(qe1) at=285p > loop_meas.txt
  if step = 0
    if tr > 0 & tf > tr & td > 0
      let lo[1] = -8e-12 - (tf - td)
      let hi[1] = 12e-12 - (tf - td)
      let lo0[1] = lo[1]
      let hi0[1] = hi[1]
    else
      echo "loop: case 2 has no data edge in the set-up circuit"
      quit 1
    end
  else
    if tr > 0 & tf > tr & td > 0 & qo > -0.5 & qx > -0.5 & qh > -0.5 & qo > vmid & qx < vmid & qh < 0.1*vhi
      let hi[1] = mid[1]
      let held[1] = 1
      let su[1] = tf - td
    else
      let lo[1] = mid[1]
    end
  end
  * test 3: even phase, sel 0, decision rises
  let tr = -1
  let tf = -1
  let td = -1
  let qo = -1
  let qx = -1
  let qh = -1
  meas tran tr when v(ck0)=$&vmid rise=1 td=35p > loop_meas.txt
  meas tran tf when v(ck0)=$&vmid fall=1 td=$&tr > loop_meas.txt
  meas tran td when v(de0)=$&vmid rise=1 td=35p > loop_meas.txt
  meas tran qo find v(qe0) at=$&td > loop_meas.txt
  let tx = tf + bound
  meas tran qx find v(qe0) at=$&tx > loop_meas.txt
  meas tran qh find v(qe0) at=160p > loop_meas.txt
  if step = 0
    if tr > 0 & tf > tr & td > 0
      let lo[2] = -8e-12 - (tf - td)
      let hi[2] = 12e-12 - (tf - td)
      let lo0[2] = lo[2]
      let hi0[2] = hi[2]
    else
      echo "loop: case 3 has no data edge in the set-up circuit"
      quit 1
    end
  else
    if tr > 0 & tf > tr & td > 0 & qo > -0.5 & qx > -0.5 & qh > -0.5 & qo < vmid & qx > vmid & qh > 0.9*vhi
      let hi[2] = mid[2]
      let held[2] = 1
      let su[2] = tf - td
    else
      let lo[2] = mid[2]
    end
  end
  * test 4: even phase, sel 0, decision falls
  let tr = -1
  let tf = -1
  let td = -1
  let qo = -1
  let qx = -1
  let qh = -1
  meas tran tr when v(ck0)=$&vmid rise=1 td=160p > loop_meas.txt
  meas tran tf when v(ck0)=$&vmid fall=1 td=$&tr > loop_meas.txt
  meas tran td when v(de0)=$&vmid fall=1 td=160p > loop_meas.txt
  meas tran qo find v(qe0) at=$&td > loop_meas.txt
  let tx = tf + bound
  meas tran qx find v(qe0) at=$&tx > loop_meas.txt
  meas tran qh find v(qe0) at=285p > loop_meas.txt
  if step = 0
    if tr > 0 & tf > tr & td > 0
      let lo[3] = -8e-12 - (tf - td)
      let hi[3] = 12e-12 - (tf - td)
      let lo0[3] = lo[3]
      let hi0[3] = hi[3]
    else
      echo "loop: case 4 has no data edge in the set-up circuit"
      quit 1
    end
  else
    if tr > 0 & tf > tr & td > 0 & qo > -0.5 & qx > -0.5 & qh > -0.5 & qo > vmid & qx < vmid & qh < 0.1*vhi
      let hi[3] = mid[3]
      let held[3] = 1
      let su[3] = tf - td
    else
      let lo[3] = mid[3]
    end
  end
  * test 5: odd phase, sel 1, decision rises
  let tr = -1
  let tf = -1
  let td = -1
  let qo = -1
  let qx = -1
  let qh = -1
  meas tran tr when v(ck180)=$&vmid rise=1 td=97.5p > loop_meas.txt
  meas tran tf when v(ck180)=$&vmid fall=1 td=$&tr > loop_meas.txt
  meas tran td when v(do1)=$&vmid rise=1 td=97.5p > loop_meas.txt
  meas tran qo find v(qo1) at=$&td > loop_meas.txt
  let tx = tf + bound
  meas tran qx find v(qo1) at=$&tx > loop_meas.txt
  meas tran qh find v(qo1) at=222.5p > loop_meas.txt
  if step = 0
    if tr > 0 & tf > tr & td > 0
      let lo[4] = -8e-12 - (tf - td)
      let hi[4] = 12e-12 - (tf - td)
      let lo0[4] = lo[4]
      let hi0[4] = hi[4]
    else
      echo "loop: case 5 has no data edge in the set-up circuit"
      quit 1
    end
  else
    if tr > 0 & tf > tr & td > 0 & qo > -0.5 & qx > -0.5 & qh > -0.5 & qo < vmid & qx > vmid & qh > 0.9*vhi
      let hi[4] = mid[4]
      let held[4] = 1
      let su[4] = tf - td
    else
      let lo[4] = mid[4]
    end
  end
  * test 6: odd phase, sel 1, decision falls
  let tr = -1
  let tf = -1
  let td = -1
  let qo = -1
  let qx = -1
  let qh = -1
  meas tran tr when v(ck180)=$&vmid rise=1 td=222.5p > loop_meas.txt
  meas tran tf when v(ck180)=$&vmid fall=1 td=$&tr > loop_meas.txt
  meas tran td when v(do1)=$&vmid fall=1 td=222.5p > loop_meas.txt
  meas tran qo find v(qo1) at=$&td > loop_meas.txt
  let tx = tf + bound
  meas tran qx find v(qo1) at=$&tx > loop_meas.txt
  meas tran qh find v(qo1) at=347.5p > loop_meas.txt
  if step = 0
    if tr > 0 & tf > tr & td > 0
      let lo[5] = -8e-12 - (tf - td)
      let hi[5] = 12e-12 - (tf - td)
      let lo0[5] = lo[5]
      let hi0[5] = hi[5]
    else
      echo "loop: case 6 has no data edge in the set-up circuit"
      quit 1
    end
  else
    if tr > 0 & tf > tr & td > 0 & qo > -0.5 & qx > -0.5 & qh > -0.5 & qo > vmid & qx < vmid & qh < 0.1*vhi
      let hi[5] = mid[5]
      let held[5] = 1
      let su[5] = tf - td
    else
      let lo[5] = mid[5]
    end
  end
  * test 7: odd phase, sel 0, decision rises
  let tr = -1
  let tf = -1
  let td = -1
  let qo = -1
  let qx = -1
  let qh = -1
  meas tran tr when v(ck180)=$&vmid rise=1 td=97.5p > loop_meas.txt
  meas tran tf when v(ck180)=$&vmid fall=1 td=$&tr > loop_meas.txt
  meas tran td when v(do0)=$&vmid rise=1 td=97.5p > loop_meas.txt
  meas tran qo find v(qo0) at=$&td > loop_meas.txt
  let tx = tf + bound
  meas tran qx find v(qo0) at=$&tx > loop_meas.txt
  meas tran qh find v(qo0) at=222.5p > loop_meas.txt
  if step = 0
    if tr > 0 & tf > tr & td > 0
      let lo[6] = -8e-12 - (tf - td)
      let hi[6] = 12e-12 - (tf - td)
      let lo0[6] = lo[6]
      let hi0[6] = hi[6]
    else
      echo "loop: case 7 has no data edge in the set-up circuit"
      quit 1
    end
  else
    if tr > 0 & tf > tr & td > 0 & qo > -0.5 & qx > -0.5 & qh > -0.5 & qo < vmid & qx > vmid & qh > 0.9*vhi
      let hi[6] = mid[6]
      let held[6] = 1
      let su[6] = tf - td
    else
      let lo[6] = mid[6]
    end
  end
  * test 8: odd phase, sel 0, decision falls
  let tr = -1
  let tf = -1
  let td = -1
  let qo = -1
  let qx = -1
  let qh = -1
  meas tran tr when v(ck180)=$&vmid rise=1 td=222.5p > loop_meas.txt
  meas tran tf when v(ck180)=$&vmid fall=1 td=$&tr > loop_meas.txt
  meas tran td when v(do0)=$&vmid fall=1 td=222.5p > loop_meas.txt
  meas tran qo find v(qo0) at=$&td > loop_meas.txt
  let tx = tf + bound
  meas tran qx find v(qo0) at=$&tx > loop_meas.txt
  meas tran qh find v(qo0) at=347.5p > loop_meas.txt
  if step = 0
    if tr > 0 & tf > tr & td > 0
      let lo[7] = -8e-12 - (tf - td)
      let hi[7] = 12e-12 - (tf - td)
      let lo0[7] = lo[7]
      let hi0[7] = hi[7]
    else
      echo "loop: case 8 has no data edge in the set-up circuit"
      quit 1
    end
  else
    if tr > 0 & tf > tr & td > 0 & qo > -0.5 & qx > -0.5 & qh > -0.5 & qo > vmid & qx < vmid & qh < 0.1*vhi
      let hi[7] = mid[7]
      let held[7] = 1
      let su[7] = tf - td
    else
      let lo[7] = mid[7]
    end
  end

  let step = step + 1
end

* worst case
let worst = 0
let slack = 1
let k = 0
while k < 8
  let n = k + 1
  if held[k] = 0 | hi[k] = hi0[k] | lo[k] = lo0[k]
    echo "loop: the set-up search of case $&n left its bracket"
    quit 1
  end
  let total = sa[k] + sr[k] + su[k]
  if 62.5e-12 - total < slack
    let slack = 62.5e-12 - total
    let worst = k
  end
  let k = k + 1
end
let slack_ps         = 1e12*slack
let strongarm_ps     = 1e12*sa[worst]
let sr_latch_ps      = 1e12*sr[worst]
let mux_latch_ps     = 1e12*su[worst]
let mux_data_to_q_ps = 1e12*mt[worst]
let worst_case       = worst + 1
echo "slack_ps = $&slack_ps"
echo "strongarm_ps = $&strongarm_ps"
echo "sr_latch_ps = $&sr_latch_ps"
echo "mux_latch_ps = $&mux_latch_ps"
echo "mux_data_to_q_ps = $&mux_data_to_q_ps"
echo "worst_case = $&worst_case"
let k = 0
while k < 8
  let n = k + 1
  let kslack = 1e12*(62.5e-12 - sa[k] - sr[k] - su[k])
  let ksa = 1e12*sa[k]
  let ksr = 1e12*sr[k]
  let ksu = 1e12*su[k]
  echo "case $&n: slack $&kslack strongarm $&ksa sr $&ksr setup $&ksu"
  let k = k + 1
end
quit 0
.endc

.end
