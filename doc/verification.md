# Verification outside CI

CI judges every row at the three corners of the specification (typical, slow_cold and fast_hot),
with ten mismatch samples where a row asks for them. Three runs go further and are made by hand
once the design changes: the crossings, where the corners' transistors, passives and supplies are
mixed and the trim code is forced to its ends, a 100-sample mismatch run of por and trim at
typical, and a 100-sample run of por at fast_hot, where the delay is shortest. Their configurations
are verify/crossings.toml, verify/mismatch.toml and verify/mismatch_fast_hot.toml, and they repeat
the limits of the specification and of the project's own rows. The figures below are printed by
tools/corner_table.py from each run's spec/values.csv. Every whole-circuit figure comes from
schematic blocks with the extracted lw_mult_core, as in CI, except in the last two sections, which
compare the schematic of the core as well and say so.

Every run below predates the HYS element's ratio of 2.5 in the design of the CI run named in the
README (design notes, "The hysteresis at 0 C"). On the trim bench without mismatch that change
raised the rising threshold by 6.0 to 7.2 mV at the three corners and left the falling one where it
was (c51d24f against the CI run of fb2a950). None of these runs has been repeated since.

## Crossings

`make crossings` (`signoff run verify/crossings.toml`, then the op bench at each crossing), run on
2026-12-26 on a clean clone of commit 1c59b67. The run ended SIGNOFF PASS and took 6.6 minutes on
eight cores.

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
ff_hot_108 and ss_cold_132 swap the supplies, so they set the nominal code of their transistors'
corner (3 and 12) instead of the one that benches/trim_code.inc would take from the supply, and
their trim runs that code. The por rows are judged at the crossings only, because a forced code can
move the thresholds past por's 0.8 V dropout.

| row | unit | ss_cold_108_passives_bcs | ff_hot_108 | ss_cold_132 | tt_passives_wcs | tt_passives_bcs | slow_cold_code1111 | fast_hot_code0000 | fast_hot_code1111 | slow_cold_code0000 |
|---|---|---|---|---|---|---|---|---|---|---|
| assert_time | us | 1.618 | 2.017 | 6.053 | 3.416 | 2.599 | 1.974 | 3.261 | 3.905 | - |
| hysteresis | mV | 31.52 | 29.72 | 32.49 | 26.96 | 26.7 | 32.51 | 30.52 | 24.47 | 33.07 |
| delay | ms | 1.447 | 1.446 | 2.167 | 2.239 | 1.474 | - | - | - | - |
| delay_after_dropout | ms | 1.378 | 1.445 | 2.197 | 2.253 | 1.486 | - | - | - | - |
| function |  | 3 | 3 | 3 | 3 | 3 | - | - | - | - |
| pedestal_first | mV | 1.031 | 1.749 | 1.215 | 1.585 | 1.837 | - | - | - | - |
| pedestal_second | mV | 1.038 | 1.797 | 0.8803 | 1.058 | 1.315 | - | - | - | - |
| start_first | us | 23.9 | 17.94 | 43.26 | 34.59 | 23.35 | - | - | - | - |
| start_second | us | 23.77 | 17.87 | 42.64 | 34.18 | 23 | - | - | - | - |
| vref_step | mV | 0.589 | 1.298 | 0.6037 | 0.6405 | 0.9011 | - | - | - | - |
| delay_after_50us_dropout | ms | 1.371 | 1.445 | 2.187 | 2.247 | 1.481 | - | - | - | - |
| pedestal_after_50us_dropout | mV | 1.187 | 1.83 | 1.239 | 1.454 | 1.706 | - | - | - | - |
| function_50us_dropout |  | 3 | 3 | 3 | 3 | 3 | - | - | - | - |
| vth_fall | V | 0.9674 | 0.9649 | 0.9733 | 0.9621 | 0.9666 | - | - | - | - |
| vth_rise | V | 0.9989 | 0.9946 | 1.006 | 0.9891 | 0.9933 | - | - | - | - |
| iref_startup |  | 1 | 1 | 1 | 1 | 1 | - | - | - | - |
| cc1_phase_margin | deg | 70.3 | 57.28 | 71.29 | 67.79 | 61.15 | - | - | - | - |
| cc2_phase_margin | deg | 70.63 | 57.71 | 66.36 | 66.01 | 61.55 | - | - | - | - |
| z2_sink_at_pedestal |  | 0.9831 | 1.051 | 0.9787 | 1 | 0.9945 | - | - | - | - |
| hold_phase_margin | deg | 57.71 | 57.51 | 59.75 | 59.61 | 56.65 | - | - | - | - |
| ceq | pF | 296.4 to 297 (3) | 292.9 to 295.3 (3) | 363 to 363.6 (3) | 361.1 to 361.8 (3) | 295.7 to 296.4 (3) | - | - | - | - |

The first run of the crossings, on commit a77d73b, failed one row: RESET_N took 52.7 us to assert
at ss_cold_132 against 50 us, because of a capacitor on VDIV (design notes, "RESET_N took 53 us to
assert at ss, 0 C and 1.32 V"). Without it the same crossing asserts in 6.1 us, and every row
holds at every crossing where it has a subject. The lowest margins are the start at ss, 0 C and
1.32 V (43.3 us against 50 us), the conveyors' phase margin at ff, 70 C and 1.08 V (57.3 degrees
against 45) and the hysteresis at fast_hot with code 1111 (24.5 mV against 20 mV). The pedestals
are at most 1.84 mV. C_eq follows the cap corner: about 363 pF with wcs passives and 295 pF with
bcs, both inside 278.8 to 377.2 pF.

The op bench at each crossing (bias branches of lw_iref, 0.6 ms after power-up and 0.5 ms after
release, same run):

| branch, nA (delay / monitoring) | ss_cold_108_passives_bcs | ff_hot_108 | ss_cold_132 | tt_passives_wcs | tt_passives_bcs |
|---|---|---|---|---|---|
| supply | 537.0 / 332.1 | 867.0 / 481.0 | 449.2 / 330.1 | 511.2 / 281.2 | 626.5 / 330.5 |
| IB_CMP | 20.8 / 20.8 | 26.3 / 26.3 | 17.0 / 16.9 | 18.5 / 18.5 | 22.8 / 22.8 |
| IB_CC | 20.8 / 20.8 | 26.4 / 26.3 | 17.0 / 17.0 | 18.5 / 18.5 | 22.8 / 22.9 |
| IB_OUT | 10.4 / 10.4 | 13.2 / 13.2 | 8.5 / 8.5 | 9.3 / 9.3 | 11.4 / 11.4 |
| ICHG | 51.8 / 5.1 | 65.7 / 5.6 | 42.3 / 32.6 | 46.2 / 6.5 | 56.9 / 3.1 |
| ITRIP | 51.9 / 51.8 | 65.5 / 65.4 | 42.4 / 42.2 | 46.2 / 46.1 | 56.9 / 56.9 |

ICHG 0.5 ms after release is the tail of its slow switch-off (about 300 us at typical). At ss,
0 C and 1.32 V it is still 32.6 nA at that moment, because the slow node charges from the
smallest ICHG against the largest swing; the op bench does not follow it further, so how low it
settles there was not measured.

The forced codes, from the trim bench at each corner (falling threshold at 27 C, and both
thresholds at the corner's temperature):

| corner | code | falling at 27 C, V | falling, V | rising, V | hysteresis, mV | code 1000, falling, V |
|---|---|---|---|---|---|---|
| slow_cold | 0000 | 1.1822 | 1.1683 | 1.2014 | 33.1 | 1.0351 |
| slow_cold | 1111 | 0.9130 | 0.9265 | 0.9590 | 32.5 | 1.0351 |
| fast_hot | 0000 | 1.0072 | 1.0267 | 1.0573 | 30.5 | 0.8700 |
| fast_hot | 1111 | 0.7489 | 0.7342 | 0.7587 | 24.5 | 0.8700 |

So the trim reaches 0.96 V from both ends of the process spread with codes to spare: at 27 C code
0000 gives 1.007 V at fast_hot and code 1111 0.913 V at slow_cold, 47 mV on each side of the
target. With code 0000 at slow_cold both thresholds lie above the 1.08 V supply, so GOOD never
rises and the brownout bench has nothing to measure there. That is the circuit doing what the code
asks, and the assert_time row leaves that corner out with this reason.

The crossings' searches picked codes 14 (ss, 0 C, 1.08 V, bcs passives, code position 13.93), 3
(ff, 70 C, 1.08 V, forced), 12 (ss, 0 C, 1.32 V, forced), 7 (tt, wcs passives, 7.11) and 8 (tt, bcs
passives, 8.33). ss transistors with bcs passives sit 0.57 codes inside the range's top end without
mismatch, where the locked corners keep at least 1.27 codes with ten samples each. That crossing
lies outside the corners that the range was centred on, and its mismatch samples were not run, so
whether a sample there would need code 1111 is not known.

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
edcc270, with the seeds that signoff fixes for samples 1 to 100. That design still had the
four-element lw_div and the conveyors' smaller output mirrors, and the run has not been repeated
on the six-element stack and the enlarged mirrors. Its spec check took 3,685 s on six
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

## Mismatch, 100 samples at fast_hot

`make mismatch_fast_hot` (`signoff run verify/mismatch_fast_hot.toml`), run on 2026-12-26 on a
clean clone of commit a77d73b, with the seeds that
signoff fixes for samples 1 to 100. fast_hot has the shortest delay, so it is the corner where the
1 ms limit is nearest. The spec check took 760 s on eight cores with the machine to itself, and the
run ended SIGNOFF PASS. That commit still had 13.5 fF from VDIV to VSS in lw_div, which the
design has since lost (design notes, "RESET_N took 53 us to assert at ss, 0 C and 1.32 V"). The
capacitor moves GOOD's edges by microseconds and takes no part in the delay after the crossing, so
the run was not repeated.

| row | unit | fast_hot |
|---|---|---|
| delay | ms | 1.366 to 1.719 (100) |
| delay_after_dropout | ms | 1.375 to 1.73 (100) |
| function |  | 3 to 3 (100) |
| pedestal_first | mV | 0.08019 to 4.329 (100) |
| pedestal_second | mV | 0.08861 to 4.528 (100) |
| start_first | us | 17.55 to 24.9 (100) |
| start_second | us | 17.75 to 23.79 (100) |
| vref_step | mV | 1.18 to 1.452 (100) |

The first delay has a mean of 1.506 ms, the same as the nominal run in CI (1.5064 ms), and a
standard deviation of 0.0788 ms (5.2%), so 1 ms lies 6.4 sigma below the nominal. The shortest
sample is 4.6 sigma above 1 ms. The delay after the dropout gives 1.517 ms and 0.0789 ms. Before
the conveyors' output mirrors were enlarged, ten samples gave a sigma of 0.135 ms (8.7%) and 4.1
sigma (design notes, "Delay under mismatch").

The pedestals come closest to a limit: 4.33 mV at power-up (sample 47) and 4.53 mV after the
dropout (sample 95), against 5 mV, with one and two samples above 4 mV. At typical the 100-sample
run below gave at most 3.68 mV. The CI rows on the pedestal with mismatch run at typical only.

## Delay model against K

The model_delay row judges the delay model at K = 12 only. To see how the model follows K, R_k was
rebuilt with 8 and 16 rhigh units instead of 12 (XRK1 to XRKn in spice/lw_mult_core.sp, R_n left at
one unit) in scratch copies of the project, and the whole circuit and the model bench were run at
each K. The layout was not redrawn, so every run here simulates the schematic of lw_mult_core
(`--schematic`), K = 12 included, and every figure is a schematic figure. All runs were made on
2026-12-25 on commit 1a6ff62, at the corners' nominal trim codes:

- transistors: `signoff sim signoff/lode_warden.toml por --corner C --samples 0 --schematic`,
  first delay (delay1_ms, the delay row's figure);
- model at K: `signoff sim signoff/lode_warden.toml model --corner C --samples 0 --schematic` on
  the same copy, so its block runs measure the core at that K. At K = 8 and 16 the copy's
  model/delay.py also had C_M_SHARE set to that K's share of ICHG in C_m (24/232 and 24/424), see
  below. The bench's own power-up gave the same transistor delay as por to five digits in every run;
- model curve: the model's own K dependence, c_eq_of_k and lag_of_k of model/delay.py evaluated at
  K with the block figures of the K = 12 run at the same corner (what the bench prints as
  delay_k5_ms to delay_k25_ms, at K = 8 and 16).

The error is (model - transistors) / transistors. The model_delay row allows 10% in magnitude.

| K | corner | transistors, ms | model at K, ms | error, % | model curve from K = 12, ms | error, % |
|---|---|---|---|---|---|---|
| 8 | typical | 1.3190 | 1.3429 | +1.81 | 1.3510 | +2.43 |
| 12 | typical | 1.9046 | 1.9341 | +1.55 | 1.9289 | +1.28 |
| 16 | typical | 2.4876 | 2.5250 | +1.51 | 2.5096 | +0.89 |
| 8 | slow_cold | 1.5129 | 1.5060 | -0.46 | 1.5179 | +0.33 |
| 12 | slow_cold | 2.2308 | 2.2247 | -0.27 | 2.2091 | -0.97 |
| 16 | slow_cold | 2.9348 | 2.9316 | -0.11 | 2.9067 | -0.96 |
| 8 | fast_hot | 1.0990 | 1.1441 | +4.11 | 1.1575 | +5.32 |
| 12 | fast_hot | 1.5690 | 1.6293 | +3.84 | 1.6265 | +3.66 |
| 16 | fast_hot | 2.0383 | 2.1153 | +3.78 | 2.0957 | +2.82 |

No error reaches the row's 10%. The largest is the curve at K = 8 and fast_hot, 5.3%. The
misses are these:

- **The model bench as it stands stops at K = 8 at typical and fast_hot** with "no K up to 100
  gives 100 mV on R_n". Its C_eq deck sinks ICHG x 24/328 at the top of C_m, the K = 12 share,
  whatever K the core has, so at K = 8 it read the drop on R_n as 81.5 mV (typical) and 71.3 mV
  (fast_hot) where a ramp gives 115.3 and 101.0 mV, and smallest_k cannot scale that to 100 mV at
  any K. With the share of the K in use the bench runs and gives the figures above. Unchanged,
  it gave the same delays within 0.2 us where it ran (K = 16 at the three corners, K = 8 at
  slow_cold). model/delay.py now takes the share from its own fit: a first C_eq run at the K = 12
  share gives C_m / C_eq, and the C_eq and split runs are made again at that share when it differs
  by more than 5%. The unchanged K = 8 copy with only that file replaced (and the bench's lw_out
  decks without the diode on IB_OUT, design notes "Delay model") then runs at typical and fast_hot
  with a share of 0.101, and gives 1.334 and 1.133 ms against the transistors' 1.319 and 1.099 ms
  (+1.14% and +3.06%; same commands, 2026-12-25, schematic core). At K = 12 the share stays
  24/328 and no run is repeated.
- **The error does not grow with K between 8 and 16.** Re-measured at each K it falls slightly,
  from 1.81 to 1.51% at typical and from 4.11 to 3.78% at fast_hot. Most of the excess is a
  shortfall in TMR's swing in the whole circuit and a longer start wait in the model's lw_out run
  (design notes, "Delay model"), so in time it grows with the delay (45, 60 and 77 us at fast_hot)
  and in percent it stays nearly level. The curve's error falls faster (5.32 to 2.82% at fast_hot),
  because its excess is nearly a fixed time (32, 24 and 22 us at typical, 58, 57 and 57 us at
  fast_hot). The curve leaves out a term that grows with K: lag_of_k scales the whole lag as
  CCII1's pole, while CCII1's standing offset adds a lag in proportion to K (design notes, "The lag
  against K"). Between K = 8 and 16 the curve stays within 25 us of the model re-measured at each
  K, and that term cancels part of the growing swing shortfall.
- The model's own range check puts the smallest K at 8 for fast_hot (k_min, drop on R_n
  101.0 mV at K = 8), so K = 8 is at the edge of the range the model claims there.

### The same on the enlarged conveyor mirrors

The conveyors' output mirrors were enlarged afterwards against the delay's mismatch spread (design
notes, "Delay under mismatch"), and CCII1's tail narrowed. The same comparison was run again
on commit f15953f (2026-12-25, schematic core, the same commands on scratch copies with R_k of 8,
12 and 16 units), where the model bench takes its C_m share from its own fit at every K. The curve
column evaluates c_eq_of_k and lag_of_k with the K = 12 run's block figures.

| K | corner | transistors, ms | model at K, ms | error, % | model curve from K = 12, ms | error, % |
|---|---|---|---|---|---|---|
| 8 | typical | 1.2529 | 1.2717 | +1.50 | 1.2797 | +2.14 |
| 12 | typical | 1.8424 | 1.8699 | +1.49 | 1.8699 | +1.49 |
| 16 | typical | 2.4230 | 2.4610 | +1.57 | 2.4196 | -0.14 |
| 8 | slow_cold | 1.2750 | 1.2671 | -0.62 | 1.3956 | +9.46 |
| 12 | slow_cold | 2.1056 | 2.1033 | -0.11 | 2.1033 | -0.11 |
| 16 | slow_cold | 2.8199 | 2.8229 | +0.11 | 2.7604 | -2.11 |
| 8 | fast_hot | 1.0620 | 1.0962 | +3.22 | 1.0992 | +3.51 |
| 12 | fast_hot | 1.5271 | 1.5762 | +3.22 | 1.5762 | +3.22 |
| 16 | fast_hot | 1.9901 | 2.0556 | +3.29 | 2.0203 | +1.52 |

The model re-run at each K stays within 3.3% everywhere. The curve misses by 9.46% at K = 8 and
slow_cold, just inside the row's 10%, against +0.33% on the earlier core. The lag measured at each
K explains it: at slow_cold it is -464, -352 and -341 us at K = 8, 12 and 16, so lag over K C_m /
C_eq is -562, -401 and -377 us, where lag_of_k takes it as constant. The narrower tail leaves
CCII1 less current to spare above the C_m current, which at K = 8 is a tenth of ICHG (4.3 nA at
slow_cold), so the ring lags by more at low K. At the design's K = 12 the model and the transistors
agree within 0.11% at slow_cold. The curve below K = 12 at slow_cold is therefore good to about 10%,
and a design that moves K should re-run the model at its own K rather than read the curve.

## Multiplier loops with the schematic core

Review row D3 asks for cc_loop on the extracted core and on the schematic core. Both were run at
the three corners on 2026-12-25 on commit 1a6ff62
(`signoff sim signoff/lode_warden.toml cc_loop --corner C`, with and without `--schematic`), with
the bias from lw_iref as the bench now takes it. The other blocks are schematics in both.

| corner | extracted core, pm1 / pm2, deg | schematic core, pm1 / pm2, deg |
|---|---|---|
| typical | 63.98 / 64.41 | 65.79 / 66.54 |
| slow_cold | 73.21 / 73.39 | 74.55 / 75.21 |
| fast_hot | 52.43 / 52.88 | 55.42 / 56.17 (the post stopped on the first run, see below) |

The schematic run at fast_hot fails in the post again, with "loop gain starts at 143 degrees". The
failing file is the ring broken at CCII1 at the first level, TMR = 0.2 V with no current into C_m.
With no C_m current Z1 puts nothing into R_k, so B sits at 0.25 mV and CCII2's X at 4.6 mV. Both
conveyors of the ring are then off, and the ring's gain is at most 1.1e-4 over the sweep (1.2e-3 on
the extracted core). Its phase is that of leakage paths, not of the loop. It reads 143 degrees at 1
Hz on the schematic and 120 degrees on the extracted core, which is why only the schematic trips the
post's sign check at 135 degrees. The first level is as dead at the other corners (gain 4.5e-4 and
5.7e-4 at typical and slow_cold, phase 45 and 6 degrees) and at fast_hot's own V0 (0.243 V, gain
1.4e-4, 142 degrees). 1 nA into C_m already gives the ring a gain of 1.8 to 4.3 at 1 Hz (operating
points and 1 Hz loop gains from a scratch copy of the bench's deck at fast_hot, schematic and
extracted core). The circuit does not sit in that state while the ring is biased. While DIS, the
buffer holds the top of C_m against CCII1's offset, so Z1 drives R_k, and at release B stood at 58
mV (typical) and 81 mV (fast_hot) in the model's lag runs at K = 12. The margins of the schematic
run's other files, read with the post's own phase_margin, are 55.4 (ring at CCII1) and 56.2 degrees
(ring at CCII2), both at TMR = 0.4 V with 3 nA into C_m, against 52.4 and 52.9 degrees on the
extracted core at the same level.

The post now judges the starting phase only where the loop's gain reaches 1, and a loop with no
crossover still gets 180 degrees, so the dead ring at the first level counts as no crossover. Run
again the same way at fast_hot with `--schematic` (2026-12-25), cc_loop gives 55.42 and 56.17
degrees for the two conveyors, the figures read above. The extracted runs in CI do not change,
because their dead ring had no crossover and passed the old check at 120 degrees.
