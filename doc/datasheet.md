# Lode-Warden datasheet

Lode-Warden is a power-on reset and brown-out monitor for a 1.2 V core rail in IHP SG13G2, built
from sg13_lv devices, rppd, rhigh and cap_cmim only. It runs from the rail that it watches and draws
0.57 uA at 1.2 V and 27 C while the delay runs and 0.29 uA while it monitors. RESET_N stays low
while the rail is below its threshold, and for 1.5 to 2.3 ms after the rail rises above it. A fall
of the rail below the falling threshold pulls RESET_N low within microseconds. The threshold is
trimmed at 27 C through four static pins.

The delay comes from a reference current charging a capacitor that is mostly synthesised. Two
second-generation current conveyors form a metamutator terminated in one cap_cmim (C_m, 24 pF) and
two rhigh resistors (R_k of twelve units over R_n of one), so the timing node TMR sees C_eq = C_TMR
+ K C_m with K = R_k / R_n = 12, about 328 pF at typical, from 64 pF of MIM capacitance. The
charging current, the start level V0 and the trip level VTRIP all come from the same reference
through one rppd string, so the delay is C_eq R_t and depends on neither the current nor VDD.

## Block diagram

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

| block | topology |
|---|---|
| lw_iref | self-biased beta multiplier in weak inversion with an rppd resistor and a start-up injector; VREF is a pMOS V_SG plus a PTAT drop on a second rppd |
| lw_div | stack of diode-connected pMOS in their own wells; TRIM[3:0] switch binary-weighted elements, HYS one more |
| lw_comp | two-stage comparator with a bias detector that holds GOOD low while its bias is missing |
| lw_mult_core | metamutator of two CCIIs (pMOS-pair transconductors), C_m as four cap_cmim units, R_k and R_n as thirteen rhigh units; drawn |
| lw_mult | ICHG switch, V0 hold buffer, park switches, bias gating, C_TMR (40 pF) |
| lw_out | rppd trip string, starved Schmitt comparators, DIS and DONE latches, push-pull RESET_N driver |

## Pins

| pin | direction | function |
|---|---|---|
| VDD | supply | the monitored rail and the IP's supply, 0 to 1.32 V; operating 1.08 to 1.32 V |
| VSS | ground | |
| TRIM3..TRIM0 | input | static trim code, each tied to VDD or VSS; 1000 is the middle of the range |
| RESET_N | output | active-low reset, push-pull from VDD; characterised with 1 pF and one sg13g2_inv_1 |

The IP holds 2 pF of decoupling between VDD and VSS. TRIM pins must not toggle while the IP runs.

## Operation

While VDD is below the rising threshold, GOOD is low, the DIS latch is set, and RESET_N is low. The
V0 hold buffer holds TMR and the top of C_m at V0 (about 0.2 V). Once VDD crosses the rising
threshold, GOOD rises, and after TMR has sat between V0 - 25 mV and V1 for 20 to 36 us the DIS latch
clears. ICHG (about 50 nA) then charges TMR. When TMR passes VTRIP (about 0.52 V at typical) the
DONE latch sets and RESET_N rises. ICHG and the conveyors' bias are then switched off through a slow
edge, so the reference sees no step, and TMR waits at V0 for the next reset.

When VDD falls below the falling threshold, GOOD falls and takes RESET_N low through a gate, with no
wait on anything else. DIS sets, DONE clears, and the hold buffer takes TMR back to V0. A dropout of
any length therefore starts the next delay from V0. The figure below shows the por bench at the
typical corner: power-up, the delay, a 200 us dropout to 0.8 V and the second delay.

![timing diagram](timing.png)

The whole run, with both ramps of TMR from V0 to the trip point:

![power-up waveform](por_typical.png)

## Electrical characteristics

Every figure below comes from one `signoff run` of each configuration on commit bfc5df0
(2026-12-25): signoff/lode_warden.toml for the whole circuit, its blocks and the model, and
signoff/lw_mult_core.toml for C_eq. The corners are typical (tt, 1.2 V, 27 C, typical passives),
slow_cold (ss, 1.08 V, 0 C, wcs passives) and fast_hot (ff, 1.32 V, 70 C, bcs passives). Rows marked
with mismatch samples use ten fixed-seed samples a corner. typ is the typical corner, or the median
of its samples where a figure runs with samples only. "schematics, extracted core" means the whole
circuit simulated from the blocks' SPICE netlists with lw_mult_core's extracted layout in place of
its schematic; "model" means a figure of the Python model. The table is printed by `python3
tools/datasheet_table.py build/signoff/lode_warden build/signoff/lw_mult_core` from those runs.

| parameter | condition | min | typ | max | unit | from |
|---|---|---|---|---|---|---|
| Falling threshold after trim | 3 corners, 10 mismatch samples each | 0.9526 | 0.9603 | 0.9822 | V | schematics, extracted core |
| Rising threshold after trim | 3 corners, 10 mismatch samples each | 0.9826 | 0.9913 | 1.024 | V | schematics, extracted core |
| Hysteresis after trim | 3 corners, 10 mismatch samples each | 29.71 | 30.95 | 42.36 | mV | schematics, extracted core |
| Falling threshold untrimmed (code 1000) | 3 corners, 10 mismatch samples each | 0.8229 | 0.9327 | 1.037 | V | schematics, extracted core |
| Trim step, mean over the 16 codes | 3 corners | 14.44 | 15.68 | 17.53 | mV | model, from block runs (schematics) |
| Trim step, largest | 3 corners | 19.29 | 20.61 | 30.05 | mV | model, from block runs (schematics) |
| Trim range, code 0000 against 1000 | 3 corners | 11.59 | 13.68 | 16.98 | % | model, from block runs (schematics) |
| Trim range, code 1111 against 1000 | 3 corners | -14.04 | -11.35 | -9.476 | % | model, from block runs (schematics) |
| Reset delay after the rising crossing | 3 corners | 1.551 | 1.901 | 2.245 | ms | schematics, extracted core |
| Reset delay after a 200 us dropout to 0.8 V | 3 corners | 1.552 | 1.906 | 2.21 | ms | schematics, extracted core |
| Reset delay with mismatch | typical, 10 samples | 1.725 | 1.883 | 2.083 | ms | schematics, extracted core |
| Reset delay, model | 3 corners | 1.608 | 1.931 | 2.224 | ms | model, from block runs (schematics, extracted core) |
| Model against transistors, delay | 3 corners | 0.9166 | 1.608 | 3.677 | % | model, from block runs (schematics, extracted core) |
| Start of the delay after GOOD rises | 3 corners | 19.37 | 28.72 | 35.52 | us | schematics, extracted core |
| RESET_N assertion after a 50 mV step below the falling threshold | 3 corners | 2.478 | 7.917 | 8.357 | us | schematics, extracted core |
| RESET_N during a 10 us ramp, highest, from 0.6 V to the threshold | 3 corners | 5.932e-06 | 5.932e-06 | 8.562e-06 | of VDD | schematics, extracted core |
| RESET_N during a 10 ms ramp, highest, from 0.6 V to the threshold | 3 corners | 3.747e-07 | 4.513e-07 | 3.056e-06 | of VDD | schematics, extracted core |
| Supply current while the delay runs | typical | | 573.2 | | nA | schematics, extracted core |
| Supply current while monitoring | typical | | 287.8 | | nA | schematics, extracted core |
| Supply current while the delay runs | fast_hot (stretch row) | | 963.6 | | nA | schematics, extracted core |
| Supply current while monitoring | fast_hot (stretch row) | | 566.9 | | nA | schematics, extracted core |
| ICHG | 3 corners | 42.16 | 51.06 | 66.09 | nA | model, from block runs (schematics) |
| V0 | 3 corners | 0.1874 | 0.2072 | 0.2431 | V | model, from block runs (schematics) |
| VTRIP | 3 corners | 0.4685 | 0.5179 | 0.6078 | V | model, from block runs (schematics) |
| C_eq at TMR (C_TMR + K C_m) | 3 corners, 3 TMR levels | 294.5 | 328.5 | 363.5 | pF | extracted core |
| Conveyor loop phase margin, lowest | 3 corners, 3 TMR levels | 52.43 | 63.98 | 73.21 | deg | schematics, extracted core |
| V0 hold loop phase margin | 3 corners | 56.94 | 58.41 | 60.58 | deg | schematics, extracted core |
| Threshold noise at VDD, rms | 3 corners | 0.547 | 0.8073 | 0.8073 | mV | model, .noise estimate (schematics) |
| False trips 15 mV above the falling threshold, log10 per second | 3 corners | -158.8 | -70.65 | -70.65 |  | model, .noise estimate (schematics) |

The thresholds are taken after the trim code has been found at 27 C for each corner and sample and
then held at the corner's temperature. RESET_N's level during the ramps is its highest value as a
fraction of VDD while VDD climbs from 0.6 V to the rising threshold, so RESET_N stays within about
10 uV of VSS. The specification's limits that these rows meet, and the margins, are in the README's
results table. A longer mismatch run (100 samples of por and trim at typical) and the crossings of
process, supply, temperature and passives are recorded in doc/verification.md: there the pedestal
stays under 3.7 mV, the delay within 1.64 to 2.28 ms, and the untrimmed falling threshold spreads
from 0.908 to 0.954 V at typical.

## Reset delay

The delay runs from the moment VDD crosses the rising threshold to RESET_N's release. It is the
start wait, the ramp of TMR from V0 to the trip point and the output's own delay:

    t_d = t_start + C_eq (V_trip - V0) / ICHG + t_lag + t_out

With V0 and VTRIP taken from ITRIP on the rppd string, the ramp is N (K C_m + C_TMR) R_t, where N =
ITRIP / ICHG is 1 by design and R_t is the string between V0 and VTRIP. t_lag is negative: the first
conveyor drives C_m through a pole of its own, so the top of C_m trails TMR and the ramp ends early
by about tau K C_m / C_eq. The model takes every term from block runs at the corner and is compared
with the whole circuit's power-up at the same corner (model bench, same run as the table):

| figure | typical | slow_cold | fast_hot |
|---|---|---|---|
| ICHG, nA | 51.06 | 42.16 | 66.09 |
| N = ITRIP / ICHG | 0.9984 | 0.9986 | 0.9979 |
| V0 / trip point, V | 0.2072 / 0.5192 | 0.1874 / 0.4698 | 0.2432 / 0.6043 |
| C_eq / C_TMR / C_m, pF | 328.5 / 40.06 / 23.98 | 363.2 / 44.05 / 26.40 | 296.0 / 36.10 / 21.58 |
| K from C_eq | 12.03 | 12.09 | 12.04 |
| start wait, model, us | 36.1 | 41.7 | 29.2 |
| ramp, ms | 2.007 | 2.433 | 1.617 |
| lag, us | -112 | -250 | -38 |
| delay, model / transistors, ms | 1.931 / 1.901 | 2.224 / 2.245 | 1.608 / 1.551 |
| error, % (row model_delay, at most 10) | 1.61 | 0.92 | 3.68 |

The start wait of the model comes from lw_out alone with GOOD stepped at full VDD, and reads 6 to 10
us longer than in the power-up, where GOOD rises with VDD still near 1.0 V. At fast_hot the whole
circuit holds V0 about 6 mV higher and trips about 3 mV lower than the blocks on their own, which
takes most of the 3.7%; the cause has not been traced.

The left plot shows the delays of the whole circuit at each corner, the ten mismatch samples at
typical and the model. The right plot is the model's delay against K, with the lag scaled by K C_m /
C_eq. The design's K = 12 sits near the middle of the window. Below K = 5 at typical, 4 at slow_cold
and 8 at fast_hot the drop across R_n and R_k falls under the 100 mV that keeps the conveyors'
offsets under 5% of ICHG in the design's budget. Between K = 20 and 25 the delay at slow_cold leaves
the window. The ring's stability at other values of K was not simulated, so the curve is the model
alone.

![delay over the corners](delay_corners.png)

## Trim

The falling threshold is set at 27 C through TRIM3..TRIM0. A higher code gives a lower threshold.
The production step, as the trim bench does it: hold the die at 27 C, apply a code, let VDD fall
slowly from 1.3 V (0.3 mV/us in our bench) and note VDD where RESET_N falls, then pick the code
whose falling threshold lies nearest 0.96 V, measuring both neighbours of the guess. Starting at
1000 and stepping by the measured slope, the bench needs five to eight such ramps. Tie the pins to
VDD or VSS with the chosen code, and keep it across temperature.

The step is 14.4 to 17.5 mV on average over the codes (1.5 to 1.8% of 0.96 V), from the model at the
three corners. It is not uniform. At fast_hot the step from 1011 to 1100 is 30 mV, while 0111 and
1000 lie only 1.2 mV apart, so the widths of the binary-weighted elements do not scale alike at ff
and 70 C; at typical the steps lie between 12.5 and 20.6 mV. The range from code 1000 is +11.6 to
+17.0% (code 0000) and -9.5 to -14.0% (code 1111). Untrimmed, the falling threshold at code 1000
spreads from 0.823 to 1.037 V over the three corners with mismatch, and the trim brings every sample
to 0.953 to 0.982 V.

At typical the model and the transistors agree code by code within 8 mV on the falling threshold and
1.1 mV on the rising one (`make trim_codes`, 2026-12-25, on commit 3a1272b, whose circuits are those
of bfc5df0: the trim bench at each forced code on the whole circuit with the extracted core, and the
threshold model from schematic blocks). The model's falling threshold sits 3.4 to 7.9 mV above the
transistors', and its hysteresis is correspondingly 4 to 7 mV smaller. The transistors read the
thresholds on a 0.3 mV/us supply ramp while the model solves for them at DC. We take the difference
to be the diode stack settling slowly against the ramp, but that has not been shown.

| code | falling, model / transistors, V | rising, model / transistors, V |
|---|---|---|
| 0000 | 1.0681 / 1.0645 | 1.0947 / 1.0955 |
| 0001 | 1.0519 / 1.0483 | 1.0781 / 1.0789 |
| 0010 | 1.0356 / 1.0310 | 1.0620 / 1.0624 |
| 0011 | 1.0195 / 1.0150 | 1.0457 / 1.0462 |
| 0100 | 1.0040 / 1.0006 | 1.0301 / 1.0309 |
| 0101 | 0.9877 / 0.9844 | 1.0135 / 1.0143 |
| 0110 | 0.9717 / 0.9673 | 0.9978 / 0.9982 |
| 0111 | 0.9557 / 0.9513 | 0.9816 / 0.9820 |
| 1000 | 0.9396 / 0.9338 | 0.9624 / 0.9623 |
| 1001 | 0.9244 / 0.9187 | 0.9472 / 0.9471 |
| 1010 | 0.9119 / 0.9040 | 0.9343 / 0.9334 |
| 1011 | 0.8966 / 0.8888 | 0.9191 / 0.9181 |
| 1100 | 0.8760 / 0.8704 | 0.8988 / 0.8986 |
| 1101 | 0.8608 / 0.8552 | 0.8835 / 0.8833 |
| 1110 | 0.8482 / 0.8405 | 0.8706 / 0.8696 |
| 1111 | 0.8330 / 0.8253 | 0.8554 / 0.8543 |

![thresholds against trim code](threshold_code.png)

## Noise

This is an estimate from .noise, because ngspice's devices are silent in transient. lw_comp is held
at its own trip point with VREF and its bias from lw_iref, its input-referred noise is integrated
from 1 Hz to 100 MHz, and the result is referred to VDD through the divider's slope at code 1000. A
first run checks that rppd gives its thermal noise (4kTR within 0.05%).

| estimate (model bench, same run) | typical | slow_cold | fast_hot |
|---|---|---|---|
| input-referred noise, comparator and VREF, uV rms | 419 | 334 | 321 |
| of which the comparator alone, uV rms | 66 | 66 | 70 |
| threshold noise at VDD, mV rms | 0.81 | 0.67 | 0.55 |
| rms frequency of the noise, kHz | 21.3 | 20.5 | 27.2 |
| false trips with VDD 15 mV above the falling threshold, log10 per second | -70.6 | -105.6 | -158.8 |

VREF's own noise is over 95% of the total. The threshold moves by under 1 mV rms, far inside the 30
mV hysteresis, and Rice's formula gives no false trip in any product's life with the rail 15 mV
above the threshold. lw_div's own noise and mismatch samples were not included.

## Layout

lw_mult_core is drawn by layout/lw_mult_core.py from the kit's PCells: each conveyor's input pair
common-centroid (ABBA) with end dummies, the Z mirrors interdigitated with dummies, the thirteen
rhigh units in one row with R_n in the middle, and C_m as four cap_cmim units. It is 204.7 by 215.8
um. Its DRC is clean and its LVS matches (signoff/lw_mult_core.toml), and every whole-circuit figure
above uses its extracted capacitance. lw_mult, with C_TMR, and the other blocks are not drawn. The
passives (C_m, C_TMR, R_k and R_n) take 54,134 um^2, under a quarter of a plain cap_cmim of the same
C_eq (54,667 um^2).

![lw_mult_core](lw_mult_core.png)

## What was not run

- Layout of every block but lw_mult_core: the other blocks are simulated from their schematics with
  junction areas and estimated wire loads.
- Noise in transient: ngspice's devices are silent there, so the noise figures are .noise estimates
  only, without mismatch.
- The specification's logic items (a bench around a logic model, an Icarus reset test, the OpenROAD
  flow and its slack, a logic fault) have no subject here, because the IP has no synthesised logic.
  Its sequencing is two latches and a few gates drawn as transistors and simulated with the rest.
- Mismatch at slow_cold and fast_hot for the delay: the delay's mismatch samples run at typical
  only, and the thresholds' at all three corners.
