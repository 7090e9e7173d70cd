# Lode-Warden datasheet

Lode-Warden is a power-on reset and brown-out monitor for a 1.2 V core rail in IHP SG13G2, built
from sg13_lv devices, rppd, rhigh and cap_cmim only. It runs from the rail that it watches and draws
0.56 uA at 1.2 V and 27 C while the delay runs, averaged after the delay's first 0.3 ms, and
0.28 uA while it monitors. RESET_N stays low while the rail is below its threshold, and for 1.5 to
2.2 ms after the rail rises above it. A fall of the rail below the falling threshold pulls RESET_N
low within microseconds. The threshold is trimmed at 27 C through four static pins.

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

Every figure below comes from the CI run of commit e26f351 (2026-12-26), one `signoff run` of
each configuration: signoff/lode_warden.toml for the whole circuit, its blocks and the model, and
signoff/lw_mult_core.toml for C_eq. The corners are typical (tt, 1.2 V, 27 C, typical passives),
slow_cold (ss, 1.08 V, 0 C, wcs passives) and fast_hot (ff, 1.32 V, 70 C, bcs passives). Rows marked
with mismatch samples use ten fixed-seed samples a corner. typ is the typical corner, or the median
of its samples where a figure runs with samples only. "schematics, extracted core" means the whole
circuit simulated from the blocks' SPICE netlists with lw_mult_core's extracted layout in place of
its schematic; "model" means a figure of the Python model. Each corner runs at its own nominal
trim code (8, 12 and 3 at typical, slow_cold and fast_hot). The table is printed by `python3
tools/datasheet_table.py build/signoff/lode_warden build/signoff/lw_mult_core` from those runs.

| parameter | condition | min | typ | max | unit | from |
|---|---|---|---|---|---|---|
| Falling threshold after trim | 3 corners, 10 mismatch samples each, 0.3 mV/us triangle | 0.9546 | 0.9595 | 0.9823 | V | schematics, extracted core |
| Rising threshold after trim | 3 corners, 10 mismatch samples each, 0.3 mV/us triangle | 0.9877 | 0.9929 | 1.021 | V | schematics, extracted core |
| Hysteresis after trim | 3 corners, 10 mismatch samples each, 0.3 mV/us triangle | 32.28 | 33.5 | 41.3 | mV | schematics, extracted core |
| Hysteresis after trim, static | 0 C, tt, ss and ff, 10 mismatch samples each, DC | 24.2 | 25.95 | 27.61 | mV | lw_iref, lw_div and lw_comp schematics |
| Hysteresis after trim, static | 70 C, tt, ss and ff, 10 mismatch samples each, DC | 31.09 | 32.75 | 35.94 | mV | lw_iref, lw_div and lw_comp schematics |
| Falling threshold untrimmed (code 1000) | 3 corners, 10 mismatch samples each | 0.8519 | 0.9476 | 1.042 | V | schematics, extracted core |
| Trim step, mean over the 16 codes | 3 corners | 15.42 | 17.46 | 19.43 | mV | model, from block runs (schematics) |
| Trim step, largest | 3 corners | 19.32 | 20.09 | 22.76 | mV | model, from block runs (schematics) |
| Trim range, code 0000 against 1000 | 3 corners | 11.72 | 14.7 | 17.78 | % | model, from block runs (schematics) |
| Trim range, code 1111 against 1000 | 3 corners | -15.54 | -12.54 | -10.12 | % | model, from block runs (schematics) |
| Reset delay after the rising crossing | 3 corners | 1.506 | 1.839 | 2.119 | ms | schematics, extracted core |
| Reset delay after a 200 us dropout to 0.8 V | 3 corners | 1.518 | 1.852 | 2.094 | ms | schematics, extracted core |
| Reset delay with mismatch | typical, 10 samples | 1.772 | 1.858 | 1.944 | ms | schematics, extracted core |
| Reset delay, model | 3 corners | 1.555 | 1.867 | 2.103 | ms | model, from block runs (schematics, extracted core) |
| Model against transistors, delay | 3 corners | 0.7657 | 1.562 | 3.246 | % | model, from block runs (schematics, extracted core) |
| Start of the delay after GOOD rises | 3 corners | 22.03 | 28.68 | 35.52 | us | schematics, extracted core |
| RESET_N assertion after a 50 mV step below the falling threshold | 3 corners | 2.182 | 3.207 | 3.336 | us | schematics, extracted core |
| RESET_N during a 10 us ramp, highest, from 0.6 V to the threshold | 3 corners | 5.894e-06 | 5.894e-06 | 8.617e-06 | of VDD | schematics, extracted core |
| RESET_N during a 10 ms ramp, highest, from 0.6 V to the threshold | 3 corners | 3.409e-07 | 4.744e-07 | 3.053e-06 | of VDD | schematics, extracted core |
| Supply current while the delay runs | typical, from 0.3 ms after GOOD rises to 0.1 ms before the release | | 562.8 | | nA | schematics, extracted core |
| Supply current while monitoring | typical | | 282.9 | | nA | schematics, extracted core |
| Supply current while the delay runs | fast_hot (stretch row), from 0.3 ms after GOOD rises to 0.1 ms before the release | | 947.2 | | nA | schematics, extracted core |
| Supply current while monitoring | fast_hot (stretch row) | | 559.6 | | nA | schematics, extracted core |
| ICHG | 3 corners | 42.16 | 51.06 | 66.09 | nA | model, from block runs (schematics) |
| V0 | 3 corners | 0.1874 | 0.2072 | 0.2431 | V | model, from block runs (schematics) |
| VTRIP | 3 corners | 0.4685 | 0.5179 | 0.6078 | V | model, from block runs (schematics) |
| C_eq at TMR (C_TMR + K C_m) | 3 corners, 3 TMR levels | 293.8 | 328.3 | 363 | pF | extracted core |
| Conveyor loop phase margin, lowest | 3 corners, 3 TMR levels | 53.2 | 64.97 | 76.87 | deg | schematics, extracted core |
| V0 hold loop phase margin | 3 corners | 56.71 | 58.28 | 60.49 | deg | schematics, extracted core |
| Threshold noise at VDD, rms | 3 corners | 0.6389 | 0.8296 | 0.8296 | mV | model, .noise estimate (schematics) |
| False trips 15 mV above the falling threshold, log10 per second | 3 corners | -115.3 | -66.66 | -66.66 |  | model, .noise estimate (schematics) |

The conveyors' start in the delay's first 0.3 ms draws more than the two rows of supply current
while the delay runs, and at fast_hot the average over the whole delay is above 1 uA (1.06 uA from
GOOD's rise to the release, averaged from the iq bench's waveform at fast_hot on commit 9fefb56,
schematics with the extracted core), so the stretch goal is not met there.

The thresholds are taken after the trim code has been found at 27 C for each corner and sample and
then held. The first three rows are read on a 0.3 mV/us supply triangle at the corner's own
temperature, against which the divider stack settles slowly, so the falling threshold reads low,
the rising one high and the hysteresis wide. The static rows come from DC sweeps of lw_iref,
lw_div and lw_comp at 0 C and 70 C with tt, ss and ff transistors and their corners' passives, at
the code found at 27 C, with each threshold taken where VDIV comes down to VREF. They leave out the
comparator's offset, which is the same at both thresholds, and they give the hysteresis that a
slowly drifting rail sees. RESET_N's level during the ramps is its highest value as a
fraction of VDD while VDD climbs from 0.6 V to the rising threshold, so RESET_N stays within about
10 uV of VSS. The specification's limits that these rows meet, and the margins, are in the README's
results table. Longer mismatch runs and the crossings of process, supply, temperature and passives
are recorded in doc/verification.md. With 100 samples at fast_hot (commit a77d73b, whose circuit
differs from this design only by a 13.5 fF capacitor on VDIV and a HYS ratio of 2.0, neither of
which times the delay) the delay lies
within 1.366 to 1.719 ms with a sigma of 5.2%, 6.4 sigma above 1 ms, and the pedestal stays under
4.6 mV. The 100-sample run at typical was made on an earlier design (commit edcc270, with the
four-element divider and smaller output mirrors in the conveyors) and has not been repeated.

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
| V0 / trip point, V | 0.2072 / 0.5189 | 0.1874 / 0.4696 | 0.2431 / 0.6032 |
| C_eq / C_TMR / C_m, pF | 328.3 / 40.06 / 23.69 | 362.6 / 44.05 / 26.13 | 295.8 / 36.10 / 21.32 |
| K from C_eq | 12.17 | 12.19 | 12.18 |
| start wait, model / transistors, us | 28.9 / 28.7 | 35.5 / 35.5 | 22.0 / 22.0 |
| ramp, ms | 2.004 | 2.427 | 1.611 |
| lag, us | -166 | -360 | -78 |
| delay, model / transistors, ms | 1.867 / 1.839 | 2.103 / 2.119 | 1.555 / 1.506 |
| error, % (row model_delay, at most 10) | 1.56 | 0.77 | 3.25 |

The start wait of the model comes from lw_out alone with GOOD stepped at full VDD and agrees with
the power-up within 0.3 us. At fast_hot the whole circuit starts TMR about 9 mV above the settled V0
that the model reads, because V0 is still settling from the supply's step when DIS clears, and its
trip point lies about 1.5 mV lower, because the hold buffer's off switch leaks about 0.4 nA out of
the V0 tap. Both shorten the whole circuit's delay and take most of the 3.25% (design notes, "The
whole circuit against the block runs at fast_hot").

The left plot shows the delays of the whole circuit at each corner, the ten mismatch samples at
typical and the model. The right plot is the model's delay against K, with the lag scaled by K C_m /
C_eq. The design's K = 12 sits near the middle of the window. Below K = 5 at typical, 4 at slow_cold
and 8 at fast_hot the drop across R_n and R_k falls under the 100 mV that keeps the conveyors'
offsets under 5% of ICHG in the design's budget. Between K = 20 and 25 the delay at slow_cold leaves
the window. The whole circuit was also run with R_k of 8 and 16 units on the schematic core, outside
CI. The model re-run at each K agrees with it within 3.3%, and the curve read from K = 12 within
3.5%, except at K = 8 and slow_cold, where it reads 9.5% long because the ring lags more at low K
there (doc/verification.md, "Delay model against K"). The ring's loop margins were not simulated at
other values of K.

![delay over the corners](delay_corners.png)

## Trim

The falling threshold is set at 27 C through TRIM3..TRIM0. A higher code gives a lower threshold.
The production step, as the trim bench does it: hold the die at 27 C, apply a code, let VDD fall
slowly from 1.3 V (0.3 mV/us in our bench) and note VDD where RESET_N falls, then pick the code
whose falling threshold lies nearest 0.96 V, measuring both neighbours of the guess. Starting at
1000 and stepping by the measured slope, the bench needs five to eight such ramps. Tie the pins to
VDD or VSS with the chosen code, and keep it across temperature.

The threshold path is a stack of six diode-connected pMOS in weak inversion, three on each side of
VDIV, and each trim bit widens one element, so every code moves the threshold by about the same
step. The step bench (steps, DC sweeps of lw_iref and lw_div at each corner's own temperature, same
run) gives a mean step of 17.5, 15.4 and 19.4 mV at typical, slow_cold and fast_hot, 1.6 to 2.0% of
0.96 V, and every step lies within 0.74 to 1.25 times its corner's mean, so the code is monotonic at
every corner. The range from code 1000 is +11.7 to +17.8% (code 0000) and -10.1 to -15.5% (code
1111), from the model at the three corners. Untrimmed, the falling threshold at code 1000 spreads
from 0.852 to 1.042 V over the three corners with mismatch. The search puts every sample at codes
2 to 13, at least 1.27 codes inside the range (code position 1.77 to 12.77, the code at which the
threshold would lie at 0.96 V), and brings every sample to 0.955 to 0.982 V.

At typical the model and the transistors agree code by code within 11.5 mV on the falling
threshold and 4.0 mV on the rising one (`make trim_codes`, 2026-12-26, on commit f553afa: the trim
bench at each forced code on the whole circuit with the extracted core, and the threshold model
from schematic blocks). The model's falling threshold sits 5.9 to 6.9 mV above the transistors' at
codes 0000 to 0111 and 9.6 to 11.4 mV above at codes 1000 to 1111, and its rising threshold 0.5 to
1.1 mV and 3.0 to 4.0 mV above on the same split. The transistors read the thresholds on a
0.3 mV/us supply ramp while the model solves for them at DC. Whether the stack's lag against that
ramp accounts for the difference, and why it grows once TRIM3 is set, has not been found.

| code | falling, model / transistors, V | rising, model / transistors, V |
|---|---|---|
| 0000 | 1.1030 / 1.0968 | 1.1307 / 1.1301 |
| 0001 | 1.0861 / 1.0792 | 1.1135 / 1.1126 |
| 0010 | 1.0682 / 1.0621 | 1.0959 / 1.0953 |
| 0011 | 1.0512 / 1.0444 | 1.0787 / 1.0777 |
| 0100 | 1.0337 / 1.0277 | 1.0613 / 1.0607 |
| 0101 | 1.0166 / 1.0099 | 1.0441 / 1.0430 |
| 0110 | 0.9988 / 0.9929 | 1.0265 / 1.0258 |
| 0111 | 0.9817 / 0.9751 | 1.0092 / 1.0081 |
| 1000 | 0.9616 / 0.9517 | 0.9880 / 0.9850 |
| 1001 | 0.9456 / 0.9342 | 0.9715 / 0.9677 |
| 1010 | 0.9267 / 0.9169 | 0.9531 / 0.9500 |
| 1011 | 0.9106 / 0.8993 | 0.9365 / 0.9327 |
| 1100 | 0.8921 / 0.8825 | 0.9185 / 0.9154 |
| 1101 | 0.8761 / 0.8650 | 0.9019 / 0.8980 |
| 1110 | 0.8571 / 0.8476 | 0.8835 / 0.8803 |
| 1111 | 0.8411 / 0.8299 | 0.8669 / 0.8629 |

![thresholds against trim code](threshold_code.png)

## Noise

This is an estimate from .noise, because ngspice's devices are silent in transient. lw_comp is held
at its own trip point with VREF and its bias from lw_iref, its input-referred noise is integrated
from 1 Hz to 100 MHz, and the result is referred to VDD through the divider's slope at the corner's
nominal trim code. A
first run checks that rppd gives its thermal noise (4kTR within 0.05%).

| estimate (model bench, same run) | typical | slow_cold | fast_hot |
|---|---|---|---|
| input-referred noise, comparator and VREF, uV rms | 419 | 334 | 321 |
| of which the comparator alone, uV rms | 66 | 66 | 70 |
| threshold noise at VDD, mV rms | 0.83 | 0.67 | 0.64 |
| rms frequency of the noise, kHz | 21.3 | 20.5 | 27.2 |
| false trips with VDD 15 mV above the falling threshold, log10 per second | -66.7 | -104.4 | -115.3 |

VREF's own noise is over 95% of the total. The threshold moves by under 1 mV rms, far inside the
static hysteresis of 24.2 to 35.9 mV (0 C and 70 C, with mismatch), and Rice's formula gives no
false trip in any product's life with the rail 15 mV above the threshold. lw_div's own noise and
mismatch samples were not included.

## Layout

lw_mult_core is drawn by layout/lw_mult_core.py from the kit's PCells: each conveyor's input pair
common-centroid (ABBA) with end dummies, the Z mirrors interdigitated with dummies, the thirteen
rhigh units in one row with R_n in the middle, each conveyor's output mirrors in a row of their
own, and C_m as four cap_cmim units. It is 204.7 by 223.2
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
- Mismatch at slow_cold for the delay: the delay's mismatch samples run at typical in CI, and 100
  samples at fast_hot were run outside CI (doc/verification.md). The thresholds' samples run at all
  three corners.
