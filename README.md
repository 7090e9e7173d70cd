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

Every figure below comes from one whole run, `signoff run signoff/lode_warden.toml` on 2026-12-25
at commit 07fd0a2, on the schematic netlists (no block is drawn yet), at the three corners typical
(tt, 1.2 V, 27 C), slow_cold (ss, 1.08 V, 0 C) and fast_hot (ff, 1.32 V, 70 C), with ten mismatch
samples where a row asks for them. The table is printed by tools/results_table.py from that run's
report.json. That run was made before signoff/pending was written and ended SIGNOFF FAIL on one row,
model_delay, whose bench is not built yet; that row and the other parts not yet built are now listed
in signoff/pending.

| row | verdict | figure (worst, where, and the range over corners and samples) |
|---|---|---|
| vth_fall | pass | 1.00026 V (at least 0.915, at most 1.005) at fast_hot sample 10; 30 values from 0.95235 to 1.0003 |
| hysteresis | pass | 48.392 mV (at least 20, at most 50) at fast_hot; 3 values from 33.167 to 48.392 |
| vth_rise | pass | 1.02821 V (at most 1.06) at fast_hot; 3 values from 0.9939 to 1.0282 |
| delay | pass | 1.78903 ms (at least 1, at most 4) at typical; 3 values from 1.789 to 2.072 |
| delay_after_dropout | pass | 1.87329 ms (at least 1, at most 4) at typical; 3 values from 1.8733 to 2.0248 |
| delay_mismatch | pass | 1.59625 ms (at least 1, at most 4) at typical sample 4; 10 values from 1.5962 to 1.9097 |
| function_typical | pass | 3 (at least 3, at most 3) at typical |
| function | pass | 3 (at least 3, at most 3) at typical; 3 values from 3 to 3 |
| hold_ramp_10us | pass | 8.64645e-06 of VDD (at most 0.1) at fast_hot; 3 values from 5.9907e-06 to 8.6464e-06 |
| hold_ramp_10ms | pass | 3.05515e-06 of VDD (at most 0.1) at fast_hot; 3 values from 1.3008e-07 to 3.0551e-06 |
| assert_time | pass | 6.17979 us (at most 50) at typical; 3 values from 2.8151 to 6.1798 |
| supply_current | pass | 0.584078 uA (at most 1) at typical |
| iref_startup | pass | 1 of settled value (at least 0.95, at most 1.05) at typical; 3 values from 1 to 1 |
| cc1_phase_margin | pass | 72.3514 deg (at least 45) at typical; 3 values from 72.351 to 82.368 |
| cc2_phase_margin | pass | 73.0134 deg (at least 45) at typical; 3 values from 73.013 to 82.804 |
| model_delay | fail | there is no [[bench]] named model yet |
| restart_after_dip | pass | 1.70612 ms (at least 1, at most 4) at fast_hot; 3 values from 1.7061 to 2.0469 |
| delay_after_power_loss | pass | 1.81243 ms (at least 1, at most 4) at typical; 3 values from 1.8124 to 2.096 |
| function_power_loss | pass | 3 (at least 3, at most 3) at typical; 3 values from 3 to 3 |
| z2_sink_at_pedestal | pass | 0.9826518 of the R_n current (at least 0.95) at slow_cold; 3 values from 0.98265 to 1.0718 |
| supply_current_hot (stretch) | printed | met on the schematic: 0.99377 uA (at most 1) at fast_hot |

The trim search picked codes 6 (typical), 11 (slow_cold) and 1 (fast_hot) without mismatch. The
untrimmed falling threshold (code 1000, at each corner's temperature) is 0.930, 1.016 and 0.845 V
at typical, slow_cold and fast_hot; each sample's untrimmed figure is in its trim folder as
vth_fall_raw_v. The reset delay spreads from 1.79 to
2.07 ms over the corners.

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
--corner typical --samples 0` measured it on 2026-12-25 (user time of the whole command, one
ngspice thread, schematic netlists). A whole `signoff run` repeats the circuit benches at three
corners, trim at 30 mismatch samples and por at 10; it took 13.4 minutes on 8 cores (101
CPU-minutes).

| bench | what it simulates | CPU s |
|---|---|---|
| por | whole circuit, 12.3 ms | 94 |
| ramp_10us | whole circuit, 12.2 ms with a power loss | 261 |
| ramp_10ms | whole circuit, 15 ms | 53 |
| brownout | whole circuit, 1.4 ms and 5.2 ms | 135 |
| iq | whole circuit | 62 |
| dip | whole circuit, 18 ms | 130 |
| trim | threshold path, 5 to 8 ramps; whole circuit, one or two triangles | 112 |
| iref_start | lw_iref, three runs | 4 |
| cc_loop | lw_mult's blocks, 12 AC sweeps | 7 |
| z2_sink | second conveyor, DC sweep | 2 |
| op | whole circuit, 6 ms (not a row) | 47 |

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
| signoff/ | the two configurations, the locked limits (byte-equal copies) and the pending list |
| verify/ | configurations run outside CI: crossings and the long mismatch run |
| tests/ | unit tests, generated rule cases, planted faults |
| doc/ | design notes, the review table, the verification record, plots |
| tools/ | the plot scripts and the script that prints the results table |

## Logic

The IP has no clocked or synthesised logic. The trim code is four static pins, and the sequencing
is two set-reset latches and a few gates inside lw_out, drawn as transistors and simulated with the
rest of the circuit in every whole-circuit bench. The specification's logic items (a self-checking
bench around a logic model, the Icarus reset test, the OpenROAD flow and its slack, a planted logic
fault) therefore do not apply.
