CTLE block bench: peaking, gain, output common mode, power and noise
* ----------------------------------------------------------------------
* ctle.sp   Two-stage CTLE from the pads to the slicer inputs
* ----------------------------------------------------------------------

.include header.spice
.include cells.spice
.include levels.spice

.param iref_bias  = 20u

vdd  vdd  0 {vdd}
vss  vss  0 0

* ----------------------------------------------------------------------
* Drive and bias
* ----------------------------------------------------------------------
* The differential source is returned to vcm so that it draws no DC
* current from the termination and the pads sit at their own common mode.
vsp   srcp vcm  dc 0 ac  0.5
vsn   srcn vcm  dc 0 ac -0.5
rsrcp srcp padp 50
rsrcn srcn padn 50

iref  vdd  iref {iref_bias}
vcal  cal  vss  0

xfront padp padn outp outn cal calb iref vbn_dac vcm vdd vss frontend

* ----------------------------------------------------------------------
* Load: slicer wire and the five StrongARM slicers
* ----------------------------------------------------------------------
* The slicers are held in reset (clk low). With clk held high their latches
* sit at the metastable point in the operating point, which makes the AC
* load meaningless. Their supply is separate so that vdd carries only the
* front end.
cwslp  outp vss {cw_slicer_in*wire_all*cscale}
cwsln  outn vss {cw_slicer_in*wire_all*cscale}
vslice vslice 0 {vdd}
xsa1 outp outn vss sa1p sa1n sa1ip sa1in vslice vss strongarm
xsa2 outp outn vss sa2p sa2n sa2ip sa2in vslice vss strongarm
xsa3 outp outn vss sa3p sa3n sa3ip sa3in vslice vss strongarm
xsa4 outp outn vss sa4p sa4n sa4ip sa4in vslice vss strongarm
xsa5 outp outn vss sa5p sa5n sa5ip sa5in vslice vss strongarm

.control
set noaskquit

* operating point
op
let out_cm      = 0.5*(v(outp) + v(outn))
let vcm_op      = v(vcm)
let mid_cm      = 0.5*(v(xfront.midp) + v(xfront.midn))
let tail_vds    = v(xfront.xstage2.sp)
let vbn_dac_op  = v(vbn_dac)
let supply_mw   = -1000*vdd*i(vdd)
let tails       = @n.xfront.xstage1.nm3[ids] + @n.xfront.xstage1.nm4[ids]
let tails       = tails + @n.xfront.xstage2.nm3[ids] + @n.xfront.xstage2.nm4[ids]
let ctle_mw     = 1000*vdd*tails
let bias_mw     = supply_mw - ctle_mw
let dac_ua      = 1e6*@n.xfront.xbias.nm8[ids]

* gain at DC (1 MHz) and at 8 GHz
ac lin 1 1e6 1e6
let dc_db = db(v(outp) - v(outn))
ac lin 1 8e9 8e9
let hf_db = db(v(outp) - v(outn))
let pk_db = hf_db - ac1.dc_db

* peak of the response
ac dec 50 1e8 40e9
let gain      = db(v(outp) - v(outn))
let peak_db   = vecmax(gain)

* output noise, differential, 1 MHz to 16 GHz
noise v(outp, outn) vsp dec 20 1e6 16e9 0
let noise_mv = 1000*onoise_total

* figures, from the plots of this run only
if ( length(ac1.dc_db) = 1 & length(ac2.pk_db) = 1 & length(op1.out_cm) = 1 & length(noise_mv) = 1 )
  echo "peaking_db = $&ac2.pk_db"
  echo "dc_gain_db = $&ac1.dc_db"
  echo "gain_8g_db = $&ac2.hf_db"
  echo "max_gain_db = $&ac3.peak_db"
  echo "out_cm_v = $&op1.out_cm"
  echo "vcm_v = $&op1.vcm_op"
  echo "mid_cm_v = $&op1.mid_cm"
  echo "tail_vds_v = $&op1.tail_vds"
  echo "vbn_dac_v = $&op1.vbn_dac_op"
  echo "dac_reference_ua = $&op1.dac_ua"
  echo "ctle_power_mw = $&op1.ctle_mw"
  echo "bias_power_mw = $&op1.bias_mw"
  echo "frontend_power_mw = $&op1.supply_mw"
  echo "noise_out_mv_rms = $&noise_mv"
else
  echo "ctle: a measurement failed"
  quit 1
end
quit 0
.endc

.end
