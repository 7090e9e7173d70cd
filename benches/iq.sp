Lode-Warden supply current during the delay and after release
.include ../spice/lode_warden.sp
.options method=gear reltol=1e-5 vntol=1e-7 abstol=1e-13

* supply: 100 us ramp, then 7.4 ms
Vsup vin 0 pwl(0 0 100u {vdd} 7.5m {vdd})
Rsup vin vdd 10

.include benches/trim_code.inc

XDUT vdd 0 t3 t2 t1 t0 rstn lode_warden

* RESET_N load
Cload rstn 0 1p
XLOAD load rstn vdd 0 sg13g2_inv_1

.save v(vdd) v(rstn) v(xdut.good) i(vsup)
.control
tran 1u 7.5m
let isup = -i(vsup)
set wr_singlescale
set wr_vecnames
wrdata iq.txt v(vdd) v(rstn) v(xdut.good) isup
.endc
.end
