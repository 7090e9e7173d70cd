Lode-Warden power-up, 50 us dropout to 0.8 V and second release
.include ../spice/lode_warden.sp
.options method=gear reltol=1e-5 vntol=1e-7 abstol=1e-13
.param tdrop=50u
.include benches/por_body.inc
.end
