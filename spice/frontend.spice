* ----------------------------------------------------------------------
* frontend.spice   Termination, calibration short, CTLE and bias
* ----------------------------------------------------------------------
* The CTLE output wire to the slicers is placed in the dfe level.

.subckt frontend padp padn outp outn cal calb iref vbn_dac vcm vdd vss

* termination
xterm   padp padn inp inn vcm vss rx_term
cwpadp  inp  vss {cw_pad*wire_all*cscale}
cwpadn  inn  vss {cw_pad*wire_all*cscale}

* calibration short
xcal    inp inn cal calb vdd vss cal_short

* equaliser
xstage1 inp inn midp midn vbn_ctle vdd vss ctle_stage
cwmidp  midp vss {cw_stage*wire_all*cscale}
cwmidn  midn vss {cw_stage*wire_all*cscale}
xstage2 midp midn outp outn vbn_ctle vdd vss ctle_stage

* bias
xbias   iref vbn_ctle vbn_dac vcm vdd vss rx_bias

.ends frontend
