kiebitz-rx clock bench: bench clock to the slicers' sampling instant
* ----------------------------------------------------------------------
* clock.sp   Clock-path delay, ck0 delay and phase skew
* ----------------------------------------------------------------------
.include header.spice
.include cells.spice
.include levels.spice
* The operating point, solved once before the runs of the search
.include clock_nodeset.spice

* ----------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------
.param tper  = 125p
.param tedge = 15p
.param tclk  = 10p
.param tskew = 0
.param vcm   = 0.47
.param vstep = 50m
.param tramp = 20p
.param tdata = 160p
.param clock_step = 1e-12
.csparam tmax = {clock_step}

vdd vdd 0 {vdd}

* bench clock
vckp ckps 0 pulse(0 {vdd} {tclk} {tedge} {tedge} {tper/2-tedge} {tper})
vckn ckns 0 pulse({vdd} 0 {tclk+tskew} {tedge} {tedge} {tper/2-tedge} {tper})
rckp ckps ckp 50
rckn ckns ckn 50

* data step, -vstep to +vstep differential
vdp dps 0 pwl(0 {vcm-vstep/2} {tdata-tramp/2} {vcm-vstep/2} {tdata+tramp/2} {vcm+vstep/2})
vdn dns 0 pwl(0 {vcm+vstep/2} {tdata-tramp/2} {vcm+vstep/2} {tdata+tramp/2} {vcm-vstep/2})
rdp dps inp 50
rdn dns inn 50
cwinp inp 0 {cw_slicer_in*wire_all*cscale}
cwinn inn 0 {cw_slicer_in*wire_all*cscale}

* DAC bias
iref vdd iref 20u
xbias iref vbn_ctle vbn_dac vcm_bias vdd 0 rx_bias

* ----------------------------------------------------------------------
* Clock buffer and its load
* ----------------------------------------------------------------------
vbuf   vdd vddbuf 0
xclock ckp ckn ck0 ck180 vddbuf 0 clk_buf
cwck0    ck0   0 {cw_clock*wire_all*cscale}
cwck180  ck180 0 {cw_clock*wire_all*cscale}
cwdck0   ck0   0 {cw_deser_clock*wire_all*cscale}
cwdck180 ck180 0 {cw_deser_clock*wire_all*cscale}

* measured slicer, code 0
xslicer inp inn ck0 0 0 0 0 0 0 0 q qb vbn_dac vdd 0 slicer

* ck0: even low and error StrongARMs, even mux-latch, deserialiser latch and flip-flops
xsa0lo inp inn ck0 sa0lo_p sa0lo_n sa0lo_ip sa0lo_in vdd 0 strongarm
xsa0er inp inn ck0 sa0er_p sa0er_n sa0er_ip sa0er_in vdd 0 strongarm
xmux0  vdd 0 vdd 0 ck0 mux0_q mux0_qb vdd 0 mux_latch
xlat0  vdd vdd vdd 0 ck0 lat0_q lat0_qb vdd 0 mux_latch
xff0a  vdd ck0 ff0a_q vdd 0 dff
xff0b  0 ck0 ff0b_q vdd 0 dff

* ck180: odd StrongARMs, odd mux-latch, deserialiser latches and divider
xsa1up inp inn ck180 sa1up_p sa1up_n sa1up_ip sa1up_in vdd 0 strongarm
xsa1lo inp inn ck180 sa1lo_p sa1lo_n sa1lo_ip sa1lo_in vdd 0 strongarm
xmux1  vdd 0 vdd 0 ck180 mux1_q mux1_qb vdd 0 mux_latch
xlat1a vdd vdd vdd 0 ck180 lat1a_q lat1a_qb vdd 0 mux_latch
xlat1b 0 0 vdd 0 ck180 lat1b_q lat1b_qb vdd 0 mux_latch
xdiv1  ck180 div1_q div1_qb vdd 0 div2

* ----------------------------------------------------------------------
* Search
* ----------------------------------------------------------------------
* The step is moved against the second ck0 edge by bisection, six halvings
* of 50 ps after the two ends, so the delay is read to 0.4 ps. Every
* measure starts from a sentinel, so a failed one stops the search, and
* its printout goes to a file so that only the figures reach the log.
.control
* second bench crossing, tclk + tedge/2 + tper
let tcross = 142.5e-12
let early  = 0
let late   = 50e-12
let steps  = 8
let tread  = tcross + 60e-12
let tprior = tcross - 5e-12
let tstop  = tcross + 65e-12

let lo     = early
let hi     = late
let tlo    = -1
let thi    = -1
let tbench = -1
let t0     = -1
let t1     = -1
let edges  = -1
let ok     = 1
let step   = 0

while step < steps
  if step = 0
    let offset = early
  end
  if step = 1
    let offset = late
  end
  if step > 1
    let offset = (lo + hi)/2
  end
  let tnext = tcross + offset
  alterparam tdata = $&tnext
  reset
  tran $&tmax $&tstop

  * decision and crossings of this run
  let vsup   = v(vdd)[0]
  let half   = vsup/2
  let prior  = -1
  let after  = -1
  let tx     = -1
  let tck0   = -1
  let tck0a  = -1
  let tck180 = -1
  let tpin   = -1
  let tx1    = -1
  let tfall  = -1
  let r20    = -1
  let r80    = -1
  let f80    = -1
  let f20    = -1
  meas tran prior  find v(q) at=$&tprior       > clock_meas.txt
  meas tran after  find v(q) at=$&tread        > clock_meas.txt
  meas tran tx     when v(ckps)=v(ckns) rise=2 > clock_meas.txt
  meas tran tck0   when v(ck0)=half rise=2     > clock_meas.txt
  meas tran tck0a  when v(ck0)=half rise=1     > clock_meas.txt
  meas tran tck180 when v(ck180)=half rise=1   > clock_meas.txt
  meas tran tpin   when v(inp)=v(inn) cross=1  > clock_meas.txt
  meas tran tx1    when v(ckps)=v(ckns) rise=1 > clock_meas.txt
  meas tran tfall  when v(ck0)=half fall=1     > clock_meas.txt
  meas tran r20    when v(ck0)=0.2*vsup rise=2 > clock_meas.txt
  meas tran r80    when v(ck0)=0.8*vsup rise=2 > clock_meas.txt
  meas tran f80    when v(ck0)=0.8*vsup fall=1 > clock_meas.txt
  meas tran f20    when v(ck0)=0.2*vsup fall=1 > clock_meas.txt
  let decision = 0
  if after > half
    let decision = 1
  end
  if prior > half
    let decision = -1
  end
  if prior < 0 | after < 0 | tx < 0 | tck0 < 0 | tck0a < 0 | tck180 < 0 | tpin < 0
    let decision = -1
  end
  let ibuf = 0
  if tx1 > 0 & tx > tx1
    meas tran ibuf avg i(vbuf) from=$&tx1 to=$&tx > clock_meas.txt
  end
  let power = ibuf*vsup*1e3
  let duty  = (tfall - tck0a)/125e-12*100
  let rise  = (r80 - r20)*1e12
  let fall  = (f20 - f80)*1e12
  let valid = 1
  if tx1 < 0 | tfall < 0 | r20 < 0 | r80 < 0 | f80 < 0 | f20 < 0 | ibuf <= 0
    let valid = -1
  end
  set run_decision = "$&decision"
  set run_tx       = "$&tx"
  set run_tck0     = "$&tck0"
  set run_ck180    = "$&tck180"
  set run_ck0first = "$&tck0a"
  set run_pin      = "$&tpin"
  set run_valid    = "$&valid"
  set run_power    = "$&power"
  set run_duty     = "$&duty"
  set run_rise     = "$&rise"
  set run_fall     = "$&fall"
  destroy all
  setplot const

  * bracket update
  let now = $run_decision
  if now < 0
    let ok = 0
  end
  if step = 0
    let tbench = $run_tx
    let t0     = $run_tck0
    let t1     = $run_ck180 - $run_ck0first
    let tlo    = $run_pin
    let edges  = $run_valid
    let power  = $run_power
    let duty   = $run_duty
    let rise   = $run_rise
    let fall   = $run_fall
    if now <> 1
      let ok = 0
    end
  end
  if step = 1
    let thi = $run_pin
    if now <> 0
      let ok = 0
    end
  end
  if step > 1
    if now = 1
      let lo  = offset
      let tlo = $run_pin
    end
    if now = 0
      let hi  = offset
      let thi = $run_pin
    end
  end
  if ok = 0
    break
  end
  let step = step + 1
end

* figures
if ok = 1
  let clock_delay_ps = ((tlo + thi)/2 - tbench)*1e12
  let ck0_delay_ps   = (t0 - tbench)*1e12
  let skew_ps        = (t1 - 62.5e-12)*1e12
  let aperture_ps    = clock_delay_ps - ck0_delay_ps
  echo "clock_delay_ps = $&clock_delay_ps"
  echo "ck0_delay_ps = $&ck0_delay_ps"
  echo "skew_ps = $&skew_ps"
  echo "aperture_ps = $&aperture_ps"
end
if ok = 1 & edges = 1
  echo "ck0_rise_ps = $&rise"
  echo "ck0_fall_ps = $&fall"
  echo "ck0_duty_pct = $&duty"
  echo "clk_buf_power_mw = $&power"
end
.endc
.end
