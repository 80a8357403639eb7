* ----------------------------------------------------------------------
* params.spice   Wire-load scales and long-net loads
* ----------------------------------------------------------------------
* Loads are per side, to vss, and scale with cscale at each corner.

.param wire_all       = 1
.param wire_loop      = 1

.param cw_pad         = 10f
.param cw_stage       = 1f
.param cw_slicer_in   = 3f
.param cw_clock       = 4f
.param cw_decision    = 1f
.param cw_deser_clock = 2f
