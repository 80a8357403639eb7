RC ladder step for the wrdata reader test
* ----------------------------------------------------------------------
* waves_rc.cir   RC ladder step written by wrdata
* ----------------------------------------------------------------------

.subckt rcx in out
R1 in mid 1k
C1 mid 0 1p
R3 mid out 1k
C3 out 0 1p
.ends

Vdd   vdd  0    PWL(0 0 10p 0 20p 1)
Xlane vdd  outp rcx
R2    outp outn 1k
C2    outn 0    1p

.tran 200p 2n

* Mixed case in V(outn) shows that ngspice writes names in lower case.
.control
set wr_singlescale
set wr_vecnames
run
wrdata waves_rc.txt v(vdd) v(xlane.mid) V(outn) i(vdd)
quit
.endc
.end
