Lode-Warden brown-out: find the falling threshold, then step 50 mV below it
.include ../spice/lode_warden.sp
.options method=gear reltol=1e-5 vntol=1e-7 abstol=1e-13
.param vlow=0.7 tstep=200u tlow=1.2m

* first run: slow fall from 200 us to 1.2 ms finds the threshold
* second run: release, then a 1 us step at 5 ms to 50 mV below it
Vsup vin 0 pwl(0 0 100u {vdd} {tstep} {vdd} {tstep+tlow} {vlow} {tstep+tlow+200u} {vlow})
Rsup vin vdd 10

.include benches/trim_code.inc

XDUT vdd 0 t3 t2 t1 t0 rstn lode_warden

* RESET_N load
Cload rstn 0 1p
XLOAD load rstn vdd 0 sg13g2_inv_1

.save v(vdd) v(rstn) v(xdut.good)
.control
tran 1u 1.4m
meas tran vfall find v(vdd) when v(xdut.good)=0.45 fall=1
echo "vfall_v = $&vfall"
let vstep = vfall - 0.05
alterparam vlow = $&vstep
alterparam tstep = 5m
alterparam tlow = 1u
reset
tran 0.2u 5.2m
set wr_singlescale
set wr_vecnames
wrdata brownout.txt v(vdd) v(rstn)
.endc
.end
