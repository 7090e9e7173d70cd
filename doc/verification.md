# Verification outside CI

CI judges every row at the three corners of the specification (typical, slow_cold and fast_hot),
with ten mismatch samples where a row asks for them. Two runs go further and are made by hand once
the design changes: the crossings, where the corners' transistors, passives and supplies are mixed
and the trim code is forced to its ends, and a 100-sample mismatch run of por and trim at typical.
Their configurations are verify/crossings.toml and verify/mismatch.toml, and they repeat the
limits of the specification and of the project's own rows. The figures below are printed by
tools/corner_table.py from each run's spec/values.csv. Every whole-circuit figure comes from
schematic blocks with the extracted lw_mult_core, as in CI.

## Crossings

`make crossings` (`signoff run verify/crossings.toml`, then the op bench at each crossing), run on
2026-12-25 on the design of commit edcc270, the V0 hold buffer as it now stands. The run ended
SIGNOFF PASS.

| corner | transistors | supply | temperature | res and cap |
|---|---|---|---|---|
| ss_cold_108_passives_bcs | ss | 1.08 V | 0 C | bcs |
| ff_hot_108 | ff | 1.08 V | 70 C | bcs |
| ss_cold_132 | ss | 1.32 V | 0 C | wcs |
| tt_passives_wcs | tt | 1.2 V | 27 C | wcs |
| tt_passives_bcs | tt | 1.2 V | 27 C | bcs |
| slow_cold_code0000, slow_cold_code1111 | ss | 1.08 V | 0 C | wcs, trim code forced |
| fast_hot_code0000, fast_hot_code1111 | ff | 1.32 V | 70 C | bcs, trim code forced |

ss, 0 C and 1.08 V with wcs passives is slow_cold itself, which CI runs, so its crossing takes the
passives at bcs. At the forced codes the benches that read the code (brownout, por and trim, which
then skips its search) run with TRIM at 0000 or 1111, so the thresholds there show the trim's range.
The por rows are judged at the crossings only, because a forced code can move the thresholds past
por's 0.8 V dropout.

| row | unit | ss_cold_108_passives_bcs | ff_hot_108 | ss_cold_132 | tt_passives_wcs | tt_passives_bcs | slow_cold_code1111 | fast_hot_code0000 | fast_hot_code1111 | slow_cold_code0000 |
|---|---|---|---|---|---|---|---|---|---|---|
| assert_time | us | 1.69 | 5.294 | 6.86 | 9.942 | 6.118 | 2.693 | 3.769 | 12.68 | - |
| hysteresis | mV | 28.24 | 40.47 | 32.14 | 31.19 | 30.48 | 32.07 | 42.09 | 25.86 | 29.36 |
| delay | ms | 1.529 | 1.485 | 2.269 | 2.317 | 1.524 | - | - | - | - |
| delay_after_dropout | ms | 1.46 | 1.491 | 2.28 | 2.321 | 1.53 | - | - | - | - |
| function |  | 3 | 3 | 3 | 3 | 3 | - | - | - | - |
| pedestal_first | mV | 0.7083 | 1.39 | 1.209 | 0.999 | 1.399 | - | - | - | - |
| pedestal_second | mV | 0.8359 | 1.542 | 0.7174 | 0.8707 | 1.138 | - | - | - | - |
| start_first | us | 23.9 | 18.23 | 43.22 | 34.61 | 23.39 | - | - | - | - |
| start_second | us | 23.84 | 17.81 | 42.7 | 34.17 | 22.99 | - | - | - | - |
| vref_step | mV | 0.5887 | 1.298 | 0.6161 | 0.65 | 0.901 | - | - | - | - |
| delay_after_50us_dropout | ms | 1.458 | 1.491 | 2.278 | 2.321 | 1.529 | - | - | - | - |
| pedestal_after_50us_dropout | mV | 1.027 | 1.542 | 0.7904 | 0.8408 | 1.154 | - | - | - | - |
| function_50us_dropout |  | 3 | 3 | 3 | 3 | 3 | - | - | - | - |
| vth_fall | V | 0.9745 | 0.9662 | 0.9764 | 0.9546 | 0.9658 | - | - | - | - |
| vth_rise | V | 1.003 | 1.007 | 1.009 | 0.9858 | 0.9963 | - | - | - | - |
| iref_startup |  | 1 | 1 | 1 | 1 | 1 | - | - | - | - |
| cc1_phase_margin | deg | 68.45 | 55.33 | 68.97 | 66.19 | 60.74 | - | - | - | - |
| cc2_phase_margin | deg | 68.86 | 55.8 | 69.4 | 66.63 | 61.17 | - | - | - | - |
| z2_sink_at_pedestal |  | 0.9823 | 1.051 | 0.9783 | 0.9999 | 0.9942 | - | - | - | - |
| hold_phase_margin | deg | 57.81 | 57.75 | 59.85 | 59.72 | 56.79 | - | - | - | - |
| ceq | pF | 296.7 to 297.1 (3) | 294 to 295.5 (3) | 363.3 to 363.8 (3) | 361.6 to 362.1 (3) | 296 to 296.5 (3) | - | - | - | - |

The op bench at each crossing (bias branches of lw_iref, 0.6 ms after power-up and 0.5 ms after
release, same commit):

| branch, nA (delay / monitoring) | ss_cold_108_passives_bcs | ff_hot_108 | ss_cold_132 | tt_passives_wcs | tt_passives_bcs |
|---|---|---|---|---|---|
| supply | 541.5 / 332.4 | 872.7 / 478.8 | 455.0 / 331.9 | 521.2 / 285.8 | 637.6 / 335.1 |
| IB_CMP | 20.8 / 20.8 | 26.3 / 26.3 | 17.0 / 16.9 | 18.5 / 18.5 | 22.8 / 22.8 |
| IB_CC | 20.8 / 20.8 | 26.4 / 26.3 | 17.0 / 17.0 | 18.5 / 18.5 | 22.8 / 22.9 |
| IB_OUT | 10.4 / 10.4 | 13.2 / 13.2 | 8.5 / 8.5 | 9.3 / 9.3 | 11.4 / 11.4 |
| ICHG | 51.8 / 5.1 | 65.7 / 5.6 | 42.3 / 32.6 | 46.2 / 6.5 | 56.9 / 3.1 |
| ITRIP | 51.9 / 51.8 | 65.5 / 65.4 | 42.4 / 42.2 | 46.2 / 46.1 | 56.9 / 56.9 |

ICHG 0.5 ms after release is the tail of its slow switch-off (about 300 us at typical). At ss,
0 C and 1.32 V it is still 32.6 nA at that moment, because the slow node charges from the
smallest ICHG against the largest swing; the op bench does not follow it further, so how low it
settles there was not measured.

Every row holds at every crossing where it has a subject. The lowest margins are the start at
ss, 0 C and 1.32 V (43.2 us against 50 us), the conveyors' phase margin at ff, 70 C and 1.08 V
(55.3 degrees against 45) and the hysteresis at fast_hot with code 0000 (42.1 mV against 50 mV).
The pedestals are at most 1.54 mV. C_eq follows the cap corner: about 363 pF with wcs passives and
295 pF with bcs, both inside 278.8 to 377.2 pF.

The forced codes, from the trim bench at each corner (falling threshold at 27 C, and both
thresholds at the corner's temperature):

| corner | code | falling at 27 C, V | falling, V | rising, V | hysteresis, mV | code 1000, falling, V |
|---|---|---|---|---|---|---|
| slow_cold | 0000 | 1.1507 | 1.1426 | 1.1719 | 29.4 | 1.0197 |
| slow_cold | 1111 | 0.9027 | 0.9187 | 0.9508 | 32.1 | 1.0197 |
| fast_hot | 0000 | 0.9744 | 0.9884 | 1.0305 | 42.1 | 0.8432 |
| fast_hot | 1111 | 0.7472 | 0.7238 | 0.7497 | 25.9 | 0.8432 |

So the trim reaches 0.96 V from both ends of the process spread with a code to spare at
slow_cold, but at fast_hot code 0000 gives 0.974 V at 27 C, only 14 mV above the target, and
four of the ten CI samples there already use code 0000 (design notes, "Threshold after trim").
With code 0000 at slow_cold both thresholds lie above the 1.08 V supply, so GOOD never rises and
the brownout bench has nothing to measure there. That is the circuit doing what the code asks,
and the assert_time row leaves that corner out with this reason. The trim step is about 16 mV
(1.65%), not the plan's 1.5%.

The crossings' searches picked codes 13 (ss, 0 C, 1.08 V, bcs passives), 1 (ff, 70 C, 1.08 V), 11
(ss, 0 C, 1.32 V), 6 (tt, wcs passives) and 7 (tt, bcs passives).


## Operating point at the three corners

The op bench (`signoff sim signoff/lode_warden.toml op --corner typical,slow_cold,fast_hot`, the
design of commit edcc270, extracted core, 2026-12-25) puts an ammeter in each bias output of
lw_iref and reads it 0.6 ms after power-up, while the delay runs, and 0.5 ms after release, while
monitoring. Every branch is present at every corner. ICHG 0.5 ms after release is still the tail
of its slow switch-off. Longer op runs on commit 9c2d8a4, whose switch-off path is the same, saw
it settle at 5.6 nA from 1 ms on at fast_hot and fall under 1 nA after 2 ms at slow_cold (design
notes, "ICHG stayed at 21 nA").

| branch, nA (delay / monitoring) | typical | slow_cold | fast_hot |
|---|---|---|---|
| supply | 573.4 / 307.4 | 440.7 / 289.0 | 963.9 / 565.9 |
| IB_CMP | 20.4 / 20.4 | 16.9 / 16.9 | 26.5 / 26.4 |
| IB_CC | 20.5 / 20.5 | 16.9 / 16.9 | 26.5 / 26.5 |
| IB_OUT | 10.2 / 10.2 | 8.4 / 8.4 | 13.2 / 13.2 |
| ICHG | 51.0 / 4.3 | 42.1 / 12.0 | 66.0 / 5.9 |
| ITRIP | 51.0 / 50.9 | 42.1 / 42.0 | 65.9 / 65.8 |

## Mismatch, 100 samples at typical

`make mismatch` (`signoff run verify/mismatch.toml`), run on 2026-12-25 on the design of commit
edcc270, with the seeds that signoff fixes for samples 1 to 100. Its spec check took 3,685 s on six
cores while the crossings and other runs shared the machine. The run ended SIGNOFF PASS.

| row | unit | typical |
|---|---|---|
| delay | ms | 1.642 to 2.272 (100) |
| delay_after_dropout | ms | 1.65 to 2.279 (100) |
| function |  | 3 to 3 (100) |
| pedestal_first | mV | 0.006588 to 3.678 (100) |
| pedestal_second | mV | 0.003466 to 3.446 (100) |
| start_first | us | 24.8 to 32.38 (100) |
| start_second | us | 24.37 to 31.93 (100) |
| vref_step | mV | 0.6644 to 0.863 (100) |
| vth_fall | V | 0.9511 to 0.9678 (100) |
| hysteresis | mV | 27.97 to 32.43 (100) |
| vth_rise | V | 0.9797 to 0.9991 (100) |
| untrimmed_fall | V | 0.9078 to 0.9538 (100) |

The pedestals are at most 3.68 mV at power-up and 3.45 mV after the dropout, both in sample 40.
The previous run, on commit 029e210 before the V0 hold buffer was enlarged, had 5 samples above
5 mV at power-up (5.94 mV at worst) and 1 after the dropout (5.09 mV); design notes, "The pedestal
passed 5 mV in 5 of 100 mismatch samples", give the cause and the change. The delay rows hold in
every sample (1.64 to 2.28 ms).

The untrimmed falling threshold (code 1000, printed by the stretch row untrimmed_fall) spreads
from 0.908 to 0.954 V, so 2 of 100 samples fall below the plan's -5% about 0.96 V (0.912 V). Its
nominal point sits low on purpose (design notes, "Code 1000 stays low"). After trim every sample
lies within 0.951 to 0.968 V, with hysteresis 28.0 to 32.4 mV.
