* The por benches' circuit and run, after the deck has set tdrop, the length of the dropout.
* Supply: 100 us ramp, 6 ms, 10 us fall to 0.8 V, tdrop at 0.8 V, 10 us rise, 6 ms.
* Included by por.sp and por_50us.sp.
.csparam tstop={12.12m + tdrop}
Vsup vin 0 pwl(0 0 100u {vdd} 6.1m {vdd} 6.11m 0.8 {6.11m + tdrop} 0.8 {6.12m + tdrop} {vdd} {12.12m + tdrop} {vdd})
Rsup vin vdd 10

.include benches/trim_code.inc

XDUT vdd 0 t3 t2 t1 t0 rstn lode_warden

* RESET_N load
Cload rstn 0 1p
XLOAD load rstn vdd 0 sg13g2_inv_1

.save v(vdd) v(rstn) v(xdut.good) v(xdut.dis) v(xdut.done) v(xdut.tmr) v(xdut.v0) v(xdut.vref)
.control
tran 1u $&tstop
set wr_singlescale
set wr_vecnames
wrdata por.txt v(vdd) v(rstn) v(xdut.good) v(xdut.dis) v(xdut.done) v(xdut.tmr) v(xdut.v0) v(xdut.vref)
.endc
