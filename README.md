# Lode-Warden

Lode-Warden is a power-on reset and brown-out monitor for the 1.2 V core rail of a battery-powered
wearable patch, in IHP SG13G2 with sg13_lv devices. It holds RESET_N low while the rail is below its
threshold and for 1 to 4 ms after the rail rises above it, and it draws under 1 uA from the rail it
watches. The millisecond delay comes from a reference current charging a multiplied capacitor: two
second-generation current conveyors form a metamutator terminated in one cap_cmim and two rhigh
resistors, so the timing node sees C_eq = C_TMR + C_m R_k / R_n (the CCII+/CCII- realization of the
Sedra-Smith gyrator in *Metamutator: Its Realizations and Its Applications*, section 3.1.1).

```
 VDD ─┬──────────────────────────────────────────────────────────────────────────┐
      │                                                                          │
   lw_div (pMOS diode stack, TRIM[3:0], HYS) ── VDIV ──►(+)                       │
      ▲                                                  lw_comp ── GOOD ──┬─► HYS│
      │                        lw_iref ── VREF ─────────►(-)               │      │
      │                        │ IB_CMP IB_CC IB_OUT ICHG ITRIP            │      │
      │                        ▼                                           ▼      │
      │   ICHG ─► TMR ◄── lw_mult_core: CCII1, CCII2, C_m, R_k, R_n (drawn)        │
      │                   lw_mult: ICHG switch, V0 hold buffer, C_TMR, bias gating │
      │                 │ TMR                         ▲ DIS, DONE                 │
      │                 ▼                             │                           │
      │   lw_out: ITRIP through R_0, R_s, R_t gives V0, V1, VTRIP; comparators      │
      │   TMR > VTRIP and TMR < V1; DIS and DONE latches; RESET_N = GOOD and DONE ──┼─► RESET_N
 VSS ─┴──────────────────────────────────────────────────────────────────────────┘
```

| block | file | what it holds |
|---|---|---|
| lw_iref | spice/lw_iref.sp | rppd reference current, VREF on a pMOS V_SG, the five bias outputs |
| lw_div | spice/lw_div.sp | the pMOS diode stack with the four trim bits and the HYS element |
| lw_comp | spice/lw_comp.sp | the threshold comparator and its bias detector, GOOD |
| lw_mult_core | spice/lw_mult_core.sp, layout/lw_mult_core.py | the two conveyors, C_m, R_k and R_n; drawn, and simulated from its extraction |
| lw_mult | spice/lw_mult.sp | ICHG's switch, the V0 hold buffer and its switches, bias gating, C_TMR |
| lw_out | spice/lw_out.sp | the trip string, the trip and window comparators, the DIS and DONE latches, RESET_N |

While GOOD is low, the DIS latch is set, DONE is cleared, lw_mult holds TMR and the top of C_m at
V0 through a buffer that runs on ICHG, and RESET_N is low. Once VDD is above the rising threshold
and TMR has sat between V0 - 25 mV and V1 for 20 to 36 us, DIS clears and ICHG ramps TMR at
ICHG / C_eq. When TMR reaches VTRIP, DONE sets, RESET_N rises, ICHG and the conveyors' bias are
switched off, and TMR and the top of C_m wait at the V0 tap. A fall of VDD below the falling
threshold takes GOOD and RESET_N low at once and starts the next reset from V0. Because V0 and
VTRIP come from ITRIP, a copy of ICHG, through rppd of the reference resistor's type, the delay is
C_eq (VTRIP - V0) / ICHG = C_eq R_t, independent of ICHG and of VDD.

## Results

Every figure below comes from `signoff run` of both configurations on commit bfc5df0 (2026-12-25),
the commands that `make test` runs in CI. It judges signoff/lode_warden.toml at the three corners
typical (tt, 1.2 V, 27 C), slow_cold (ss, 1.08 V, 0 C, wcs passives) and fast_hot (ff, 1.32 V,
70 C, bcs passives), with ten mismatch samples where a row asks for them. Every whole-circuit
bench and the two multiplier benches simulate the extracted lw_mult_core with the other blocks'
schematics. The table is printed by
`python3 tools/results_table.py signoff/lode_warden.toml build/signoff/lode_warden` from that run,
except its netlists column: signoff's values.csv calls every such figure schematic, because the
other blocks are, so the column was rewritten from the run's notes, which list lw_mult_core among
the extracted cells and every other block as simulated from its SPICE netlist.
The margin is the distance to the nearer limit, at the corner or sample where it is smallest.
The run ended SIGNOFF PASS on both configurations: every row below passes, and both planted
circuit faults are caught.
The datasheet, doc/datasheet.md, takes its figures from the same run.
The CI run of commit 566c492 (`.ci/run` on a clean clone with an empty HOME, 2026-12-25), whose
circuits and benches are those of bfc5df0, ended SIGNOFF PASS on both configurations with the
same figures for the rows checked (delay, model_delay, mirror_ratio). It took 14.3 minutes (858 s)
of wall time on 8 cores with the machine to itself, unit tests and both configurations included.

| row | limit | least to greatest | smallest margin, where | verdict | netlists |
|---|---|---|---|---|---|
| vth_fall | ≥ 0.915 and ≤ 1.005 V | 0.9526 to 0.9822 (30 values) | 0.0228 V at fast_hot sample 8 | pass | schematics, extracted core |
| hysteresis | ≥ 20 and ≤ 50 mV | 30.94 to 40.47 (3 values) | 9.53 mV at fast_hot | pass | schematics, extracted core |
| vth_rise | ≤ 1.06 V | 0.9982 to 1.009 (3 values) | 0.0514 V at slow_cold | pass | schematics, extracted core |
| delay | ≥ 1 and ≤ 4 ms | 1.551 to 2.245 (3 values) | 0.551 ms at fast_hot | pass | schematics, extracted core |
| delay_after_dropout | ≥ 1 and ≤ 4 ms | 1.552 to 2.21 (3 values) | 0.552 ms at fast_hot | pass | schematics, extracted core |
| delay_mismatch | ≥ 1 and ≤ 4 ms | 1.725 to 2.083 (10 values) | 0.725 ms at typical sample 9 | pass | schematics, extracted core |
| function_typical | ≥ 3 and ≤ 3  | 3 to 3 (1 values) | 0  at typical | pass | schematics, extracted core |
| function | ≥ 3 and ≤ 3  | 3 to 3 (3 values) | 0  at typical | pass | schematics, extracted core |
| hold_ramp_10us | ≤ 0.1 of VDD | 5.932e-06 to 8.562e-06 (3 values) | 0.1 of VDD at fast_hot | pass | schematics, extracted core |
| hold_ramp_10ms | ≤ 0.1 of VDD | 3.747e-07 to 3.056e-06 (3 values) | 0.1 of VDD at fast_hot | pass | schematics, extracted core |
| assert_time | ≤ 50 us | 2.478 to 8.357 (3 values) | 41.6 us at fast_hot | pass | schematics, extracted core |
| supply_current | ≤ 1 uA | 0.5732 to 0.5732 (1 values) | 0.427 uA at typical | pass | schematics, extracted core |
| supply_current_hot | ≤ 1 uA | 0.9636 to 0.9636 (1 values) | 0.0364 uA at fast_hot | printed (stretch) | schematics, extracted core |
| iref_startup | ≥ 0.95 and ≤ 1.05 of settled value | 1 to 1 (3 values) | 0.05 of settled value at fast_hot | pass | lw_iref schematic |
| cc1_phase_margin | ≥ 45 deg | 52.43 to 73.21 (3 values) | 7.43 deg at fast_hot | pass | schematics, extracted core |
| cc2_phase_margin | ≥ 45 deg | 52.88 to 73.39 (3 values) | 7.88 deg at fast_hot | pass | schematics, extracted core |
| model_delay | ≤ 10 % | 0.9166 to 3.677 (3 values) | 6.32 % at fast_hot | pass | model against schematics, extracted core |
| restart_after_dip | ≥ 1 and ≤ 4 ms | 1.471 to 2.191 (3 values) | 0.471 ms at fast_hot | pass | schematics, extracted core |
| delay_after_power_loss | ≥ 1 and ≤ 4 ms | 1.573 to 2.215 (3 values) | 0.573 ms at fast_hot | pass | schematics, extracted core |
| function_power_loss | ≥ 3 and ≤ 3  | 3 to 3 (3 values) | 0  at typical | pass | schematics, extracted core |
| z2_sink_at_pedestal | ≥ 0.95 of the R_n current | 0.9783 to 1.051 (3 values) | 0.0283 of the R_n current at slow_cold | pass | schematics, extracted core |
| pedestal_first | ≤ 5 mV | 0.7582 to 1.21 (3 values) | 3.79 mV at typical | pass | schematics, extracted core |
| pedestal_second | ≤ 5 mV | 0.7008 to 1.771 (3 values) | 3.23 mV at fast_hot | pass | schematics, extracted core |
| pedestal_first_mismatch | ≤ 5 mV | 0.1428 to 3.12 (10 values) | 1.88 mV at typical sample 9 | pass | schematics, extracted core |
| pedestal_second_mismatch | ≤ 5 mV | 0.03928 to 2.806 (10 values) | 2.19 mV at typical sample 9 | pass | schematics, extracted core |
| start_first | ≤ 50 us | 19.37 to 35.52 (3 values) | 14.5 us at slow_cold | pass | schematics, extracted core |
| start_second | ≤ 50 us | 21.47 to 35.4 (3 values) | 14.6 us at slow_cold | pass | schematics, extracted core |
| hold_phase_margin | ≥ 45 deg | 56.94 to 60.58 (3 values) | 11.9 deg at fast_hot | pass | schematics, extracted core |
| vref_step | ≤ 2 mV | 0.581 to 1.322 (3 values) | 0.678 mV at fast_hot | pass | schematics, extracted core |
| hysteresis_mismatch | ≥ 20 and ≤ 50 mV | 29.71 to 42.36 (30 values) | 7.64 mV at fast_hot sample 4 | pass | schematics, extracted core |
| vth_rise_mismatch | ≤ 1.06 V | 0.9826 to 1.024 (30 values) | 0.0356 V at fast_hot sample 8 | pass | schematics, extracted core |
| mirror_ratio | ≥ 0.98 and ≤ 1.02  | 0.9979 to 0.9986 (3 values) | 0.0179  at fast_hot | pass | model against schematics, extracted core |

The multiplier core's own configuration, `signoff run signoff/lw_mult_core.toml` in the same
run, ended SIGNOFF PASS: zero DRC errors, an LVS match, the planted layout fault caught by LVS, and
C_eq of 294.5 to 363.5 pF over the three corners and three TMR levels against 278.8 to 377.2 pF.

The trim search picked codes 6 (typical), 11 (slow_cold) and 1 (fast_hot) without mismatch; the
untrimmed falling threshold at code 1000 and each corner's temperature is 0.934, 1.020 and 0.843 V
(trim bench, design notes "Threshold after trim"). The crossings, the forced trim codes and the
100-sample mismatch run are recorded in doc/verification.md.

## Model

model/ is a Python model of the three things that the specification asks for, each as its
equations with the parameters taken from block runs at the same corner:

- threshold against trim code (model/threshold.py): VREF from lw_iref, the comparator's trip offset
  from lw_comp, and the ratio VDIV / VDD of lw_div at each of the 16 codes in both GOOD states give
  vth = (VREF + V_os) / ratio, with the trim step and range and the untrimmed point;
- reset delay against K (model/delay.py): t_d = t_start + C_eq (V_trip - V0) / ICHG + t_lag + t_out,
  which is N (K C_m + C_TMR) R_t + t_lag once the string is written out, with ICHG, ITRIP, C_eq,
  C_TMR, C_m, V0, VTRIP, the Schmitt trip point, the start wait and the lag from block runs, and the
  delay for K from 5 to 25;
- comparator noise (model/noise.py): lw_comp's input-referred noise integrated from a .noise run,
  the threshold's rms spread at VDD, and the rate of false trips with the rail 15 mV above the
  falling threshold. It is an estimate from .noise, because ngspice's devices are silent in
  transient, and its figures are named noise_est_*.

The model bench (`model` in signoff/lode_warden.toml, `python3 -m model.bench`) runs those block
decks through the corner's header and netlist, so C_eq comes from the extracted core, then runs the
whole circuit's power-up itself and prints delay_err_pct for the row model_delay. The planted fault
tests/faults/iref_itrip_finger_missing.patch gives ITRIP's mirror one finger fewer than ICHG's:
the model follows it (its N falls to 0.80) and the project row mirror_ratio catches it, while every
delay row would still pass. `make trim_codes` compares the threshold model with the trim bench at
each of the 16 codes at typical. doc/datasheet.md collects the figures for a designer who places
the IP.

## Layout

![lw_mult_core](doc/lw_mult_core.png)

lw_mult_core is drawn by layout/lw_mult_core.py from the kit's PCells (`make layout`): each
conveyor's input pair ABBA with end dummies, the Z mirrors interdigitated with dummies, the
13-unit rhigh row with R_n in the middle and a dummy at each end, C_m as four cap_cmim units, and
substrate ties within 20 um of every N+ area outside a well. `signoff run signoff/lw_mult_core.toml`
checks it with the kit's DRC and LVS, extracts its capacitance, and judges C_eq from the ceq
bench. Every whole-circuit bench in signoff/lode_warden.toml simulates that extraction in place
of the core's schematic; lw_mult, C_TMR included, stays a schematic. `make rules` measures LU.b
and the wide-metal spacing rules of the specification on the GDS with our own script.

| area (`make layout_plot`, 2026-12-25) | um^2 |
|---|---|
| core bounding box, 204.7 x 215.8 um | 44,166 |
| C_m, four cap_cmim units | 16,002 |
| resistor row with its dummies, 54.0 x 212.7 um | 11,487 |
| C_TMR, five units in lw_mult's schematic | 26,645 |
| passives in all | 54,134 |
| a quarter of one plain cap_cmim of C_eq = 328 pF | 54,667 |

## CPU time

CPU time of each bench at the typical corner, as `signoff sim signoff/lode_warden.toml BENCH
--corner typical --samples 0` measured it (user and system time of the whole command, one ngspice
thread). The figures were measured on 2026-12-25 at commit edcc270, on the extracted core, one
bench after another while the crossings and the 100-sample mismatch run kept every core busy, so
they may read high (ramp_10us took 261 s at commit 07fd0a2, measured without other runs); model
was measured alone on 2026-12-25, with the threshold sweeps as they now stand. A
whole `signoff run` repeats the circuit benches at three corners, trim at 30 mismatch samples and
por at 10.

| bench | what it simulates | CPU s |
|---|---|---|
| por | whole circuit, 12.3 ms | 112 |
| ramp_10us | whole circuit, 12.2 ms with a power loss | 466 |
| ramp_10ms | whole circuit, 15 ms | 69 |
| brownout | whole circuit, 1.4 ms and 5.2 ms | 202 |
| iq | whole circuit | 76 |
| dip | whole circuit, 18 ms | 203 |
| trim | threshold path, 5 to 8 ramps; whole circuit, one or two triangles | 111 |
| iref_start | lw_iref, three runs | 3 |
| cc_loop | lw_mult's blocks, 12 AC sweeps | 16 |
| z2_sink | second conveyor, DC sweep | 3 |
| hold_loop | V0 hold buffer with its loads, one AC sweep | 3 |
| op | whole circuit, 6 ms (not a row) | 51 |
| model | blocks for the model's parameters, .noise, and the whole circuit's power-up (4 ms) | 77 |
| ceq | multiplier core with lw_mult's loads, three AC points (lw_mult_core.toml) | 7 |

## Commands

```
make test          # what CI runs: unit tests, the GDS and its rule measurement, signoff/pending,
                   # then signoff run on every configuration in signoff/
make layout        # build/gds/lw_mult_core.gds from layout/lw_mult_core.py
make rules         # our own measurement of LU.b and the wide-metal spacing rules on that GDS
make layout_plot   # doc/lw_mult_core.png and the passive area against its budget
make por           # the por bench at typical and doc/por_typical.png (installs matplotlib in build/venv)
make crossings     # the crossings and forced trim codes of verify/crossings.toml (outside CI)
make mismatch      # por and trim with 100 mismatch samples at typical (outside CI)
make trim_codes    # the trim bench at each of the 16 codes at typical, against the threshold model (outside CI)
make datasheet_plots  # the datasheet's plots from build/signoff/lode_warden and make trim_codes
```

`make BENCH` runs one bench at the typical corner (`make BENCH CORNER=slow_cold` at another).
The sign-off is `signoff`, a tool the project needs on PATH; its last line is the verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on signoff/pending, which
`make test` prints. The kit is found through PDK_ROOT; ngspice 45, KLayout with its Python module,
Magic and Netgen (for signoff's extraction, DRC and LVS) and Python 3 are needed as well.

## Layout of the repository

| folder | contents |
|---|---|
| spice/ | one hand-written subcircuit a block, and the top level lode_warden.sp |
| layout/ | the KLayout script that draws lw_mult_core, and our own rule measurement |
| benches/ | ngspice decks run by signoff |
| lwmeas/ | measurement code: waveform edges and thresholds, the trim search, the bench scripts |
| model/ | the Python model: threshold against code, delay against K, comparator noise, and its bench |
| signoff/ | the two configurations, the locked limits (byte-equal copies) and the pending list |
| verify/ | configurations run outside CI: crossings, the long mismatch run, the 16 trim codes |
| tests/ | unit tests, generated rule cases, planted faults |
| doc/ | the datasheet, design notes, the review table, the verification record, plots |
| tools/ | the plot scripts and the scripts that print the results and datasheet tables |

## Logic

The IP has no clocked or synthesised logic. The trim code is four static pins, and the sequencing
is two set-reset latches and a few gates inside lw_out, drawn as transistors and simulated with the
rest of the circuit in every whole-circuit bench. The specification's logic items (a self-checking
bench around a logic model, the Icarus reset test, the OpenROAD flow and its slack, a planted logic
fault) therefore do not apply.
