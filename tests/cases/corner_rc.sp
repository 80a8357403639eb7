RC step for the corner run tests
* ----------------------------------------------------------------------
* corner_rc.sp   RC step whose time constant is printed
* ----------------------------------------------------------------------

.param rval = 1k
.param cval = 1p

vin in  0   pwl(0 0 1p 1)
r1  in  out {rval}
c1  out 0   {cval}

.tran 1p 5n

.control
run
meas tran tau when v(out)=0.632121 rise=1
let tau_ps = tau * 1e12
echo "tau_ps = $&tau_ps"
echo run_end
.endc
.end
