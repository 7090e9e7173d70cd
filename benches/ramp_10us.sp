Lode-Warden 10 us supply ramp, release, brief power loss and second release
.include ../spice/lode_warden.sp
.options method=gear reltol=1e-5 vntol=1e-7 abstol=1e-13

* supply: 10 us ramp, 6 ms, 10 us fall to 0 V, 200 us off, 10 us ramp, 6 ms
Vsup vin 0 pwl(0 0 10u {vdd} 6.01m {vdd} 6.02m 0 6.22m 0 6.23m {vdd} 12.23m {vdd})
Rsup vin vdd 10

.include benches/trim_code.inc

XDUT vdd 0 t3 t2 t1 t0 rstn lode_warden

* RESET_N load
Cload rstn 0 1p
XLOAD load rstn vdd 0 sg13g2_inv_1

.save v(vdd) v(rstn) v(xdut.tmr) v(xdut.good)
.control
tran 0.2u 12.23m
set wr_singlescale
set wr_vecnames
wrdata ramp.txt v(vdd) v(rstn) v(xdut.tmr) v(xdut.good)
.endc
.end
