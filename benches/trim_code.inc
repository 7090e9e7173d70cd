* Trim code on TRIM3..TRIM0 through 1 kohm each, included by every whole-circuit deck.
* Each corner runs at its nominal trimmed code, the code that the trim bench picks there without
* mismatch (`signoff sim signoff/lode_warden.toml trim --corner typical,slow_cold,fast_hot
* --samples 0`, 2026-12-26, commit 419362e): typical 8, slow_cold 12, fast_hot 3. A plain deck sees
* its corner only through the supply, so the code is keyed on vdd. The corners of verify/ set the
* parameter code where the supply would mislead.
.param code = {(vdd < 1.14) ? 12 : ((vdd > 1.26) ? 3 : 8)}
Et3 s3 0 vdd 0 {floor(code/8) - 2*floor(code/16)}
Et2 s2 0 vdd 0 {floor(code/4) - 2*floor(code/8)}
Et1 s1 0 vdd 0 {floor(code/2) - 2*floor(code/4)}
Et0 s0 0 vdd 0 {code - 2*floor(code/2)}
Rt3 t3 s3 1k
Rt2 t2 s2 1k
Rt1 t1 s1 1k
Rt0 t0 s0 1k
