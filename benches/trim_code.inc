* Trim code applied to TRIM3..TRIM0 through 1 kohm each: code 1000 unless a corner of
* verify/crossings.toml sets the parameter code. Included by por.sp, por_50us.sp and brownout.sp.
.param code=8
Et3 s3 0 vdd 0 {floor(code/8) - 2*floor(code/16)}
Et2 s2 0 vdd 0 {floor(code/4) - 2*floor(code/8)}
Et1 s1 0 vdd 0 {floor(code/2) - 2*floor(code/4)}
Et0 s0 0 vdd 0 {code - 2*floor(code/2)}
Rt3 t3 s3 1k
Rt2 t2 s2 1k
Rt1 t1 s1 1k
Rt0 t0 s0 1k
