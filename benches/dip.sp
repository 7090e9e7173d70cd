Lode-Warden supply dips of 2, 10 and 60 us to 0.8 V after release
.include ../spice/lode_warden.sp
.options method=gear reltol=1e-5 vntol=1e-7 abstol=1e-13

* supply: 100 us ramp, dips at 4.5, 9.0 and 13.5 ms with 1 us edges, end at 18 ms
Vsup vin 0 pwl(0 0 100u {vdd}
+ 4.5m {vdd} 4.501m 0.8 4.503m 0.8 4.504m {vdd}
+ 9.0m {vdd} 9.001m 0.8 9.011m 0.8 9.012m {vdd}
+ 13.5m {vdd} 13.501m 0.8 13.561m 0.8 13.562m {vdd} 18m {vdd})
Rsup vin vdd 10

.include benches/trim_code.inc

XDUT vdd 0 t3 t2 t1 t0 rstn lode_warden

* RESET_N load
Cload rstn 0 1p
XLOAD load rstn vdd 0 sg13g2_inv_1

.save v(vdd) v(rstn) v(xdut.tmr) v(xdut.good)
.control
tran 1u 18m
set wr_singlescale
set wr_vecnames
wrdata dip.txt v(vdd) v(rstn) v(xdut.tmr) v(xdut.good)
.endc
.end
