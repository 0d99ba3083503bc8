rc_wrdata
* =============================================================================
* rc_wrdata.sp    RC deck that writes the wrdata reader's test tables
* =============================================================================

.option num_threads=1

* pulsed rc
vin   in   0  pulse(0 1.8 1n 100p 100p 4n 10n)
r1    in   out  1k
c1    out  0    1p

* 1 mA supply load
vdd   vdd  0  dc 1.8
rload vdd  0  1.8k

.control
set num_threads=1
set wr_vecnames
tran 0.5n 10n

* one time column per vector
wrdata rc_wrdata_multiscale.txt v(in) v(out)

* single time column
set wr_singlescale
wrdata rc_wrdata.txt v(in) v(out) i(vdd)
.endc

.end
