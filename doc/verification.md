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
2026-12-25 on the design of commit 029e210. The later commits 3fd5c6d and 9c2d8a4 change only how
lw_mult switches ICHG off while DONE (design notes, "ICHG stayed at 21 nA"). A rerun on 3fd5c6d
was stopped when that commit's DC failure showed, and no crossings run has been made on 9c2d8a4,
the design that CI judges; the figures below are therefore those of 029e210.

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
| assert_time | us | 1.689 | 5.525 | 6.838 | 9.942 | 6.122 | 2.685 | 4.121 | 12.73 | - |
| hysteresis | mV | 28.24 | 40.48 | 32.14 | 31.2 | 30.48 | 32.07 | 42.1 | 25.83 | 29.37 |
| delay | ms | 1.526 | 1.504 | 2.268 | 2.321 | 1.525 | - | - | - | - |
| delay_after_dropout | ms | 1.46 | 1.507 | 2.285 | 2.329 | 1.536 | - | - | - | - |
| function |  | 3 | 3 | 3 | 3 | 3 | - | - | - | - |
| pedestal_first | mV | 1.783 | 2.203 | 2.516 | 2.448 | 3.178 | - | - | - | - |
| pedestal_second | mV | 1.964 | 3.195 | 1.551 | 1.836 | 2.26 | - | - | - | - |
| start_first | us | 23.9 | 18.23 | 43.22 | 34.6 | 23.39 | - | - | - | - |
| start_second | us | 23.84 | 17.81 | 42.7 | 34.17 | 22.99 | - | - | - | - |
| vref_step | mV | 0.9936 | 1.084 | 0.7075 | 0.8767 | 1.237 | - | - | - | - |
| delay_after_50us_dropout | ms | 1.457 | 1.507 | 2.283 | 2.327 | 1.534 | - | - | - | - |
| pedestal_after_50us_dropout | mV | 2.366 | 3.194 | 1.752 | 2.056 | 2.54 | - | - | - | - |
| function_50us_dropout |  | 3 | 3 | 3 | 3 | 3 | - | - | - | - |
| vth_fall | V | 0.9745 | 0.9662 | 0.9764 | 0.9546 | 0.9659 | - | - | - | - |
| vth_rise | V | 1.003 | 1.007 | 1.009 | 0.9858 | 0.9963 | - | - | - | - |
| iref_startup |  | 1 | 1 | 1 | 1 | 1 | - | - | - | - |
| cc1_phase_margin | deg | 69.22 | 59.66 | 66.12 | 64.91 | 63.17 | - | - | - | - |
| cc2_phase_margin | deg | 69.61 | 60.11 | 66.55 | 65.34 | 63.59 | - | - | - | - |
| z2_sink_at_pedestal |  | 0.9823 | 1.051 | 0.9783 | 0.9999 | 0.9942 | - | - | - | - |
| hold_phase_margin | deg | 64.98 | 68.66 | 67.2 | 66.94 | 64.03 | - | - | - | - |
| ceq | pF | 296.7 to 297.1 (3) | 294 to 295.5 (3) | 363.3 to 363.8 (3) | 361.6 to 362.1 (3) | 296 to 296.4 (3) | - | - | - | - |

The op bench at each crossing (bias branches of lw_iref, 0.6 ms after power-up and 0.5 ms after
release, same commit):

| branch, nA (delay / monitoring) | ss_cold_108_passives_bcs | ff_hot_108 | ss_cold_132 | tt_passives_wcs | tt_passives_bcs |
|---|---|---|---|---|---|
| supply, nA | 541.5 / 329.3 | 869.9 / 492.4 | 454.7 / 309.7 | 520.2 / 283.8 | 636.7 / 334.3 |
| IB_CMP | 20.8 / 20.8 | 26.3 / 26.3 | 17.0 / 16.9 | 18.5 / 18.5 | 22.8 / 22.8 |
| IB_CC | 20.8 / 20.8 | 26.4 / 26.3 | 17.0 / 17.0 | 18.5 / 18.5 | 22.8 / 22.9 |
| IB_OUT | 10.4 / 10.4 | 13.2 / 13.2 | 8.5 / 8.5 | 9.3 / 9.3 | 11.4 / 11.4 |
| ICHG | 51.9 / 2.0 | 65.7 / 19.4 | 42.3 / 10.2 | 46.2 / 4.5 | 57.0 / 2.2 |
| ITRIP | 51.9 / 51.8 | 65.5 / 65.4 | 42.4 / 42.3 | 46.2 / 46.1 | 56.9 / 56.9 |

ICHG 0.5 ms after release is the tail of its slow switch-off, which at ff, 70 C and 1.08 V
stopped at 19 nA on that commit; this is the leak that the later commits cut to 5.6 nA at
fast_hot.

Every row holds at every crossing where it has a subject, and the run ended SIGNOFF PASS. The
lowest margins are the start at ss, 0 C and 1.32 V (about 43 us against 50 us), the conveyors'
phase margin at ff, 70 C and 1.08 V (about 60 degrees against 45) and the hysteresis at
fast_hot with code 0000 (42.1 mV against 50 mV). C_eq follows the cap corner: about 363 pF with
wcs passives and 295 pF with bcs, both inside 278.8 to 377.2 pF.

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
design of commit 9c2d8a4, extracted core, 2026-12-25) puts an ammeter in each bias output of
lw_iref and reads it 0.6 ms after power-up, while the delay runs, and 0.5 ms after release, while
monitoring. Every branch is present at every corner. ICHG 0.5 ms after release is still the tail
of its slow switch-off; at fast_hot it settles at 5.6 nA from 1 ms on, and at slow_cold it is
under 1 nA after 2 ms.

| branch, nA (delay / monitoring) | typical | slow_cold | fast_hot |
|---|---|---|---|
| supply | 573.4 / 307.4 | 440.7 / 289.0 | 963.8 / 565.6 |
| IB_CMP | 20.4 / 20.4 | 16.9 / 16.9 | 26.5 / 26.4 |
| IB_CC | 20.5 / 20.5 | 16.9 / 16.9 | 26.5 / 26.5 |
| IB_OUT | 10.2 / 10.2 | 8.4 / 8.4 | 13.2 / 13.2 |
| ICHG | 51.0 / 4.3 | 42.1 / 12.0 | 66.0 / 5.9 |
| ITRIP | 51.0 / 50.9 | 42.1 / 42.0 | 65.9 / 65.8 |

## Mismatch, 100 samples at typical

`make mismatch` (`signoff run verify/mismatch.toml`), run on 2026-12-25 on the design of commit
029e210, with the seeds that signoff fixes for samples 1 to 100. It took 6,552 s of the spec
check while other runs shared the machine. Like the crossings it predates the ICHG switch-off
changes of 3fd5c6d and 9c2d8a4, which act only while DONE, after every figure of por but the VREF
step has been taken.

| row | unit | typical |
|---|---|---|
| delay | ms | 1.642 to 2.286 (100) |
| delay_after_dropout | ms | 1.655 to 2.296 (100) |
| function |  | 3 to 3 (100) |
| pedestal_first | mV | 0.2076 to 5.944 (100) |
| pedestal_second | mV | 0.06643 to 5.089 (100) |
| start_first | us | 24.84 to 32.57 (100) |
| start_second | us | 24.43 to 32.06 (100) |
| vref_step | mV | 0.857 to 1.274 (100) |
| vth_fall | V | 0.951 to 0.9678 (100) |
| hysteresis | mV | 27.97 to 32.45 (100) |
| vth_rise | V | 0.9797 to 0.9991 (100) |
| untrimmed_fall | V | 0.9078 to 0.9538 (100) |

The run ended SIGNOFF FAIL on two rows, and both misses stand:

- **pedestal_first: 5 of 100 samples above 5 mV**, the worst 5.94 mV (sample 13).
- **pedestal_second: 1 of 100 samples above 5 mV**, 5.09 mV (sample 13).

Without mismatch the pedestals are 1.5 to 3.3 mV at the three corners, so the hold buffer's own
offset under mismatch (its pMOS pair and the copies that feed its output) takes the rest. Neither
is mended yet; the miss is listed in signoff/pending as pedestal_mismatch. The start of each delay
moves with the pedestal by about pedestal / (VTRIP - V0), under 2% of the delay at 5.9 mV, and the
delay rows hold in every sample (1.64 to 2.29 ms).

The untrimmed falling threshold (code 1000, printed by the stretch row untrimmed_fall) spreads
from 0.908 to 0.954 V, so 2 of 100 samples fall below the plan's -5% about 0.96 V (0.912 V). Its
nominal point sits low on purpose (design notes, "Code 1000 stays low"). After trim every sample
lies within 0.951 to 0.968 V, with hysteresis 28.0 to 32.4 mV.
