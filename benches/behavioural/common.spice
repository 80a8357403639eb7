* ----------------------------------------------------------------------
* common.spice   Models and values of the behavioural views
* ----------------------------------------------------------------------
* Bench views only: they prove the lane bench, channel, driver, clock,
* bit comparison and eye measure before the transistor cells exist.
* No signoff deck includes this file. Ports equal the transistor levels.

.param beh_step     = 2.5m
.param beh_ctle_dc  = 0.55
.param beh_vcm      = 0.47

* XSPICE bridges default to 1 ns of delay, so every one is given its own.
.model beh_adc   adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1p fall_delay=1p)
.model beh_sign  adc_bridge(in_low=-0.5m in_high=0.5m rise_delay=1p fall_delay=1p)
.model beh_dac   dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=8p t_fall=8p)
.model beh_dff   d_dff(clk_delay=6p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p)
.model beh_dff0  d_dff(clk_delay=6p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic=0)
.model beh_latch d_dlatch(data_delay=5p enable_delay=5p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p)
.model beh_and   d_and(rise_delay=1p fall_delay=1p)
.model beh_or    d_or(rise_delay=1p fall_delay=1p)
.model beh_inv   d_inverter(rise_delay=1p fall_delay=1p)
