Lode-Warden power-up, 50 us dropout to 0.8 V and second release
.include ../spice/lode_warden.sp
.options method=gear reltol=1e-5 vntol=1e-7 abstol=1e-13

* supply: 100 us ramp, 6 ms, 10 us fall to 0.8 V, 50 us, 10 us rise, 6 ms
Vsup vin 0 pwl(0 0 100u {vdd} 6.1m {vdd} 6.11m 0.8 6.16m 0.8 6.17m {vdd} 12.17m {vdd})
Rsup vin vdd 10

* trim code 1000, unless a corner of verify/crossings.toml sets code
.param code=8
Et3 s3 0 vdd 0 {floor(code/8) - 2*floor(code/16)}
Et2 s2 0 vdd 0 {floor(code/4) - 2*floor(code/8)}
Et1 s1 0 vdd 0 {floor(code/2) - 2*floor(code/4)}
Et0 s0 0 vdd 0 {code - 2*floor(code/2)}
Rt3 t3 s3 1k
Rt2 t2 s2 1k
Rt1 t1 s1 1k
Rt0 t0 s0 1k

XDUT vdd 0 t3 t2 t1 t0 rstn lode_warden

* RESET_N load
Cload rstn 0 1p
XLOAD load rstn vdd 0 sg13g2_inv_1

.save v(vdd) v(rstn) v(xdut.good) v(xdut.dis) v(xdut.done) v(xdut.tmr) v(xdut.v0) v(xdut.vref)
.control
tran 1u 12.17m
set wr_singlescale
set wr_vecnames
wrdata por.txt v(vdd) v(rstn) v(xdut.good) v(xdut.dis) v(xdut.done) v(xdut.tmr) v(xdut.v0) v(xdut.vref)
.endc
.end
