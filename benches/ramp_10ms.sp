Lode-Warden 10 ms supply ramp and release
.include ../spice/lode_warden.sp
.options method=gear reltol=1e-5 vntol=1e-7 abstol=1e-13

* supply: 10 ms ramp, then 5 ms
Vsup vin 0 pwl(0 0 10m {vdd} 15m {vdd})
Rsup vin vdd 10

.include benches/trim_code.inc

XDUT vdd 0 t3 t2 t1 t0 rstn lode_warden

* RESET_N load
Cload rstn 0 1p
XLOAD load rstn vdd 0 sg13g2_inv_1

.save v(vdd) v(rstn) v(xdut.tmr) v(xdut.good)
.control
tran 5u 15m 0 2u
set wr_singlescale
set wr_vecnames
wrdata ramp.txt v(vdd) v(rstn) v(xdut.tmr) v(xdut.good)
.endc
.end
