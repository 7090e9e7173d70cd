# Lode-Warden

Lode-Warden is a power-on reset and brown-out monitor for the 1.2 V core rail of a battery-powered
wearable patch, in IHP SG13G2 with sg13_lv devices. It holds RESET_N low while the rail is below its
threshold and for 1 to 4 ms after the rail rises above it, and it draws under 1 uA at 1.2 V and
27 C. The millisecond delay comes from a reference current charging a multiplied capacitor: two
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

Every figure below comes from the CI run of commit e26f351 (`.ci/run` on a clean clone with an
empty HOME, 2026-12-26), which runs `make test`: the unit tests, then `signoff run` of both
configurations. It judges signoff/lode_warden.toml at the three corners
typical (tt, 1.2 V, 27 C), slow_cold (ss, 1.08 V, 0 C, wcs passives) and fast_hot (ff, 1.32 V,
70 C, bcs passives), with ten mismatch samples where a row asks for them. Every whole-circuit
bench and the two multiplier benches simulate the extracted lw_mult_core with the other blocks'
schematics, and each corner runs at its own nominal trim code (benches/trim_code.inc). The table is printed by
`python3 tools/results_table.py signoff/lode_warden.toml build/signoff/lode_warden` from that run,
except its netlists column: signoff's values.csv calls every such figure schematic, because the
other blocks are, so the column was rewritten from the run's notes, which list lw_mult_core among
the extracted cells and every other block as simulated from its SPICE netlist.
The margin is the distance to the nearer limit, at the corner or sample where it is smallest.
The run ended SIGNOFF PASS on both configurations: every row below passes, and the planted faults
are caught (two circuit faults and the core's layout fault). It took 28.6 minutes (1718 s) of wall
time on 8 cores with the machine to itself, unit tests and both configurations included. The same
configurations had taken 12.6 minutes on commit 1c59b67 (2026-12-26). The trim bench's DC sweeps,
new since then, account for about 730 s of the 12,220 s that the bench runs of lode_warden took in
all, each run counted from its first file to its last. The rest of the difference was not traced.
The CI runs of fb2a950, e858ef6 and f020838, with earlier forms of those sweeps (design notes, "The
hysteresis at 0 C"), ended SIGNOFF PASS in 28.2, 26.2 and 29.0 minutes.
The datasheet, doc/datasheet.md, takes its figures from the same run.

The trim bench reads vth_fall, vth_rise and the rows hysteresis and hysteresis_mismatch on a
0.3 mV/us supply triangle at each corner's own temperature. The stack settles slowly against that
ramp, so both thresholds are read late and the hysteresis reads high. The rows
hysteresis_static_0c and hysteresis_static_70c take both thresholds from DC sweeps of the threshold
path at 0 C and 70 C instead, with each corner's transistors and passives, at the code found at
27 C. They give the hysteresis that a rail drifting slowly through the threshold sees. At
slow_cold the triangle reads 38.6 mV where the static figure at 0 C is 25.9 mV, and at fast_hot
37.0 mV against 33.6 mV at 70 C.

| row | limit | least to greatest | smallest margin, where | verdict | netlists |
|---|---|---|---|---|---|
| vth_fall | ≥ 0.915 and ≤ 1.005 V | 0.9546 to 0.9823 (30 values) | 0.0227 V at fast_hot sample 8 | pass | schematics, extracted core |
| hysteresis | ≥ 20 and ≤ 50 mV | 33.29 to 38.62 (3 values) | 11.4 mV at slow_cold | pass | schematics, extracted core |
| vth_rise | ≤ 1.06 V | 0.985 to 1.012 (3 values) | 0.0482 V at slow_cold | pass | schematics, extracted core |
| delay | ≥ 1 and ≤ 4 ms | 1.506 to 2.119 (3 values) | 0.506 ms at fast_hot | pass | schematics, extracted core |
| delay_after_dropout | ≥ 1 and ≤ 4 ms | 1.518 to 2.094 (3 values) | 0.518 ms at fast_hot | pass | schematics, extracted core |
| delay_mismatch | ≥ 1 and ≤ 4 ms | 1.772 to 1.944 (10 values) | 0.772 ms at typical sample 10 | pass | schematics, extracted core |
| function_typical | ≥ 3 and ≤ 3  | 3 to 3 (1 values) | 0  at typical | pass | schematics, extracted core |
| function | ≥ 3 and ≤ 3  | 3 to 3 (3 values) | 0  at typical | pass | schematics, extracted core |
| hold_ramp_10us | ≤ 0.1 of VDD | 5.894e-06 to 8.617e-06 (3 values) | 0.1 of VDD at fast_hot | pass | schematics, extracted core |
| hold_ramp_10ms | ≤ 0.1 of VDD | 3.409e-07 to 3.053e-06 (3 values) | 0.1 of VDD at fast_hot | pass | schematics, extracted core |
| assert_time | ≤ 50 us | 2.182 to 3.336 (3 values) | 46.7 us at fast_hot | pass | schematics, extracted core |
| supply_current | ≤ 1 uA | 0.5628 to 0.5628 (1 values) | 0.437 uA at typical | pass | schematics, extracted core |
| supply_current_hot | ≤ 1 uA | 0.9472 to 0.9472 (1 values) | 0.0528 uA at fast_hot | printed (stretch) | schematics, extracted core |
| iref_startup | ≥ 0.95 and ≤ 1.05 of settled value | 1 to 1 (3 values) | 0.05 of settled value at fast_hot | pass | lw_iref schematic |
| cc1_phase_margin | ≥ 45 deg | 53.2 to 76.87 (3 values) | 8.2 deg at fast_hot | pass | schematics, extracted core |
| cc2_phase_margin | ≥ 45 deg | 53.62 to 68 (3 values) | 8.62 deg at fast_hot | pass | schematics, extracted core |
| model_delay | ≤ 10 % | 0.7657 to 3.246 (3 values) | 6.75 % at fast_hot | pass | model against schematics, extracted core |
| restart_after_dip | ≥ 1 and ≤ 4 ms | 1.44 to 2.076 (3 values) | 0.44 ms at fast_hot | pass | schematics, extracted core |
| delay_after_power_loss | ≥ 1 and ≤ 4 ms | 1.527 to 2.102 (3 values) | 0.527 ms at fast_hot | pass | schematics, extracted core |
| function_power_loss | ≥ 3 and ≤ 3  | 3 to 3 (3 values) | 0  at typical | pass | schematics, extracted core |
| z2_sink_at_pedestal | ≥ 0.95 of the R_n current | 0.9788 to 1.051 (3 values) | 0.0288 of the R_n current at slow_cold | pass | schematics, extracted core |
| pedestal_first | ≤ 5 mV | 0.9217 to 1.717 (3 values) | 3.28 mV at typical | pass | schematics, extracted core |
| pedestal_second | ≤ 5 mV | 0.8425 to 2.001 (3 values) | 3 mV at fast_hot | pass | schematics, extracted core |
| pedestal_first_mismatch | ≤ 5 mV | 0.227 to 3.436 (10 values) | 1.56 mV at typical sample 3 | pass | schematics, extracted core |
| pedestal_second_mismatch | ≤ 5 mV | 0.1023 to 2.808 (10 values) | 2.19 mV at typical sample 3 | pass | schematics, extracted core |
| start_first | ≤ 50 us | 22.03 to 35.52 (3 values) | 14.5 us at slow_cold | pass | schematics, extracted core |
| start_second | ≤ 50 us | 21.42 to 35.33 (3 values) | 14.7 us at slow_cold | pass | schematics, extracted core |
| hold_phase_margin | ≥ 45 deg | 56.71 to 60.49 (3 values) | 11.7 deg at fast_hot | pass | schematics, extracted core |
| vref_step | ≤ 2 mV | 0.5653 to 1.322 (3 values) | 0.678 mV at fast_hot | pass | schematics, extracted core |
| hysteresis_mismatch | ≥ 20 and ≤ 50 mV | 32.28 to 41.3 (30 values) | 8.7 mV at slow_cold sample 7 | pass | schematics, extracted core |
| vth_rise_mismatch | ≤ 1.06 V | 0.9877 to 1.021 (30 values) | 0.0388 V at fast_hot sample 8 | pass | schematics, extracted core |
| hysteresis_static_0c | ≥ 20 and ≤ 50 mV | 25.18 to 25.95 (3 values) | 5.18 mV at fast_hot | pass | lw_iref, lw_div and lw_comp schematics |
| hysteresis_static_70c | ≥ 20 and ≤ 50 mV | 31.78 to 33.64 (3 values) | 11.8 mV at typical | pass | lw_iref, lw_div and lw_comp schematics |
| hysteresis_static_0c_mismatch | ≥ 20 and ≤ 50 mV | 24.2 to 27.61 (30 values) | 4.2 mV at fast_hot sample 10 | pass | lw_iref, lw_div and lw_comp schematics |
| hysteresis_static_70c_mismatch | ≥ 20 and ≤ 50 mV | 31.09 to 35.94 (30 values) | 11.1 mV at typical sample 10 | pass | lw_iref, lw_div and lw_comp schematics |
| trim_code_position | ≥ 0.5 and ≤ 14.5  | 1.768 to 12.77 (30 values) | 1.27  at fast_hot sample 7 | pass | lw_iref, lw_div and lw_comp schematics |
| trim_step_min | ≥ 0.5  | 0.7399 to 0.9149 (3 values) | 0.24  at fast_hot | pass | lw_iref and lw_div schematics |
| trim_step_max | ≤ 1.5  | 1.151 to 1.254 (3 values) | 0.246  at slow_cold | pass | lw_iref and lw_div schematics |
| mirror_ratio | ≥ 0.98 and ≤ 1.02  | 0.9979 to 0.9986 (3 values) | 0.0179  at fast_hot | pass | model against schematics, extracted core |

The iq bench behind supply_current and supply_current_hot averages the supply current from 0.3 ms
after GOOD rises to 0.1 ms before the release. The conveyors' start in the delay's first 0.3 ms
draws more, and at fast_hot the average over the whole delay, from the rising crossing to the
release, is above 1 uA (the datasheet's electrical characteristics give the figure and its run), so
the stretch goal is not met there, although the supply_current_hot row shows a margin.

The multiplier core's own configuration, `signoff run signoff/lw_mult_core.toml` in the same
run, ended SIGNOFF PASS: zero DRC errors, an LVS match, the planted layout fault caught by LVS, and
C_eq of 293.8 to 363.0 pF over the three corners and three TMR levels against 278.8 to 377.2 pF.

Without mismatch the trim search picked codes 8 (typical), 12 (slow_cold) and 3 (fast_hot), at code
positions 7.60, 12.32 and 2.67, so the middle of the process spread sits near the middle of the
range. The untrimmed falling threshold at code 1000 and each corner's temperature is 0.952, 1.035
and 0.870 V, and the step bench's mean step is 17.5, 15.4 and 19.4 mV (design notes, "The
six-element stack"). The crossings, the forced trim codes and the 100-sample mismatch runs at
typical and fast_hot are recorded in doc/verification.md. The crossings and the 100-sample runs
were made while HYS widened B3 by 2.0, and have not been repeated since it widens it by 2.5.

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

| area (`make layout_plot`, 2026-12-26, commit a77d73b) | um^2 |
|---|---|
| core bounding box, 204.7 x 223.2 um | 45,697 |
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
| trim | threshold path, 5 to 8 ramps and four DC sweeps; whole circuit, one or two triangles (measured alone on 5ac72f6, 2026-12-26) | 68 |
| iref_start | lw_iref, three runs | 3 |
| cc_loop | lw_mult's blocks, 12 AC sweeps | 16 |
| z2_sink | second conveyor, DC sweep | 3 |
| hold_loop | V0 hold buffer with its loads, one AC sweep | 3 |
| op | whole circuit, 6 ms (not a row) | 51 |
| steps | lw_iref and lw_div, 16 DC supply sweeps (measured on a77d73b, 2026-12-26, beside a 100-sample run) | 7 |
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
make mismatch_fast_hot  # por with 100 mismatch samples at fast_hot (outside CI)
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
