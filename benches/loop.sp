kiebitz-rx loop bench: mux-latch set-up of the DFE loop
* ----------------------------------------------------------------------
* loop.sp   Mux-latch set-up search of the DFE loop
* ----------------------------------------------------------------------
* Run by loop.py, which sets tsa to the slowest StrongARM output ramp
* (80 to 20 %, over 0.6) of the loop run.
*
* Per phase and select one mux-latch with its real loads (the other
* phase's mux-latch, a deserialiser latch and both decision wires) takes
* its input from an sr_latch whose inputs fall with a ramp of tsa. Each
* case moves that edge against the falling clock by its own xn. Six
* StrongARMs, three on each phase, load the clocks as the slicers and
* the odd-phase dummy do.
*
* A case holds when its decision is past mid-rail 20 ps after the clock
* falls and within 10 % of its rail at the next rising edge. The 20 ps
* leave the other phase's mux-latch two thirds of its half period to pass
* the new select. An anchor run fixes each case's bracket from -8 ps to
* +12 ps of set-up, and four halvings close it to 1.25 ps.
*
*   n    phase  select  decision
*   1    even   1       rising
*   2    even   1       falling
*   3    even   0       rising
*   4    even   0       falling
*   5    odd    1       rising
*   6    odd    1       falling
*   7    odd    0       rising
*   8    odd    0       falling

.include header.spice
.include cells.spice
.include levels.spice
.param vcm = 0.475
.param x1=0 x2=0 x3=0 x4=0 x5=0 x6=0 x7=0 x8=0
.param tsa = 5p
vdd vdd 0 {vdd}
vss vss 0 0
vcmb cm 0 {vcm}
vckp ckp_src 0 pwl(0 0 32.5p 0 47.5p {vdd} 95p {vdd} 110p 0 157.5p 0 172.5p {vdd} 220p {vdd} 235p 0 282.5p 0 297.5p {vdd} 345p {vdd} 360p 0 407.5p 0 422.5p {vdd} 470p {vdd} 485p 0)
vckn ckn_src 0 pwl(0 {vdd} 32.5p {vdd} 47.5p 0 95p 0 110p {vdd} 157.5p {vdd} 172.5p 0 220p 0 235p {vdd} 282.5p {vdd} 297.5p 0 345p 0 360p {vdd} 407.5p {vdd} 422.5p 0 470p 0 485p {vdd})
rckp ckp_src ckp 50
rckn ckn_src ckn 50
xclk ckp ckn ck0 ck180 vdd vss clk_buf
cwck0 ck0 vss {cw_clock*wire_all*cscale}
cwck180 ck180 vss {cw_clock*wire_all*cscale}
cwdck0 ck0 vss {cw_deser_clock*wire_all*cscale}
cwdck180 ck180 vss {cw_deser_clock*wire_all*cscale}
xsa0 cm cm ck0 sap0 san0 sip0 sin0 vdd vss strongarm
xsa1 cm cm ck0 sap1 san1 sip1 sin1 vdd vss strongarm
xsa2 cm cm ck0 sap2 san2 sip2 sin2 vdd vss strongarm
xsa3 cm cm ck180 sap3 san3 sip3 sin3 vdd vss strongarm
xsa4 cm cm ck180 sap4 san4 sip4 sin4 vdd vss strongarm
xsa5 cm cm ck180 sap5 san5 sip5 sin5 vdd vss strongarm
vse1 se1 0 pwl(0 {vdd} {122.5p-x1} {vdd} {122.5p-x1+tsa} 0 {162.5p-x1} 0 {167.5p-x1} {vdd})
vre1 re1 0 pwl(0 {vdd} 5p {vdd} 10p 0 25p 0 30p {vdd} {247.5p-x2} {vdd} {247.5p-x2+tsa} 0 {287.5p-x2} 0 {292.5p-x2} {vdd})
xsre1 se1 re1 de1 dbe1 vdd vss sr_latch
xdute1 de1 vss vdd vss ck0 qe1 qbe1 vdd vss mux_latch
xothe1 vss vss qe1 qbe1 ck180 oqe1 oqbe1 vdd vss mux_latch
xdese1 qe1 qe1 vdd vss ck180 dqe1 dqbe1 vdd vss mux_latch
cwqe1 qe1 vss {cw_decision*wire_loop*cscale}
cwqbe1 qbe1 vss {cw_decision*wire_loop*cscale}
vse0 se0 0 pwl(0 {vdd} {122.5p-x3} {vdd} {122.5p-x3+tsa} 0 {162.5p-x3} 0 {167.5p-x3} {vdd})
vre0 re0 0 pwl(0 {vdd} 5p {vdd} 10p 0 25p 0 30p {vdd} {247.5p-x4} {vdd} {247.5p-x4+tsa} 0 {287.5p-x4} 0 {292.5p-x4} {vdd})
xsre0 se0 re0 de0 dbe0 vdd vss sr_latch
xdute0 vss de0 vss vdd ck0 qe0 qbe0 vdd vss mux_latch
xothe0 vss vss qe0 qbe0 ck180 oqe0 oqbe0 vdd vss mux_latch
xdese0 qe0 qe0 vdd vss ck180 dqe0 dqbe0 vdd vss mux_latch
cwqe0 qe0 vss {cw_decision*wire_loop*cscale}
cwqbe0 qbe0 vss {cw_decision*wire_loop*cscale}
vso1 so1 0 pwl(0 {vdd} {185p-x5} {vdd} {185p-x5+tsa} 0 {225p-x5} 0 {230p-x5} {vdd})
vro1 ro1 0 pwl(0 {vdd} 5p {vdd} 10p 0 25p 0 30p {vdd} {310p-x6} {vdd} {310p-x6+tsa} 0 {350p-x6} 0 {355p-x6} {vdd})
xsro1 so1 ro1 do1 dbo1 vdd vss sr_latch
xduto1 do1 vss vdd vss ck180 qo1 qbo1 vdd vss mux_latch
xotho1 vss vss qo1 qbo1 ck0 oqo1 oqbo1 vdd vss mux_latch
xdeso1 qo1 qo1 vdd vss ck0 dqo1 dqbo1 vdd vss mux_latch
cwqo1 qo1 vss {cw_decision*wire_loop*cscale}
cwqbo1 qbo1 vss {cw_decision*wire_loop*cscale}
vso0 so0 0 pwl(0 {vdd} {185p-x7} {vdd} {185p-x7+tsa} 0 {225p-x7} 0 {230p-x7} {vdd})
vro0 ro0 0 pwl(0 {vdd} 5p {vdd} 10p 0 25p 0 30p {vdd} {310p-x8} {vdd} {310p-x8+tsa} 0 {350p-x8} 0 {355p-x8} {vdd})
xsro0 so0 ro0 do0 dbo0 vdd vss sr_latch
xduto0 vss do0 vss vdd ck180 qo0 qbo0 vdd vss mux_latch
xotho0 vss vss qo0 qbo0 ck0 oqo0 oqbo0 vdd vss mux_latch
xdeso0 qo0 qo0 vdd vss ck0 dqo0 dqbo0 vdd vss mux_latch
cwqo0 qo0 vss {cw_decision*wire_loop*cscale}
cwqbo0 qbo0 vss {cw_decision*wire_loop*cscale}

* The neutralising devices of every StrongARM have drain and source on one
* node, and an open DAC switch leaves the node between it and its unit
* source held by leakage alone, which at -20 C is too small for the
* operating point to converge. 10 Gohm on every node holds those nodes
* (0.07 nA at the supply, under 0.01% of one unit's 0.8 uA). Gear
* integration stalled at ff (time step too small before the first clock
* edge), so this deck keeps the default trapezoidal rule. At 1 pA of abstol
* it stalled at ff in its fifth run, and 10 pA ran through.
.options rshunt=1e10 abstol=1e-11
.save v(vdd) v(ck0) v(ck180) v(de1) v(qe1) v(de0) v(qe0) v(do1) v(qo1) v(do0) v(qo0)
.control
set noaskquit
option klu
let su      = vector(8)*0
let held    = vector(8)*0
let lo      = vector(8)*0
let hi      = vector(8)*0
let hi0     = vector(8)*0
let lo0     = vector(8)*0
let mid     = vector(8)*0
let vhi     = 0
let vmid    = 0
let xm      = 0
let bound   = 20e-12
let step    = 0
let nstep   = 4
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
  tran 0.5p 357.5p 0 2p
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

* results
let k = 0
while k < 8
  let n = k + 1
  let found = 1
  if held[k] = 0 | hi[k] = hi0[k] | lo[k] = lo0[k]
    let found = 0
  end
  let setup = 1e12*su[k]
  echo "setup_ps_$&n = $&setup"
  echo "found_$&n = $&found"
  let k = k + 1
end
echo run_end
quit 0
.endc

.end
