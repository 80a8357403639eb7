kiebitz-rx select bench: each DFE phase follows the slicer its select picks
* ----------------------------------------------------------------------
* select.sp   DFE select check with the slicers at +-20 codes
* ----------------------------------------------------------------------

.include header.spice
.include cells.spice
.include levels.spice

* Codes, sign and magnitude with the sign in the top bit
.param up_code  = 20
.param lo_code  = -20
.param err_code = 60

* A slow clock keeps the bench clear of the loop's timing: each decision
* has half a period (160 ps) to reach the other phase's select.
.param period   = 320p
.param half     = {period/2}
.param edge     = 15p
.param t_clock  = 100p
.param strong   = 150m

* Slot k is sampled about 25 ps after its bench clock edge, at
* t_clock + 32.5p + k*half, and changes a quarter period away from it.
.param t_slot   = {t_clock + 32.5p + half/2}
.param ramp     = 20p

.func bit(code, k) {floor(abs(code)/2**k) - 2*floor(abs(code)/2**(k+1))}
.func negative(code) {code < 0 ? 1 : 0}

vdd  vdd  0 {vdd}
vss  vss  0 0

* ----------------------------------------------------------------------
* Bench clock and clock buffer
* ----------------------------------------------------------------------
vckp ckp_src 0 pulse(0 {vdd} {t_clock} {edge} {edge} {half-edge} {period})
vckn ckn_src 0 pulse({vdd} 0 {t_clock} {edge} {edge} {half-edge} {period})
rckp    ckp_src ckp 50
rckn    ckn_src ckn 50
xclk    ckp ckn ck0 ck180 vdd vss clk_buf
cwck0    ck0   vss {cw_clock*wire_all*cscale}
cwck180  ck180 vss {cw_clock*wire_all*cscale}
cwdck0   ck0   vss {cw_deser_clock*wire_all*cscale}
cwdck180 ck180 vss {cw_deser_clock*wire_all*cscale}

* ----------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------
iref    vdd  iref 20u
xbias   iref vbn_ctle vbn_dac vcm vdd vss rx_bias

* ----------------------------------------------------------------------
* Input slots
* ----------------------------------------------------------------------
* Even slots (k even) go to ck0, odd slots to ck180. Each check slot at
* 0 mV follows a strong slot on the other phase, which sets its select,
* and a strong slot on its own phase of the opposite decision, so a
* mux-latch that never passes its input also reads wrong.
*
*   slot  phase  input  role
*   0-1   both   -      warm-up
*   2     even   +      even decision 1
*   3     odd    +      select 1
*   4     even   0      check 1: up slicer, reads 0
*   5     odd    +      odd decision 1
*   6     even   +      select 1
*   7     odd    0      check 2: up slicer, reads 0
*   8     even   -      even decision 0
*   9     odd    -      select 0
*   10    even   0      check 3: lo slicer, reads 1
*   11    odd    -      odd decision 0
*   12    even   -      select 0
*   13    odd    0      check 4: lo slicer, reads 1
*   14    even   -      tail
.param v0  = {-strong}
.param v1  = {-strong}
.param v2  = {strong}
.param v3  = {strong}
.param v4  = 0
.param v5  = {strong}
.param v6  = {strong}
.param v7  = 0
.param v8  = {-strong}
.param v9  = {-strong}
.param v10 = 0
.param v11 = {-strong}
.param v12 = {-strong}
.param v13 = 0
.param v14 = {-strong}

vdiff vd 0 pwl(
+ 0                              {v0}
+ {t_slot+0*half-ramp/2}          {v0}     {t_slot+0*half+ramp/2}    {v1}
+ {t_slot+1*half-ramp/2}          {v1}     {t_slot+1*half+ramp/2}    {v2}
+ {t_slot+2*half-ramp/2}          {v2}     {t_slot+2*half+ramp/2}    {v3}
+ {t_slot+3*half-ramp/2}          {v3}     {t_slot+3*half+ramp/2}    {v4}
+ {t_slot+4*half-ramp/2}          {v4}     {t_slot+4*half+ramp/2}    {v5}
+ {t_slot+5*half-ramp/2}          {v5}     {t_slot+5*half+ramp/2}    {v6}
+ {t_slot+6*half-ramp/2}          {v6}     {t_slot+6*half+ramp/2}    {v7}
+ {t_slot+7*half-ramp/2}          {v7}     {t_slot+7*half+ramp/2}    {v8}
+ {t_slot+8*half-ramp/2}          {v8}     {t_slot+8*half+ramp/2}    {v9}
+ {t_slot+9*half-ramp/2}          {v9}     {t_slot+9*half+ramp/2}    {v10}
+ {t_slot+10*half-ramp/2}         {v10}    {t_slot+10*half+ramp/2}   {v11}
+ {t_slot+11*half-ramp/2}         {v11}    {t_slot+11*half+ramp/2}   {v12}
+ {t_slot+12*half-ramp/2}         {v12}    {t_slot+12*half+ramp/2}   {v13}
+ {t_slot+13*half-ramp/2}         {v13}    {t_slot+13*half+ramp/2}   {v14}
+ )

* The slicer inputs sit at rx_bias vcm, the CTLE output's common mode,
* behind the second CTLE stage's load and output capacitance.
binp    inp_src 0 v = v(vcm) + 0.5*v(vd)
binn    inn_src 0 v = v(vcm) - 0.5*v(vd)
rinp    inp_src inp {330*rscale}
rinn    inn_src inn {330*rscale}
cctp    inp     vss 4.7f
cctn    inn     vss 4.7f

* ----------------------------------------------------------------------
* Codes
* ----------------------------------------------------------------------
vup6  up6  0 {negative(up_code)*vdd}
vup5  up5  0 {bit(up_code, 5)*vdd}
vup4  up4  0 {bit(up_code, 4)*vdd}
vup3  up3  0 {bit(up_code, 3)*vdd}
vup2  up2  0 {bit(up_code, 2)*vdd}
vup1  up1  0 {bit(up_code, 1)*vdd}
vup0  up0  0 {bit(up_code, 0)*vdd}

vlo6  lo6  0 {negative(lo_code)*vdd}
vlo5  lo5  0 {bit(lo_code, 5)*vdd}
vlo4  lo4  0 {bit(lo_code, 4)*vdd}
vlo3  lo3  0 {bit(lo_code, 3)*vdd}
vlo2  lo2  0 {bit(lo_code, 2)*vdd}
vlo1  lo1  0 {bit(lo_code, 1)*vdd}
vlo0  lo0  0 {bit(lo_code, 0)*vdd}

verr7 err7 0 {negative(err_code)*vdd}
verr6 err6 0 {bit(err_code, 6)*vdd}
verr5 err5 0 {bit(err_code, 5)*vdd}
verr4 err4 0 {bit(err_code, 4)*vdd}
verr3 err3 0 {bit(err_code, 3)*vdd}
verr2 err2 0 {bit(err_code, 2)*vdd}
verr1 err1 0 {bit(err_code, 1)*vdd}
verr0 err0 0 {bit(err_code, 0)*vdd}

* ----------------------------------------------------------------------
* DFE and the deserialiser's first latches as load
* ----------------------------------------------------------------------
xdfe inp inn ck0 ck180
+ up6 up5 up4 up3 up2 up1 up0  lo6 lo5 lo4 lo3 lo2 lo1 lo0
+ up6 up5 up4 up3 up2 up1 up0  lo6 lo5 lo4 lo3 lo2 lo1 lo0
+ err7 err6 err5 err4 err3 err2 err1 err0
+ d_even d_evenb d_odd d_oddb e_even e_evenb vbn_dac vdd vss dfe
xdle  d_even d_even vdd vss ck180 dle dleb vdd vss mux_latch
xdlo  d_odd  d_odd  vdd vss ck0   dlo dlob vdd vss mux_latch
xdlr  e_even e_even vdd vss ck180 dlr dlrb vdd vss mux_latch

* ----------------------------------------------------------------------
* Checks
* ----------------------------------------------------------------------
* Each decision is read three quarters of a period after its sampling
* edge, while its mux-latch holds. A read that is not a full-swing q and
* qb pair is no decision, and the run fails. A wrong decision only counts.

* An open DAC switch leaves the node between it and its unit source held
* by leakage alone; at -20 C that leakage is too small for the operating
* point to converge (time step too small). 10 Gohm from every node to
* ground holds those nodes: 0.07 nA at the supply, under 0.01% of one
* unit's 0.8 uA.
.options rshunt=1e10
.save v(vdd) v(ck0) v(ck180) v(d_even) v(d_evenb) v(d_odd) v(d_oddb)

* A largest step of 2 ps read the same decisions as 1 ps at every corner,
* in under two thirds of the time. At 4 ps the run stalled.
.control
set noaskquit
option klu
tran 1p 2.55n 0 2p

let vhi  = v(vdd)[0]
let vmid = vhi/2
let tp   = -1
let ta   = -1
let tb   = -1
meas tran ta when v(ck0)=$&vmid rise=2 > select_meas.txt
meas tran tb when v(ck0)=$&vmid rise=3 > select_meas.txt
if ta > 0 & tb > ta
  let tp = tb - ta
else
  echo "select: ck0 has no second and third rising edge"
  quit 1
end

let errors = 0
let checks = 0

* check 1: even phase after a one, up slicer, reads 0
let tk = -1
let sel = -1
let q = -1
let qb = -1
meas tran tk when v(ck0)=$&vmid rise=3 > select_meas.txt
let tread = tk + 0.75*tp
meas tran sel find v(d_odd) at=$&tk > select_meas.txt
meas tran q find v(d_even) at=$&tread > select_meas.txt
meas tran qb find v(d_evenb) at=$&tread > select_meas.txt
if tk > 0 & sel > -0.5 & q > -0.5 & qb > -0.5 & abs(q - qb) > 0.8*vhi
  let checks = checks + 1
  let got = 0
  if q > vmid
    let got = 1
  end
  if got <> 0
    let errors = errors + 1
  end
  echo "select: even after a one (select $&sel V) reads $&got, expects 0"
else
  echo "select: check 1 finds no even decision"
  quit 1
end

* check 2: odd phase after a one, up slicer, reads 0
let tk = -1
let sel = -1
let q = -1
let qb = -1
meas tran tk when v(ck180)=$&vmid rise=4 > select_meas.txt
let tread = tk + 0.75*tp
meas tran sel find v(d_even) at=$&tk > select_meas.txt
meas tran q find v(d_odd) at=$&tread > select_meas.txt
meas tran qb find v(d_oddb) at=$&tread > select_meas.txt
if tk > 0 & sel > -0.5 & q > -0.5 & qb > -0.5 & abs(q - qb) > 0.8*vhi
  let checks = checks + 1
  let got = 0
  if q > vmid
    let got = 1
  end
  if got <> 0
    let errors = errors + 1
  end
  echo "select: odd after a one (select $&sel V) reads $&got, expects 0"
else
  echo "select: check 2 finds no odd decision"
  quit 1
end

* check 3: even phase after a zero, lo slicer, reads 1
let tk = -1
let sel = -1
let q = -1
let qb = -1
meas tran tk when v(ck0)=$&vmid rise=6 > select_meas.txt
let tread = tk + 0.75*tp
meas tran sel find v(d_odd) at=$&tk > select_meas.txt
meas tran q find v(d_even) at=$&tread > select_meas.txt
meas tran qb find v(d_evenb) at=$&tread > select_meas.txt
if tk > 0 & sel > -0.5 & q > -0.5 & qb > -0.5 & abs(q - qb) > 0.8*vhi
  let checks = checks + 1
  let got = 0
  if q > vmid
    let got = 1
  end
  if got <> 1
    let errors = errors + 1
  end
  echo "select: even after a zero (select $&sel V) reads $&got, expects 1"
else
  echo "select: check 3 finds no even decision"
  quit 1
end

* check 4: odd phase after a zero, lo slicer, reads 1
let tk = -1
let sel = -1
let q = -1
let qb = -1
meas tran tk when v(ck180)=$&vmid rise=7 > select_meas.txt
let tread = tk + 0.75*tp
meas tran sel find v(d_even) at=$&tk > select_meas.txt
meas tran q find v(d_odd) at=$&tread > select_meas.txt
meas tran qb find v(d_oddb) at=$&tread > select_meas.txt
if tk > 0 & sel > -0.5 & q > -0.5 & qb > -0.5 & abs(q - qb) > 0.8*vhi
  let checks = checks + 1
  let got = 0
  if q > vmid
    let got = 1
  end
  if got <> 1
    let errors = errors + 1
  end
  echo "select: odd after a zero (select $&sel V) reads $&got, expects 1"
else
  echo "select: check 4 finds no odd decision"
  quit 1
end

echo "select_errors = $&errors"
echo "select_checks = $&checks"
quit 0
.endc

.end
