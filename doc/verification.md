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

`make crossings` (`signoff run verify/crossings.toml`, then the op bench at each crossing and at
the three corners), run on DATE_CROSSINGS at commit COMMIT.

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

CROSSINGS_TABLE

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


## Mismatch, 100 samples at typical

`make mismatch` (`signoff run verify/mismatch.toml`), run on DATE_MISMATCH at commit COMMIT, with
the seeds that signoff fixes for samples 1 to 100.

MISMATCH_TABLE

MISMATCH_TEXT
