# Design notes

Each entry is a failure met while building the circuit, with its cause and the fix, followed by the
places where the design left the plan. Figures come from simulations of single blocks or of the
whole circuit, on the schematic or, once the core was drawn, with its extraction; each entry names
its run.

## Changes to the plan

- **ICHG steering lives in lw_mult.** The plan lets DONE steer ICHG away from TMR but gives no block
  a port for it. lw_mult gets an ICHG input and passes it to TMR only while neither DIS nor DONE is
  high; the top level wires lw_iref's ICHG there.
- **IB_CC is sunk, not switched off, while DONE.** The plan switches ICHG and the conveyors' bias
  off while monitoring. ICHG is, and so are the conveyors' bias lines, but the 20 nA that lw_iref
  sends into IB_CC still flows: lw_iref has no DONE input, and the port lists leave no node between
  its output and the core's NB, which must be held low rather than left to float high (there the
  core's cascode bias diode would draw about 0.6 uA). It costs 20 nA of the monitoring current.
- **DIS is a latch, and lw_out has a second comparator.** With DIS = not GOOD, a GOOD pulse of a few
  microseconds restarts the timer from a TMR still near VTRIP (review case C1), and after a brief
  power loss DONE can set before VTRIP exists (C2). The trip string gets a tap V1 one unit (25 mV)
  above V0. DIS is set while GOOD is low and cleared only when GOOD is high and TMR is below V1.
- **VREF is built on a pMOS V_SG.** An nMOS V_GS plus the PTAT drop is flat in temperature only near
  0.37 to 0.42 V with this kit's low nMOS threshold. A pMOS diode in its own well is flat near
  0.50 V with R2/R1 = 3/4. R2 now equals R1, which sets VREF at 0.53 V with a slope of about
  +0.1 mV/K (see "Threshold after trim" below).
- **lw_iref's core has a cascode.** See the VREF entry below.
- **The trim step is about 17.5 mV (1.8%), not 1.5%.** VREF rests on a pMOS V_SG and spreads by
  about +-44 mV with process, so the untrimmed falling threshold at code 1000 runs from 0.87 V
  (fast_hot) to 1.03 V (slow_cold) at 27 C, far outside the plan's +-5%. The whole-circuit benches
  run each corner at its own nominal code (benches/trim_code.inc), so code 1000 sits at the middle
  of the process spread, and fast_hot and slow_cold use codes 3 and 12. The range must cover that
  spread plus the mismatch (sigma 11 to 13 mV) with a code to spare at each end, which 1.5% steps
  do not. The mean step is 17.5, 15.4 and 19.4 mV at typical, slow_cold and fast_hot, and at
  typical the range runs from 1.103 V (code 0000) to 0.841 V (code 1111), +16% and -12% from code
  1000 (step bench, "The six-element stack" below).
- **lw_div is a stack of six elements with one control each.** In weak inversion the stack's
  threshold is 2 VREF + n U_T ln(S_B1 S_B2 S_B3 / (S_T1 S_T2 S_T3)), so a width switched on a
  bottom element raises it by the same step that the same ratio on a top element lowers it. TRIM3
  widens T1 and, while low, B1, TRIM2 widens T2, TRIM1 widens T3, B2 is widened while TRIM0 is low,
  and HYS widens B3 by 2.5 while GOOD is low. Six elements keep each V_SG near 0.15 V, so even at
  fast_hot and 70 C no element leaves weak inversion and the steps stay even.
- **lw_div had a compensation capacitor, and has none now.** The gate capacitance of the wide top
  devices made the four-element stack's capacitive ratio about 0.73 against a DC ratio near 0.5, so
  GOOD rose at 0.84 V in a 100 us ramp at slow_cold (block transient of lw_div and lw_comp with an
  ideal VREF and IB, outside signoff), and 82 fF from VDIV to VSS made the two ratios equal. The
  six-element stack got 13.5 fF at first, then none, because that capacitor slowed the assertion
  at ss, 0 C and 1.32 V ("The six-element stack" under "Threshold after trim"). Without it GOOD
  still rises after the DC rising threshold on the power-up ramps (por at 1.025, 1.080 and 1.020 V
  against 0.979, 1.006 and 0.995 V in the trim bench), because the stack lags the ramp.
- **lw_comp gates GOOD with its own bias detector.** A comparator whose bias is missing has floating
  outputs, and GOOD read high at typical and fast_hot with IB_CMP at zero (1.2 V and 1.32 V, the same
  block transient). NOBIAS
  follows VDD through a 24 fF capacitor and is held there by the leak of a wide off pMOS until a
  10 nA copy of IB pulls it down; GOOD is the comparator output gated by it.
- **CCII1 is a transconductor, and C_m's top has a switch.** A source follower for X sits an offset
  away from TMR that changes with its current, so on release from DIS X stepped by 30 to 40 mV,
  Z1 drove B to 1.15 V and Z2 took 0.1 V off TMR, 0.4 ms of extra delay at typical. CCII1 is now a
  pMOS-pair transconductor charging C_m, so X follows TMR with one pole (C_m / g_m, about 200 us)
  and no standing offset, and Z1 repeats both of its output mirrors so the tail current cancels at
  B. While DIS, TMR and the top of C_m are both switched to the buffered V0, as review case C3
  proposes, and at release there is nothing left to settle.
- **CCII2 drives X through a second stage.** The pMOS pair's output can rise only to its tail, about
  0.5 V, which never turns off a pMOS output device, so X ran to 0.4 V with B at 0.17 V. An nMOS
  stage and a 1:1 pMOS mirror drive X, and a 5 nA standing sink at X, taken back before the Z
  mirror, keeps the stage alive at zero ramp.
- **R_k and R_n return to VSS.** Returning them to the V0 buffer took the buffer into the ring, whose
  margin fell to 39 degrees at typical and slow_cold (cc_loop at TMR = 0.2 V). Returned to VSS, the
  ring has 68 degrees or more at the three corners, and the Z mirrors' drain voltages are matched
  well enough by L = 8 um and L = 20 um devices.
- **C_TMR is 40 pF and K is 12.** R_k's own capacitance (the rhigh model puts half of 1 pF at each end)
  sets node B's pole near 10 us. C_TMR = 40 pF brings C_eq / C_TMR down to about 8, so a
  first pole of 200 us at X leaves enough separation, and the passive area is 54,000 um^2.

## Failures

### lw_iref

- **VREF moved 7.1 mV from 1.08 to 1.32 V.** The weak-inversion output conductance of sg13_lv_nmos
  changes the current by about 8% over 0.3 V even at L = 20 um, which moved the current set by the
  voltage across R1 by 4.5%. A cascode (MC2, biased by the weak diode MC1 stacked on MN1) brings the
  change down to 0.85 mV.
- **ICHG fell to 42 nA with the cascode in place.** The cascode moved MN2's drain and cut the voltage
  on R1 to about 59 mV. R1 was shortened to four segments to restore 50 nA.
- **A start-up that is simply cut off is not caught by iref_start.** The core also starts by
  subthreshold leakage (71 us after a 10 us ramp at typical, 826 us at slow_cold), so its ratio stays
  at 1.000, 0.969 and 1.000 at the three corners. The planted fault is therefore a miswire that
  holds the mirror off (the injector's drain on the mirror gate line), which the bench catches at
  all three corners.

### lw_out

- **A single-stage comparator drew 6.7 uA.** The output of a pMOS pair with an nMOS mirror load can
  rise only to the pair's source node, about 0.53 V with TMR near 0.2 V, so the inverter after it
  sat at mid-rail. A second gain stage (nMOS common source with a 5 nA pMOS load) gives a full swing.
- **A slow TMR crossing left the next gate at mid-rail.** TMR ramps at about 150 V/s, so the
  comparator output took tens of microseconds to cross the supply and the inverter after it drew up
  to 7 uA. Each comparator now has about 15 mV of hysteresis (an extra 1.5 nA sink on its first-stage
  output while the output is high), and the gate after it is current-starved at 5 nA.
- **Latches flipped in the simulator with neither input active.** With method=gear and
  reltol=1e-4, the DONE or DIS latch of lw_out alone jumped to its other state (or to its metastable
  point) within one time step, at typical, slow_cold and fast_hot, always while a comparator output
  crossed mid-rail slowly; other runs stopped with "timestep too small" at the ITRIP node. Two
  changes together removed every case seen: the comparators' hysteresis is now driven from their
  buffered logic outputs, so both edges snap, and every bench sets reltol=1e-5, vntol=1e-7 and
  abstol=1e-14 (nanoampere branches need an absolute current tolerance far below the default 1 pA),
  since relaxed to abstol=1e-13, see below.
  reltol=1e-4 alone still gave a DONE 1.2 ms early at typical.
- **The comparator output sagged at fast_hot.** The second-stage nMOS (W/L = 1/1) leaked enough at
  70 C against its 5 nA load to hold the output at 0.97 V of 1.32 V, too low for the starved
  inverter after it. A longer device (0.5/2) restores the swing.

### lw_div and lw_comp

- **GOOD rose early on a fast supply ramp.** See the compensation capacitor above.
- **GOOD was high with no bias.** See the bias detector above. A pull-up from a pMOS with its gate at
  VSS draws 0.5 to 0.9 uA even at W/L = 0.15/10 um, so the detector is held up by off-state leakage
  instead, and drives a single minimum gate because gate tunnelling (about 0.5 nA/um^2 at 1.2 V)
  would otherwise discharge it.
- **Hysteresis reached 57 mV at fast_hot.** At low codes T1 is narrow and its current density puts it
  in moderate inversion at 70 C, where it amplifies the HYS step. HYS was cut from 3.1 to 2.45,
  giving 26 to 51 mV over all codes and corners; the codes that fast_hot actually uses give 44 to
  48 mV at 70 C (DC sweep of the divider with an ideal VREF, outside signoff).

- **GOOD chattered at its falling edge.** In the first whole-circuit trim run GOOD fell, rose and
  fell again within a microsecond at each falling crossing, so the triangle's 'rise after the fall'
  was the chatter and the hysteresis read -0.08 mV at typical. Two causes: the HYS switches put
  their gate charge on N1 the wrong way, and at slow_cold the stack settles to the HYS step in tens
  of microseconds while the comparator decides in one. The HYS switches are now minimum size with an
  antiphase dummy on N1, and 2.5 fF from GOOD to VDIV kicks VDIV about 15 mV the way GOOD has just
  switched. Triangle runs of the threshold path show one clean edge each way at codes 0 to 15 at the
  three corners that were tried (0, 1, 8, 12 and 15).

### Threshold after trim

Before this pass the trim bench (`signoff sim signoff/lode_warden.toml trim`, the whole run behind
the README's results, schematic) put the falling threshold at 1.0003 V at fast_hot sample 10 and
the hysteresis at 48.4 mV at fast_hot, both close to the specification's limits. The DC figures
below come from supply sweeps of lw_iref and lw_div alone, with the threshold taken where VDIV
crosses VREF (outside signoff, 2026-12-25, schematic), so they leave out the comparator and the
lag of the bench's ramp.

- **The fast_hot drift came mostly from lw_div.** At code 0001 the falling threshold rose 23.4 mV
  from 27 C to 70 C. VREF rose 3.3 mV, which the divider doubles, and the divider's own correction
  added 16.8 mV where a PTAT term would give 7.7 mV. At fast_hot and 70 C the stack carries about
  30 nA at the threshold (0.15 nA at slow_cold and 0 C), so the narrow top elements of the low
  codes sit in moderate inversion and their drop grows faster than PTAT. Code 0000 drifted 31 mV
  and code 0010 13 mV. At slow_cold the drift was +11 mV, the PTAT part of a -124 mV correction
  over 27 K.
- **Attempt 1: a flatter VREF alone made fast_hot worse.** With R2 = R1, widening MR from 1 um to
  1.5 and 2 um lowered VREF (by 34 mV at 2 um) and tilted its slope down, but the divider then needs
  a larger positive correction at fast_hot, and the fast_hot drift went from 14.0 mV to 20.4 and
  24.6 mV (DC). MR stays at 1 um.
- **Attempt 2 (kept): MN1 was short of saturation at fast_hot.** MN1's V_GS, which is also its
  V_DS, was 76 mV (2.6 U_T) at fast_hot and 70 C, so the core's Delta V_GS grew faster than PTAT
  and VREF rose 3.3 mV from 27 C to 70 C there, against -1.0 mV at typical. W/L = 1/4 for MN1
  (and eight times that for MN2) lifts ngate and brought the fast_hot rise to 1.1 mV with the old
  R2, where W/L = 4/4 gave 13.6 mV (DC of lw_iref alone).
- **Attempt 3 (kept): VREF raised to 0.53 V.** With R2 = R1 the divider needs less correction at
  fast_hot, its elements there are less unbalanced, and the nominal fast_hot drift fell to 7 to
  10 mV (up to 15 mV over 10 samples) while slow_cold stayed at 11 to 13 mV (DC). R2 of 4.5 and
  5 segments went further but made the trim non-monotonic (code 0111 up to 28 mV above code 1000
  at every corner), so R2 stops at R1. Re-placing code 1000 by widening the top elements alone did
  the same once they were 2.4 times wider (steps of -46 mV), so the top widths and the bottom
  lengths share the change (T1 1.65 um, T2 2 um, bottom elements L = 13 um).
- **Attempt 4: 1.5% steps ran out of range at fast_hot.** With the bit ratios tuned to 14.5 mV a
  code at typical, the trim bench with 10 samples at each corner (2026-12-25, schematic) put
  fast_hot at code 0000 in 6 of 10 samples, and its falling threshold fell to 0.942 V. The untrimmed
  spread had grown too: halving MN1 and MN2 raised VREF's mismatch sigma from 4.4 to 6.8 mV (20 DC
  samples at typical). MN1 and MN2 are now 2/8 um and 16/8 um, the same W/L with four times the
  area (VREF sigma 4.5 mV, at a cost of 1.2 mV more rise at fast_hot), and the step is 16 mV, so
  code 0000 reaches about 0.976 V at fast_hot and 27 C.
- **Hysteresis.** HYS went from 2.45 to 2.25. The bench's triangle adds about 4 mV at typical and
  11 mV at slow_cold to the DC hysteresis, because the stack settles slowly against the ramp, and
  3.5 mV at fast_hot, where moderate inversion already widens the DC figure to about 37 mV.
- **Code 1000 stayed low (history).** At 27 C code 1000 fell at 1.018 V (slow_cold), 0.936 V
  (typical) and 0.853 V (fast_hot). Centring typical on 0.96 V would have moved slow_cold's rising
  threshold at code 1000 to about 1.08 V, level with the slow_cold supply, and the whole-circuit
  benches then ran at code 1000 and would not have released there. T2 set code 1000 so that
  slow_cold's rising threshold was 1.046 V in the DC sweep. The reason went away once every
  whole-circuit deck included benches/trim_code.inc, which runs each corner at its nominal trimmed
  code, and the range was re-centred with the six-element stack below.

The result, from the trim bench (`signoff sim signoff/lode_warden.toml trim --corner C`, nominal
with --samples 0 and 10 samples, 2026-12-25, schematic blocks with the extracted lw_mult_core):

| figure | typical | slow_cold | fast_hot |
|---|---|---|---|
| code, nominal (10 samples) | 6 (5 to 7) | 11 (10 to 12) | 1 (0 to 2) |
| falling threshold, nominal, V | 0.9673 | 0.9764 | 0.9662 |
| falling threshold, 10 samples, V | 0.9526 to 0.9671 | 0.9643 to 0.9797 | 0.9525 to 0.9822 |
| hysteresis, nominal, mV | 30.9 | 32.0 | 40.6 |
| hysteresis, 10 samples, mV | 29.7 to 32.4 | 29.7 to 33.2 | 40.2 to 42.5 |
| rising threshold, highest of 10 samples, V | 0.9979 | 1.0094 | 1.0245 |
| untrimmed (code 1000), nominal, V | 0.9339 | 1.0197 | 0.8437 |
| untrimmed, 10 samples, V | 0.9109 to 0.9503 | 0.9963 to 1.0369 | 0.8232 to 0.8567 |

The whole-circuit benches at code 1000 still meet every row after the change (`signoff sim
signoff/lode_warden.toml por brownout ramp_10us dip iq --samples 0` at each corner, 2026-12-25,
schematic blocks with the extracted core, run on lw_mult and lw_out as they stood before the
clean-start entries under "Whole circuit"). The figures that the threshold moves:

| figure | typical | slow_cold | fast_hot |
|---|---|---|---|
| brownout falling threshold at code 1000, V | 0.933 | 1.020 | 0.843 |
| brownout assert time, us | 8.1 | 2.5 | 8.3 |
| por delay1 / delay2, ms | 1.77 / 1.86 | 2.06 / 1.85 | 1.68 / 1.79 |
| por RESET_N edges | 3 | 3 | 3 |
| iq, uA (higher state) | 0.592 | 0.453 | 0.989 |

At slow_cold GOOD still rises only once the 100 us power-up ramp has reached 1.08 V, as it did
before the change, because the stack settles slowly against that ramp.

lw_iref's other rows hold as well (same date, schematic lw_iref with the extracted core). ICHG is
51.1, 42.2 and 66.1 nA at typical, slow_cold and fast_hot (iref_start), about 1.5% above the old
core. iref_start reads a ratio of 1.000 at the three corners, cc_loop 64.4, 69.8 and 59.3 degrees
for the first conveyor, and C_eq (`signoff sim signoff/lw_mult_core.toml ceq`) 328.2 to 328.6,
363.0 to 363.5 and 292.6 to 294.2 pF. The planted start-up fault, applied to a copy, still fails
iref_start at the three corners (ratio 0.0012 or less).

#### The six-element stack

The four-element stack had two faults. Its range sat off-centre, so four of fast_hot's ten samples
needed code 0000, and its steps were uneven at fast_hot, where the narrow top elements of the low
codes reach moderate inversion at 70 C. The step bench (`signoff sim signoff/lode_warden.toml steps
--corner typical,slow_cold,fast_hot --samples 0`, lwmeas/steps.py, 2026-12-25, run on commit
1a6ff62 with the first form of the bench, which swept 1.40 to 0.60 V in 2 mV steps, schematic)
shows both. It sweeps the supply of lw_iref and of lw_div at each of the 16 codes with GOOD high,
at the corner's temperature, and takes the threshold where VDIV crosses VREF.

| four-element stack | typical | slow_cold | fast_hot |
|---|---|---|---|
| mean step, mV | 15.7 | 14.4 | 17.5 |
| smallest / largest step over the mean | 0.80 / 1.31 | 0.83 / 1.34 | 0.07 / 1.71 |
| divider current at 1.32 V, largest over the codes, nA | 30.5 | 4.2 | 148.2 |

lw_div now has six elements, three on each side of VDIV, so each V_SG sits near 0.15 V instead of
0.25 V. Each element has one control: TRIM3 widens T1 and, while low, B1 (10.5 each), TRIM2 widens
T2 (9.1), TRIM1 widens T3 (3.02), B2 is widened 1.74 while TRIM0 is low, and HYS widens B3
while GOOD is low. The attempts below ran in a scratch copy of the step bench's deck (outside
signoff, 2026-12-25, schematic lw_iref with a scratch lw_div), at each corner's temperature unless
27 C is named.

- **Attempt 1: wide fingers carry almost nothing in the model.** The first six-element stack
  (L = 4 um, trim devices drawn as one finger up to 35 um wide) gave negative steps at every corner
  (smallest step -1.8 times the mean), because TRIM2's 35 um device acted like one of a fifth of
  its width. A sweep of single sg13_lv_pmos devices at V_SG = 0.14 V, typical, L = 4 um gives
  184, 172, 146, 86, 42 and 12 pA per square at W = 4.5, 15, 20, 25, 30 and 40 um. Every trim
  device is now split into fingers under 5 um. The old stack's 14.17 um and 15 um devices sat at
  the edge of this drop, which may account for part of the weight that its large ratios lost.
- **Attempt 2: gate leakage of the nMOS switches bent the slow_cold steps.** With fingers, the
  steps at slow_cold ranged from 0.50 to 1.65 of the mean (TRIM0's step was 7 mV against 21 mV for
  TRIM1). At slow_cold and 1.05 V an operating point showed 12 pA of gate current from the on
  switches (0.5/1 um nMOS) into N1, against 45 pA in the stack. All trim switches are now
  0.15/0.5 um, and L went to 3 um to raise the stack current, which gave 0.57 to 1.30 at slow_cold.
- **Attempt 3: TRIM3 was short at fast_hot.** The step from code 0111 to 1000 was 4.0 mV at
  fast_hot (0.23 of the mean), because T1 is narrow at codes 0 to 7 and reaches moderate inversion
  first. TRIM3's ratio went from 7.8 to 10.5 on each of T1 and B1, and every ratio was raised for
  a step near 17 mV at 27 C, which gave 0.80 to 1.24 of the mean at all three corners.
- **Attempt 4: the triangle widened the slow_cold hysteresis.** With HYS at 2.6 and L = 3 um the
  trim bench (`signoff sim signoff/lode_warden.toml trim --corner typical,slow_cold,fast_hot
  --samples 0`, 2026-12-25, commit cce275e) read 34.4, 43.9 and 39.0 mV. DC sweeps with HYS at
  2.25 had given 23 to 25, 19 to 21 and 24 to 31 mV over the codes, and 2.6 adds about 4 mV. The
  stack carries 60 pA at the slow_cold threshold (final sizes, code 1100 at 0.971 V, against 90 pA for the old
  stack at code 1011, operating points of lw_div alone), and it lags the 0.3 mV/us triangle by
  about 10 mV each way. Shorter elements (L = 2.5 um at the same W/L, a third less gate area) with
  HYS at 2.3 still read 44.8 mV at slow_cold (commit 77092ce). HYS went to 2.0, which gave 27.6,
  37.4 and 29.8 mV (commit 419362e) but left the static hysteresis under 20 mV at 0 C ("The
  hysteresis at 0 C" below).
- **The compensation capacitor is smaller.** The small-signal ratio of VDIV to a fast supply step
  was checked against the DC slope dVDIV/dVDD at 0.96 V (AC at 1 MHz of lw_iref, lw_div and lw_comp
  at typical, scratch deck). The old stack read 0.485 to 0.495 against a slope of 0.50 to 0.53 at
  codes 2, 7 and 12. The new one with 26 fF read 0.41 to 0.44 against 0.46 to 0.50, and with
  13.5 fF it reads 0.47 (codes 2 and 7) and 0.51 (code 12) against 0.50.
- **RESET_N took 53 us to assert at ss, 0 C and 1.32 V.** The crossings (`make crossings` on a
  clean clone of a77d73b, 2026-12-26, schematic blocks with the extracted core) put the brownout
  assert time at 52.7 us at ss_cold_132 (code 12 forced), against 50 us, while every other corner
  and crossing took 2.0 to 7.3 us. Only that crossing steps the supply by 0.4 V, from 1.32 V to
  50 mV under the falling threshold, and there the stack carries so little current that VDIV
  follows at first by its capacitive ratio alone. With 13.5 fF on VDIV that ratio falls short of
  the DC slope by enough to leave VDIV above VREF, and the stack then takes tens of microseconds to
  settle. In scratch copies the assert time there was 15.5 us with 6.75 fF and 6.1 us with no
  capacitor (`signoff sim verify/crossings.toml brownout --corner ss_cold_132`). The capacitor is
  gone. With that change (scratch copy of a77d73b, `signoff sim signoff/lode_warden.toml por
  ramp_10us ramp_10ms brownout dip iq trim --samples 0` at the three corners and brownout at every
  crossing, 2026-12-26) every row holds: assert 2.1 to 3.3 us at the corners and 1.6 to 6.1 us at
  the crossings, hysteresis 27.0, 32.5 and 29.7 mV at typical, slow_cold and fast_hot, delays as
  before within 0.01 ms.
- **The 10 ms ramp stopped at fast_hot.** With the stack above, ramp_10ms at fast_hot stopped
  with "timestep too small" at 2.03 ms (VDD near 0.27 V), while the old stack ran through the same
  deck in 35 s (scratch copy of the bench's run folder, 2026-12-26). Either the old 0.5/1 um
  switches or 1 fF on each node between a switch and its trim device let it run. We kept the small
  switches and added the 1 fF wire load estimates, which the drawn switch nodes will carry anyway.
- **The range is centred.** The search's analog code position (code_pos) at 27 C is 2.66
  (fast_hot), 7.59 (typical) and 12.27 (slow_cold), so the midpoint of the process spread sits at
  7.47, in the middle of 0 to 15 (trim bench with --samples 0, 2026-12-26, commit 419362e).

The step bench on the final stack (`signoff sim signoff/lode_warden.toml trim steps --corner
typical,slow_cold,fast_hot --samples 0 -j 3`, 2026-12-26, commit 419362e, schematic):

| six-element stack | typical | slow_cold | fast_hot |
|---|---|---|---|
| mean step, mV | 17.5 | 15.4 | 19.4 |
| smallest / largest step over the mean | 0.91 / 1.15 | 0.79 / 1.25 | 0.74 / 1.17 |
| falling threshold at code 0000 / 1111, V | 1.103 / 0.841 | 1.184 / 0.952 | 1.030 / 0.739 |
| divider current at 1.32 V, largest over the codes, nA | 8.7 | 0.70 | 112.7 |

The trim bench on the final stack (`signoff sim signoff/lode_warden.toml trim --corner
typical,slow_cold,fast_hot --samples 0` on commit 419362e, and the same with `--samples 10 -j 2` on
ec7403a, which differs only in a comment, 2026-12-26, schematic blocks with the extracted
lw_mult_core). Every sample's code_pos lies at least 1.1 codes inside the row's limits of 0.5
and 14.5, so none needs code 0000 or 1111.

| figure | typical | slow_cold | fast_hot |
|---|---|---|---|
| code, nominal (10 samples) | 8 (7 to 8) | 12 (11 to 13) | 3 (2 to 3) |
| code_pos, nominal (10 samples) | 7.59 (6.81 to 8.25) | 12.27 (11.03 to 12.98) | 2.66 (1.61 to 3.46) |
| falling threshold, nominal, V | 0.9514 | 0.9709 | 0.9649 |
| falling threshold, 10 samples, V | 0.9516 to 0.9709 | 0.9604 to 0.9723 | 0.9652 to 0.9814 |
| hysteresis, nominal, mV | 27.6 | 37.4 | 29.8 |
| hysteresis, 10 samples, mV | 26.0 to 28.9 | 36.5 to 41.7 | 29.4 to 31.1 |
| rising threshold, highest of 10 samples, V | 0.9969 | 1.0140 | 1.0107 |
| untrimmed (code 1000), nominal, V | 0.9514 | 1.0327 | 0.8695 |
| untrimmed, 10 samples, V | 0.9312 to 0.9651 | 1.0127 to 1.0461 | 0.8484 to 0.8859 |

The whole-circuit benches at each corner's nominal code (8, 12 and 3, from benches/trim_code.inc)
meet every row (`signoff sim signoff/lode_warden.toml brownout por ramp_10us ramp_10ms dip iq
--corner typical,slow_cold,fast_hot --samples 0 -j 1`, 2026-12-26, commit ec7403a, schematic
blocks with the extracted lw_mult_core). The figures that the threshold moves:

| figure | typical | slow_cold | fast_hot |
|---|---|---|---|
| brownout falling threshold, V | 0.950 | 0.971 | 0.964 |
| brownout assert time, us | 6.1 | 2.9 | 3.4 |
| por delay1 / delay2, ms | 1.91 / 1.91 | 2.29 / 2.21 | 1.55 / 1.56 |
| por rising threshold seen, V | 1.043 | 1.080 | 1.021 |
| ramp_10us / ramp_10ms RESET_N edges | 3 / 1 | 3 / 1 | 3 / 1 |
| dip, shortest delay, ms | 1.88 | 2.19 | 1.48 |
| iq, uA (higher state) | 0.568 | 0.440 | 0.956 |

At slow_cold GOOD still rises only once the 100 us power-up ramp has reached 1.08 V, as it did
with the old stack.

`make trim_codes` on the final stack (2026-12-26, commit ec7403a, schematic blocks with the
extracted lw_mult_core for the trim bench, schematic lw_iref, lw_div and lw_comp for the model)
gives a mean step of 17.8 mV at typical from the transistors, with the smallest and largest steps
0.94 and 1.32 of it (code 0111 to 1000 is the largest, 23.5 mV). The model's falling threshold
lies 6.0 to 7.1 mV above the transistors' at codes 0000 to 0111 and 9.8 to 11.7 mV above at codes
1000 to 1111. Its rising threshold lies 0.6 to 1.1 mV and 3.0 to 4.1 mV above, on the same split.
The old stack gave 3.4 to 7.9 mV and within 1.1 mV. The step of about 4 mV at TRIM3 is not yet
explained. The reduced path's falling ramp again agrees with the triangle within 0.3 mV, so it
comes from the difference between the ramps and the model's DC sweeps, not from the whole circuit.

The model bench still meets model_delay (1.3, 2.8 and 3.8%) and mirror_ratio at the three corners
(`signoff sim signoff/lode_warden.toml model --corner typical,slow_cold,fast_hot --samples 0`,
2026-12-26, commit dfc54de, whose design equals ec7403a).

#### The hysteresis at 0 C

The HYS element widens B3 while GOOD is low. In weak inversion that step is n U_T ln(ratio), which
is proportional to absolute temperature, so a ratio of 2.0 gives about 20 mV at 0 C. The trim bench
did not show it. Its 0.3 mV/us triangle reads both thresholds late by the stack's settling and read
27.0, 32.5 and 29.7 mV at typical, slow_cold and fast_hot, each at the corner's own temperature (CI
run of 1c59b67), and no corner puts tt or ff transistors at 0 C. The ratio had been cut to 2.0
against that triangle (attempt 4 under "The six-element stack").

The trim bench now also sweeps the threshold path at DC at 0 C and at 70 C, at the code that it
found at 27 C (lwmeas/trim.py, rows hysteresis_static_0c and hysteresis_static_70c, and the same on
the ten samples). lw_iref, lw_div and lw_comp carry the top level's wire loads, lw_div's GOOD input
is tied high and then low through 1 kohm, and the supply falls from 1.32 V to 0.70 V in 1 mV steps.
Each threshold is the supply at which VDIV comes down to VREF, from a least-squares line through
nine points of the sweep that end two points before GOOD falls.

- **GOOD's own edge cannot be read at DC.** Where the comparator turns, ngspice cannot follow it
  from the point before and solves the point afresh, and lw_iref lands there in a false state with
  VREF 50 to 97 mV high (tt and ss at 0 C). At ss and 0 C that state lasted to the end of the sweep.
  The bench therefore reads only the points before GOOD falls, and checks that VREF agrees within 1
  mV between the two sweeps wherever GOOD is high in both. The comparator's offset is left out, and
  it is the same at both thresholds, because both of its inputs sit at VREF there.
- **The points next to GOOD's fall moved the threshold by 0.24 mV.** At first the line ran through
  the last two points with GOOD high, or the threshold was interpolated between points where VDIV
  crossed VREF. In the CI run of f020838 the rising threshold at ff and 70 C came out 0.24 mV below
  that of fb2a950, whose deck differed only in how lw_div's GOOD input was held. In the older deck
  the last point with GOOD high caught the comparator's first stage turning (GOOD at 0.997 V of
  1.001 V), where VREF stood 74 uV above its trend and VDIV - VREF 0.1 mV below, while in the newer
  one that point was still clean (scratch copies of both decks, fast_hot, 70 C, code 0011). The line
  now leaves out the two points next to the turn and fits the nine above them, which also averages
  the 4 to 8 uV scatter that the DC solutions show at ss and 0 C. Both decks then give 1.00060 V.
- **Gate loads in place of lw_comp read the hysteresis 1.5 to 3 mV low.** The first form of the
  sweep loaded VREF and VDIV with one grounded sg13_lv_nmos gate each (4/2 um, as the step bench
  does) and read 16.76, 16.62 and 18.36 mV at 0 C with tt, ss and ff (scratch run of the trim bench,
  2026-12-26). VDIV sat 5 mV lower at 1.2 V than with lw_comp in place. We take it to be gate
  tunnelling, larger for a gate over a grounded channel than for the comparator's input, whose
  source sits at its tail, but this was not separated out. lw_comp itself is now in the path. The
  step bench still uses such gate loads; how far they move its step figures was not checked.
- **Finer steps through the edge did not help.** A supply mapped from the sweep variable, coarse
  down to near the edge and fine through it, aborted with 'timestep too small' where ngspice fell
  back to a transient operating point, as long as the map started at 1.32 V (20 uV and 0.25 mV fine
  steps). Once the map rose from 0 V it ran in 0.25 mV steps, but still landed in the false state
  after GOOD's fall and read GOOD's edge only to within a step (scratch decks, typical, 2026-12-26).
- **The rows failed at 0 C.** On c51d24f (`signoff sim signoff/lode_warden.toml trim --corner
  typical,slow_cold,fast_hot --samples 0`, 2026-12-26, schematic blocks with the extracted core) the
  static hysteresis at 0 C was 19.76, 19.95 and 19.87 mV with tt, ss and ff, and at 70 C 24.58,
  24.98 and 26.39 mV.
- **The first sweep stopped at 0.88 V.** It covered every trimmed code, and the attempts below and
  the CI run of fb2a950 used it, with lw_div's GOOD input driven through 1 kohm from a controlled
  source at VDD or 0 V (now a plain tie to either rail, as the TRIM pins are). The forced codes of
  `make trim_codes` fall below 0.88 V from code 1100 on (code 1111 at 0.83 V at typical), where the
  bench would stop because GOOD does not fall within the sweep. The sweep now runs to 0.70 V, below
  code 1111 at fast_hot (0.74 V at 27 C), and its points above 0.88 V are the same as before. A
  sweep in 2 mV steps, tried to keep the time down (f553afa), moved the falling threshold at ss and
  0 C by up to 0.11 mV and every other figure by 0.01 mV or less (trim bench, 23 of the 33 runs at
  the three corners, against the CI run of fb2a950). The cause was not traced, and the steps stay at
  1 mV.
- **Attempt 1: a ratio of 2.4.** HYS at 3.12 um gave 23.2 to 26.4 mV at 0 C and 29.7 to 34.5 mV at
  70 C over the three corners with and without mismatch, and the triangle read up to 40.2 mV.
- **Attempt 2 (kept): a ratio of 2.5.** HYS at 3.35 um (1.5 units) gives 24.2 to 27.6 mV at 0 C and
  31.1 to 35.9 mV at 70 C with and without mismatch, so the lowest sample keeps 4.2 mV above 20 mV
  against 3.2 mV for 2.4. The triangle reads 32.3 to 41.3 mV and the rising threshold is 1.021 V at
  most. The codes, code positions and falling thresholds did not move. The CI run of fb2a950 gives
  the same figures, and that of e26f351, with the line through nine points, moves no static figure
  by more than 0.24 mV (the rising threshold at ff and 70 C).

Both attempts ran as `signoff sim signoff/lode_warden.toml trim --corner typical,slow_cold,fast_hot
--samples 10 -j 4`, nominal and ten samples at each corner, in scratch copies of c51d24f
(2026-12-26, schematic blocks with the extracted core). por at slow_cold with the ratio at 2.5 still
meets its rows (delay 2.119 ms, start 35.5 us, same day). `make trim_codes` on f553afa puts the
transistors' rising threshold 5.9 to 6.2 mV above that of ec7403a at every code, and the falling one
0.1 to 0.3 mV above (ec7403a also had 13.5 fF on VDIV).

### lw_mult

- **First block run: three wiring slips.** The first conveyor's instance lacked its supply pins, the
  V0 buffer's pair had its inputs swapped (positive feedback, VB0 at 0 V), and the bias diode's gate
  was left open (below). All three showed in the first lw_mult transient and were fixed there.

- **The bias diode's gate was left open.** Renaming the port left the gate of the bias diode on a
  net of its own, so every mirror ran from a floating gate and CCII2's X sat at 1.18 V. Found in the
  first block transient and fixed.
- **Z1 gave 2.6 nA with no ramp.** The transconductor's two output paths did not match under their
  different drain voltages with L = 4 um mirrors. L = 8 um mirrors bring Z1 within 0.1 nA of the C_m
  current at typical (block transient with current probes).
- **Z2 sank 10% more than R_n carried.** The pMOS copy feeding Z2 had L = 2 um and a drain 0.3 V away
  from the output device's. With L = 4 um copies and an L = 20 um nMOS sink the ratio is 0.98 to 1.07
  at TMR = 0.18 V over the three corners (z2_sink), still rising by 20% towards 0.65 V because of
  the drain-induced barrier lowering of sg13_lv_nmos. That slope lengthens the delay a little and is
  part of the model's lag term.
- **CCII2 stopped following at fast_hot (lw_mult block transient, outside signoff).** Its second-stage nMOS leaked about 17 nA at 70 C with
  zero gate drive (the kit's nMOS carries 20 nA at V_GS = 40 mV in that corner), multiplied by a 1:4
  output mirror. The stage is now W/L = 0.3/8 um and the mirror 1:1.
- **The V0 buffer regulated 30 mV low at fast_hot (DC point of cc_loop).** Its W/L = 8/2 um sink leaked more than the
  10 nA pull-up. A W/L = 2/4 um sink still pulls 64 pF down quickly and leaks far less.
- **CCII2's own loop had 44 degrees (cc_loop at typical, run by hand before it was a bench).** The output mirror's node carried three W/L = 4/8 um gates (a
  pole near 70 kHz against a crossover of 180 kHz). L = 4 um devices and 490 fF on the first stage
  give 78 degrees or more.

### Measurement

- **The operating-point bench read no currents.** Its probes asked ngspice for i(xdut.vam_...), but a
  source inside a subcircuit is named v.xdut.vam_...; the run stopped with 'no such function'. The
  names are fixed, and the op bench prints all five bias branches (20.1, 20.2, 10.1, 50.3 and
  50.2 nA at typical, signoff sim op).
- **The brown-out bench found no threshold at fast_hot.** Its first run ramps the supply down to find
  the falling threshold but stopped at 0.85 V, above fast_hot's 0.846 V at code 1000, so the second
  run got an empty level. The ramp now goes down to 0.7 V.
- **The dip bench did not dip below the threshold at fast_hot.** Dips to 0.9 V never reach fast_hot's
  0.846 V, so that corner would have no dip to judge. The dips now go to 0.8 V; at fast_hot the 2 us
  dip still does not assert RESET_N (the divider and comparator need about 2 us), and the row takes
  the dips that do.

- **The brown-out post took the power-up ramp for the step.** It looked for the first time that the
  supply sat at the step level, which the 100 us power-up ramp passes too, and then reported
  RESET_N as not released. The step is now the first arrival after the supply has reached its top,
  and a unit test with the power-up ramp in the data covers it.
- **A loop that leads past 180 degrees read a margin above 360.** With the ring closed, a parallel
  path cancels a conveyor's own loop at low frequency, and the phase at crossover had led to +257
  degrees. Such a crossing counts by its distance from 180 degrees. The own loops are now measured
  with the ring held open at CCII1's Y, where their phase starts near zero.
- **cc_loop stopped in its post with the schematic core at fast_hot.** At the first level (TMR at
  0.2 V, no current into C_m) the ring is dead, its gain at most 1.1e-4, and its phase at 1 Hz is
  that of leakage paths: 143 degrees on the schematic core, 120 on the extracted one. The post's
  sign check (a loop that starts beyond 135 degrees fails) read that as positive feedback. A loop
  whose gain never reaches 1 has no crossover and cannot be unstable, so the check now applies only
  where the gain reaches 1, and a unit case with a dead loop of inverted sign holds it. The
  schematic run then gives 55.42 and 56.17 degrees (the design of 1a6ff62 with the post of 0f622a0,
  2026-12-25);
  the extracted runs do not change.

### Whole circuit

- **DIS cleared at once after a 10 us ramp.** The LOWOK filter capacitor went to VSS, so LOWN
  started low and LOWOK high for the first 50 us; GOOD rose at 15 us, DIS cleared with TMR at
  0.02 V and the first delay was 3.6 ms at typical (ramp_10us). The capacitor now returns to VDD,
  so LOWN starts high, and the delay after a 10 us ramp is 2.4 ms.
- **TMR drifted through the window comparator while monitoring.** With DONE set TMR floated, leaked
  down through V0 over milliseconds at slow_cold and the lower window comparator crossed so slowly
  that ngspice stopped (timestep too small). DONE now parks TMR and the top of C_m at VSS through
  weak switches (W/L = 0.15/20 um), so TMR leaves VTRIP over tens of microseconds, well after the
  DONE latch has set, and the next DIS charges both back to V0 before it clears.
- **Leaky switches at fast_hot stopped the delay.** The kit's nMOS carries nanoamperes at zero gate
  drive at 70 C, and the W/L = 1/0.5 um dump switch took most of ICHG from TMR. The dump, park and
  bias-off switches are now W/L = 0.3/4 um.
- **Z1 and Z2 copies drifted with TMR.** Without cascodes the copies of the two conveyors' output
  currents moved by 20% to 30% over TMR's range at fast_hot, and the delay there reached 4.1 ms in a
  block transient (lw_mult alone with an ideal ICHG and V0, outside signoff). Z2 is a wide-swing cascode mirror, and CCII1's copies are cascoded so that every
  bottom drain sits where Z's own drain does; the block delay is then 1.90, 2.20 and 2.27 ms at
  typical, slow_cold and fast_hot.
- **ngspice stopped at the trip and during a slow start-up.** At fast_hot the trip comparator's
  regeneration, and at slow_cold the start of the bias at VDD near 0.4 V on the 10 ms ramp, ended
  the transient with 'timestep too small'. abstol=1e-13 (0.1 pA is still far below every branch)
  and 2 us steps on the 10 ms ramp cleared those two, but the same stop came back at each
  comparator's regenerative edge: the trip at fast_hot and GOOD's rise at slow_cold. The outputs of
  the comparators in lw_comp and lw_out now carry 20 fF cap_cmim each, which slows the regeneration
  to tens of nanoseconds; ngspice then follows every edge that was tried. A 2 pF decoupling
  capacitor on VDD did not help on its own and stays as the IP's own supply decoupling.

- **Every delay started from wherever the V0 buffer had left TMR.** TMR and the top of C_m were
  parked at VSS while DONE and started from 0 V at power-up, so each start waited for the buffer's
  200 nA boost and then its overshoot. At typical DIS cleared with TMR 33 mV above V0 at power-up,
  and at ss, 0 C, 1.32 V the first delay was 2.55 ms against 2.03 ms for the second (por with
  --at vdd=1.32 at slow_cold, on the previous lw_mult). Three changes mend it. TMR and the top of
  C_m now wait at the V0 tap while DONE, through weak switches, so a dropout finds them near V0. The hold buffer takes ICHG as its
  tail while DIS, drives both nodes through switches of its own, and has its 64 pF load as the
  dominant pole, so there is no Miller capacitor to slew. The LOWOK filter is held reset while GOOD
  is low and then waits for a 140 fF node to swing fully at 5 nA, so DIS clears 20 to 36 us after
  GOOD rises at the three corners. The por bench now prints the pedestal and the start of each
  delay.

  | figure (por, extracted core, 2026-12-25, before the ICHG entries below) | typical | slow_cold | fast_hot |
  |---|---|---|---|
  | pedestal at power-up / after the dropout, mV | 3.04 / 1.97 | 2.18 / 1.67 | 1.52 / 3.27 |
  | start at power-up / after the dropout, us | 29.2 / 28.8 | 36.0 / 35.9 | 19.6 / 21.6 |
  | VREF step within 1 ms of DONE, mV | 0.83 | 0.57 | 0.90 |
  | hold_loop phase margin, deg | 65.6 | 67.9 | 68.3 |

- **The second start at fast_hot was 5.6 mV away from V0.** The supply's 10 us return from the
  dropout lifts the V0 tap by 13 mV, which decays with about 6 us. The buffer, with its crossover
  at 20 kHz (hold_loop at fast_hot), followed 4.5 mV behind when DIS cleared (por at fast_hot,
  extracted core, 2026-12-25: pedestal2 5.57 mV against 5 mV). The diodes that feed the output
  copies are now twice as long, so the sink rests at 160 nA and the pull-up at 180 nA while DIS and
  the crossover moves to 35 to 40 kHz. That meets the row at the first attempt.
- **The start took 49.2 us at ss, 0 C, 1.32 V.** The filter's wait is the swing of VDD on 160 fF at
  a bias current that is lowest at ss and 0 C, so at the crossing with the highest supply it came
  within 1 us of the 50 us row (por with --at vdd=1.32 at slow_cold, extracted core, 2026-12-25).
  The capacitor is now 140 fF, which gives 43.9 us there and leaves the pedestal at fast_hot,
  where the wait is shortest, at 3.27 mV.
- **ICHG was dumped, not switched off, while monitoring.** lw_mult steered 50 nA into a diode to VSS
  while DONE. ICHG now ends at a switch that opens through a slow edge. A tenth of the current
  charges 2 pF while the rest goes to VSS, and the mirror's drain follows that node up to VDD over
  about 300 us, so lw_iref's gate line never sees a step. The conveyors' bias lines go to their
  off rails at the same time (PB to VDD, NB to VSS). IB_CC's own 20 nA from lw_iref is still sunk
  at NB while DONE, because lw_iref has no DONE input and NB cannot be left to float high, where the
  core's cascode bias diode would draw about 0.6 uA. The iq bench's monitoring current fell from
  0.344 to 0.284 uA at typical and from 0.727 to 0.591 uA at fast_hot, and the largest VREF step
  within 1 ms of DONE setting was 0.57 to 0.90 mV (iq and por, extracted core, 2026-12-25, the
  previous lw_mult against this one). The op bench then showed that ICHG was not fully off at
  fast_hot; see "ICHG stayed at 21 nA" below, which also moves these figures.
- **ICHG stayed at 21 nA while monitoring at fast_hot.** The op bench at the three corners
  (2026-12-25, extracted core) read ICHG 0.5 ms after release as 3.0 nA at typical, 4.2 nA at
  slow_cold and 21.5 nA at fast_hot, and at fast_hot it stayed there to the end of the run. A
  scratch copy of that run showed ICHG's node 8 mV below VDD, where a mirror in weak inversion
  still passes a quarter of its current, and SLOW stuck at 1.05 V: whatever leaks off SLOW,
  XMD1 and XMD2 draw ten times from ICHG. Three attempts, op at fast_hot each time:
  1. the nMOS that returns SLOW to VSS outside DONE made 0.15/4 um from 0.3/0.5 um: 14.4 nA;
  2. XMD1 and XMD2 five to seven times longer, and the ICHG pass switch and the hold buffer's
     tail switch 4 um long: 12.3 nA;
  3. the return switch made a pMOS, whose gate at VDD sits above SLOW while DONE: 1.7 nA 0.5 ms
     after release and under 0.5 nA after 2 ms, at every corner. But outside DONE that pMOS can
     take SLOW only down to |V_TP| and then leaves it with no DC path, so every operating point
     failed gmin and source stepping and fell back to a pseudo-transient: cc_loop at the
     crossings ran for more than 20 minutes where it had taken seconds, and the VREF step grew
     from 0.90 to 1.49 mV (por at fast_hot, 2026-12-25);
  4. the return switch made a stack of two 0.15/4 um nMOS, which holds SLOW at VSS outside DONE
     and leaks far less than one device while DONE: 5.6 nA at fast_hot from 1 ms after release
     on, and under 1 nA at slow_cold after 2 ms; cc_loop at fast_hot takes seconds again.

  The fourth stands, with the first two kept. It leaves about a tenth of ICHG flowing at
  fast_hot while monitoring, against the 66 nA that was dumped before (op at fast_hot,
  2026-12-25). The crossings and the 100-sample mismatch run in doc/verification.md were made
  before these four changes.
- **ramp_10ms stopped at the edges of the comparators' feedback inputs (extracted core,
  2026-12-25).** With the new filter the run stopped with 'timestep too small' at 8.02 ms at
  typical, as LOWOK began to rise, and, once LOWOK had an edge capacitor, at 2.07 ms at fast_hot,
  where ABV switched with VDD near 0.27 V. Both nodes feed a comparator's hysteresis device, so the
  loop regenerated with no capacitance in it. LOWOK, ABV and TRIP now carry 20 fF each, like the
  comparator outputs, and scratch copies of both decks then ran to the end.
- **GOOD dips 47 mV for under a nanosecond when DONE sets.** An earlier note here put the dip at
  0.1 V for a few microseconds and blamed the bias switch on IB_CC. A scratch copy of the por deck
  at typical, run to 2.2 ms with 0.2 us steps on the extracted core (2026-12-25), shows a 46.6 mV
  dip narrower than 1 ns, while VREF moves 0.48 mV and VDIV 1.25 mV. The path is the Miller
  charge of RESET_N's NAND: RSTB falls, and the gate-drain capacitance of the gate's GOOD input
  pulls GOOD down until lw_comp's output recovers. With GOOD fed to that input through an ideal
  buffer in the same copy the dip is 1.3 mV. The dip stays far from every gate's threshold, so it
  is left as it is.
- **hold_loop and cc_loop ran on ideal bias.** Both fed the hold buffer's tail or ICHG from an
  ideal 50 nA and IB from an ideal 20 nA, where lw_iref gives 42 to 66 nA of ICHG and 17 to 26 nA
  of IB_CC over the corners (op bench, 2026-12-25). They now take both from lw_iref through
  benches/iref_bias.inc, as ceq does. The lowest conveyor margin moved from 56.7 to 52.4 degrees
  at fast_hot (CI runs of 9c2d8a4 and 9b4f9a9) and the hold loop's from 58.3 to 56.9 degrees
  (hold_loop at three corners before and after, 2026-12-25), both above 45, on the extracted core.
- **The pedestal passed 5 mV in 5 of 100 mismatch samples.** In the 100-sample run of
  doc/verification.md (por at typical, commit 029e210) pedestal_first reached 5.94 mV and
  pedestal_second 5.09 mV. Read with its sign from the saved waveforms, the first pedestal was
  +2.84 mV on average (TMR above V0) with a spread of 1.53 mV. Two causes, from scratch copies
  (2026-12-25): a static offset of 0.6 mV with a spread of 1.63 mV (the buffer and its loads at
  their operating point, 100 seeds, schematic), and about 2 mV of motion at the end of the hold.
  V0 falls 5 mV in the 15 us after the supply's ramp ends while lw_iref settles, and the buffer
  follows it about 1.5 mV behind. Then the hold pair's gate charge pulls the V0 tap down by a
  millivolt as DIS falls, before the tap's 2.4 Mohm recharges it. Attempt 1 changes the V0 buffer
  and the tap together. The pair grows to 8/4 um and the sinks to 0.9/40 um, which cuts the
  static spread to 0.98 mV (same 100 seeds). The output copies are doubled, to 320 nA of sink and
  330 nA of pull-up at rest, and the crossover moves from 35 to 40 kHz to about 56 kHz, with phase
  margin 57 to 61 degrees (hold_loop, three corners, schematic of lw_mult). V0 carries 1 pF. The
  nominal pedestals fall to 0.76 to 1.77 mV at the three corners (por, extracted core,
  2026-12-25). In the 100-sample run of `make mismatch` on commit edcc270 the pedestals are at
  most 3.68 mV at power-up and 3.45 mV after the dropout (sample 40 for both), with means of 1.39
  and 1.17 mV, so the first attempt meets the row. Project rows now hold the pedestals of the ten
  mismatch samples that CI runs at typical.

### lw_mult_core layout

- **EXTBlock notches between resistor units (first DRC of the drawn core, EXTB.b in 118 places).**
  The rhigh PCell outlines each unit's EXTBlock with a step at the heads, and units at a 3.6 um
  pitch left slots under 0.31 um between them. One EXTBlock rectangle now covers the whole row, as
  pSD and nSD already did for the 0.04 um slots between the PCell's segments.
- **CCII2's capacitor stood 1.5 um from C_m's top plate (same run, TM1.b).** TopMetal1 needs
  1.64 um. The capacitor moved 0.4 um away, and a Metal5 strap still joins the two bottom plates.
- **C_eq falls to 231.5 pF at fast_hot.** The ceq bench (C_eq from the admittance at TMR at 10 Hz,
  ring closed, lw_mult's loads, TMR at 0.25, 0.35 and 0.45 V, 3.7 nA into C_m as on a nominal ramp)
  gives 307.6, 352.1 and 231.5 pF at typical, slow_cold and fast_hot on the extracted core
  (`signoff run signoff/lw_mult_core.toml`, 2026-12-25), against 278.8 to 377.2 pF. The schematic
  core gives 306.7 and 230.3 pF at typical and fast_hot, so the layout is not the cause. A scratch
  copy of the schematic with current probes (fast_hot, TMR at 0.35 V) shows R_k / R_n at 12.0 and
  Z2 at 1.015 of the R_n current, but only 77% of C_m's current reaching R_k. CCII1's Z nMOS
  (XMNZ) works at V_DS = 0.10 V, about 3.5 U_T at 70 C, where its output conductance is 13.8 nS at
  8.2 nA against R_k's 45 nS, so about a quarter of Z1's current returns through XMNZ instead of
  R_k. Three attempts on the bench side, all at fast_hot, none of which meets the row:
  1. the drawn core as it stands: 231.5 pF extracted, 230.3 pF schematic;
  2. the reading itself: C_eq is flat within 1% from 0.4 to 40 Hz at each level (schematic), so
     neither the frequency nor the feed is the cause;
  3. the corner's own bias and ramp, from the op bench at fast_hot on the extracted core (IB_CC
     26.3 nA, ICHG 65.7 nA, so about 5.4 nA into C_m): 259 pF (schematic). More C_m current raises
     B and helps (258.9, 268.1 and 276.2 pF at 5, 6 and 8 nA with the nominal bias), more bias
     hurts (226.7 and 223.2 pF at 26 and 32 nA with the nominal ramp).

  The layout keeps the schematic as it is, so the cure is left to the core's schematic: B must sit
  high enough for Z1's nMOS to saturate at 70 C (a larger V_R, which costs resistor area) or Z1
  needs an output that holds its drain higher. The whole circuit still meets its delay rows at
  fast_hot (por on the extracted core: 1.86 and 1.98 ms, 2026-12-25). The row stood in
  signoff/pending until the change in the next entry. These three attempts changed the bench and
  its reading, not the circuit, so they do not count as design attempts.
- **Z1 now reaches B through a pMOS cascode (design attempt 1, which meets the row).** In CCII1 the
  Z copies of MA and MB now meet at PZC, near 1 V, behind the same cascodes that serve X: XMPZC
  carries MA's copy as XMPXC does, and XMNZC holds NZ where XMNXC holds NX. A second pMOS cascode
  (XMPZD, its gate PD set by a 2/2 um diode stacked under XMWP) hands the difference to B, so no
  nMOS drain sits on B any more. We ruled out the other cures by analysis before simulating this
  one. A longer L does not help, because at V_DS = 0.1 V and 70 C what unsaturates the device is
  the exp(-V_DS / U_T) term, which no length changes: a DC sweep of one nMOS at fast_hot gives
  g_ds / I_D = 1.8 /V at L = 8, 16 and 30 um alike. Even fully saturated, the DIBL floor of 0.4 to
  0.6 /V still takes 4 nS at 8 nA. A smaller tail leaves too little over C_m's current at
  slow_cold (a 5.9 nA tail against 3 nA), and a larger V_R needs resistor area that the passive
  budget does not have (533 um^2 left). The change adds three devices and no current, and keeps
  the core's outline and its passive area (54,134 um^2). DRC and LVS are clean. Figures on the
  extracted core, 2026-12-25, C_eq from `signoff run signoff/lw_mult_core.toml` with the bench
  of the next entry, the rest from `signoff sim signoff/lode_warden.toml BENCH --corner C`
  (por with --samples 0, so the mismatch row was not run):

  | figure | typical | slow_cold | fast_hot |
  |---|---|---|---|
  | C_eq, pF (278.8 to 377.2) | 328.2 to 328.7 | 362.9 to 363.4 | 292.6 to 294.2 |
  | cc_loop pm1 / pm2, deg | 64.4 / 64.9 | 69.8 / 70.3 | 59.3 / 59.7 |
  | z2_sink z2_ratio_v0 | 0.997 | 0.978 | 1.051 |
  | por delay1 / delay2, ms | 1.76 / 1.86 | 2.05 / 1.86 | 1.68 / 1.79 |
  | dip delay_min, ms | 1.73 | 2.03 | 1.69 |
  | ramp_10us delay_loss, ms | 1.78 | 2.08 | 1.71 |

  With the loss at B gone the ring has more gain, so at fast_hot its crossover moves from 7 to
  10 kHz and its margin falls from 77.7 to 59.3 degrees (cc_loop, extracted core, before and after).
- **The ceq bench held the nominal bias and ramp at every corner.** It fed 20 nA of IB_CC and 50 nA
  of ICHG from ideal sources, where lw_iref gives 26.3 and 65.7 nA at fast_hot and 16.7 and 41.5 nA
  at slow_cold (op bench, 2026-12-25). lw_iref now supplies both in the bench, and the sink at the
  top of C_m is ICHG x 24 / 328, the share of ICHG that a ramp puts into C_m at every corner
  (the cap corner scales C_m and C_TMR alike). At fast_hot that is 4.8 nA, not the 5.4 nA taken in
  attempt 3 above, and the old core reads 248.7 to 251.0 pF there (schematic, scratch copy of the
  bench). The bench stops with an error if lw_iref has not started.
- **The old core's ramp did not follow its small-signal C_eq.** In por at fast_hot on the extracted
  old core, TMR rose from 0.25 to 0.45 V at 201 V/s, which is 326 pF at 65.7 nA, while the ceq bench
  read 231.5 pF. XMNX's drain sat at 0.144 V and XMNZ's at B = 0.105 V, so Z1 carried 0.40 nA (9%)
  more than X did (old core, schematic, bench of the entry above, at fast_hot). In a steady ramp
  the slope is set by the ratio of Z1's whole current to C_m's, 1.09 there, not by the
  small-signal 0.77 that the bench reads, so the old delay at fast_hot came out long. The new core's ramp
  gives 292.0 pF (same measure, por at fast_hot, extracted core) against 292.6 to 294.2 pF from the
  bench, and the fast_hot delay falls from 1.86 to 1.68 ms, closer to typical's 1.76 ms.


### Delay under mismatch

- **1 ms was only 4.1 sigma below the fast_hot delay.** On commit 1a6ff62 por at fast_hot gives
  1.549 ms (`signoff sim signoff/lode_warden.toml por --corner fast_hot --samples 0`, 2026-12-25,
  extracted core), and ten mismatch samples spread the first delay from 1.336 to 1.776 ms with a
  sigma of 0.134 ms (8.7%). To find the contributors we ran a short deck in scratch (power-up to
  DONE, about 13 s a run at fast_hot) that prints the delay and what it is made of: C_eq from the
  ramp's slope and a probe on ICHG, N = ITRIP / ICHG, the swing VTRIP - V0, the trip comparator's
  offset and the pedestal. The ten samples above come from it, on the extracted core with
  signoff's sample seeds.
  Each group was then left with its mismatch while every other kit device in scratch copies of the
  netlists got mm_ok=0, with the schematic core (--schematic), since the extracted netlist cannot
  be edited device by device. The resistors do not need the extraction here. The r3_cmc model
  divides smm_rsh by sqrt(W L), so the four 211.5 um pieces of an extracted rhigh unit, each with
  its own draw, spread exactly as the single schematic unit does (0.25% for 0.46 x 846 um).

  | group, mismatch on (20 samples at fast_hot, schematic) | sigma, % of the delay |
  |---|---|
  | every device | 9.63 |
  | CCII1 | 7.77 |
  | of which MNX and MNZ (X and Z nMOS copies) | 6.20 |
  | of which MPX and MPZ (X and Z pMOS copies) | 3.95 |
  | of which the pair and its loads / MNC, MPC and the tail / cascodes and their bias | 0.55 / 0.47 / 0.68 |
  | CCII2 | 3.19 |
  | of which the output mirror MO, MOC, MP | 2.47 |
  | of which the pair, its loads, second stage and tail / Z sink / standing sinks | 1.52 / 1.19 / 0.47 |
  | ICHG and ITRIP mirror fingers in lw_iref (N) | 0.87 |
  | lw_out (trip string and comparators) | 0.79 |
  | lw_mult (hold buffer, switches, bias) | 0.73 |
  | R_k and R_n | 0.21 |
  | the rest of lw_iref | 0.18 |
  | lw_div and lw_comp / every cap_cmim | 0.01 / 0.01 |

  Scratch runs of 2026-12-25 on commit 1a6ff62 (nominal 1.569 ms on the schematic core). The
  groups add up to 8.5% in quadrature against 9.6% with everything on. So the spread is the
  multiplier's own, and K's resistors take almost none of it.
- **Why CCII1's copies weigh so much.** The X and Z outputs repeat the pair's two currents and
  carry their difference, so a mismatch between the X and Z copies is a share of the standing
  current, not of C_m's current. Probes on the schematic during the ramp (no mismatch) read:

  | figure | slow_cold | typical | fast_hot |
  |---|---|---|---|
  | CCII1 tail, nA | 5.0 | 8.3 | 16.5 |
  | XMPX / XMNX, nA | 4.6 / 1.5 | 7.2 / 3.4 | 14.8 / 10.0 |
  | C_m's current, nA | 3.2 | 3.8 | 4.8 |

  At fast_hot the copies carry three and two times C_m's current. The tail grows about twice as
  fast as IB_CC from slow_cold to fast_hot. Part of that is the bias chain's copy XMB1 in lw_mult
  (L = 4 um), whose drain sits far above its diode's (attempt 1), and there the output copies
  together carry about 1.5 times the tail.
- **Attempt 1: the bias chain in lw_mult.** The attempts ran in scratch copies of 1a6ff62 with the
  short deck on the schematic, nominal unless a sample count is given (2026-12-25). XMB1 as a stack of two or four 4 um devices brought
  the fast_hot tail to 12.4 and 13.3 nA, but PB also sets CCII2's tail and both cascode lines, and
  C_eq at fast_hot fell to 288 to 290 pF, the delay to 1.515 and 1.529 ms (against 1.569 ms). A
  single 4/16 um device raised the tail to 27.6 nA instead, since its threshold is not that of the
  4 um diode. Not kept.
- **Attempt 2: larger copies on their old diodes.** MPX, MPZ, MNX and MNZ at 4/16 um with MPC and
  MNB still 2/8 um, and the tail at 1.4/10 um, shortened every nominal delay by 7 to 12% (1.459 ms
  at fast_hot). The long copies have another threshold than their diodes, so X rests some
  millivolts off TMR and the release moves K times that charge. The diodes must be drawn as their
  copies. Not kept.
- **Attempt 3 (kept): larger output mirrors and a narrower tail.** CCII1's tail is 1.4/10 um
  (about 6 nA at typical), and MPC, MPX, MPZ, MNB, MNX and MNZ are 4/16 um, four times the area at
  the same W/L. CCII2's output mirror MO, MP, MOC goes from 2/4 to 4/8 um. On the schematic, 20
  samples at fast_hot gave 6.43% with the mirrors at 3/12 um, 5.57% at 4/16 um and 4.95% with
  CCII2's mirror as well. The lower tail also moves the ring's crossover down, so cc_loop's margins
  rose rather than fell. The two 4/16 um groups made the rows of CCII1 reach x = 190 um, over the
  resistor row at 150.7 um, so each output mirror now has a row of its own with its cascodes. The
  core grows from 204.7 x 215.8 um to 204.7 x 223.6 um (45,697 um^2), and its passive area does not
  change. `make layout` and `make rules` pass, and `signoff run signoff/lw_mult_core.toml` ends
  SIGNOFF PASS with C_eq 327.8 to 328.5, 362.3 to 363.0 and 293.8 to 295.9 pF at typical,
  slow_cold and fast_hot. The planted pair fault's context was updated to the new row.
- **Result.** Figures from `signoff sim signoff/lode_warden.toml BENCH --corner C -j 3` on
  commit 67b179d, the model bench on 42d8f71 (2026-12-25), schematic blocks with the extracted
  lw_mult_core. The nominal
  delays are 3 to 7% shorter than before (1.549 ms at fast_hot on 1a6ff62, 2.245 ms at slow_cold
  in the README's run of bfc5df0), because the smaller tail lengthens CCII1's time constant and
  the ramp leads by more.

  | figure | typical | slow_cold | fast_hot |
  |---|---|---|---|
  | por delay1 / delay2, ms | 1.837 / 1.853 | 2.098 / 2.093 | 1.507 / 1.518 |
  | por pedestal1 / pedestal2, mV | 1.77 / 1.13 | 0.93 / 0.85 | 1.69 / 1.99 |
  | por start1 / start2, us | 28.7 / 28.3 | 35.5 / 35.3 | 22.1 / 21.4 |
  | por vref_step, mV | 0.76 | 0.57 | 1.32 |
  | iq i_delay / i_monitor, uA | 0.569 / 0.289 | 0.437 / 0.249 | 0.978 / 0.590 |
  | cc_loop pm1 / pm2, deg | 65.0 / 65.4 | 76.9 / 68.0 | 53.2 / 53.6 |
  | hold_loop pm, deg | 58.3 | 60.5 | 56.7 |
  | z2_sink z2_ratio_v0 | 0.997 | 0.979 | 1.051 |
  | iref_start ratio | 1.000 | 1.000 | 1.000 |
  | dip delay_min, ms | 1.830 | 2.080 | 1.439 |
  | ramp_10us delay_loss, ms | 1.857 | 2.104 | 1.527 |
  | ramp_10ms delay, ms | 1.871 | 2.103 | 1.501 |
  | brownout assert time, us | 6.2 | 2.6 | 3.9 |
  | model delay_err_pct / N | 2.15 / 0.9984 | 0.62 / 0.9986 | 4.05 / 0.9979 |
  | model tau of CCII1, us | 189 | 410 | 89 |

  With ten mismatch samples (por --samples 10), the delay is 1.748 to 1.908 ms at typical (sigma
  0.052 ms) and 1.427 to 1.550 ms at fast_hot (sigma 0.041 ms), with pedestals up to 2.50 mV and
  2.79 mV. At fast_hot 1 ms then lies 12.3 sigma below the nominal 1.507 ms, from 10 samples. These
  ten samples happen to sit close together. The scratch deck on the same extracted core with 20
  samples, whose first ten repeat por's to the digit, gives 1.341 to 1.640 ms and a sigma of
  0.070 ms (4.6%), so 1 ms lies 7.3 sigma below the nominal from 20 samples, against 1.336 to
  1.832 ms, sigma 0.143 ms and 3.8 sigma for the old core. We plan with the 20-sample figure. At
  slow_cold the ten samples give 1.95 to 2.21 ms, far from 4 ms (two of them read from the
  waveforms, see below). A por sample at fast_hot takes about 62 s on one core, for the
  old core and the new one alike (two runs side by side, 2026-12-25).

  What is left, on the schematic with 20 samples at fast_hot as above: every device 4.95%, CCII1
  3.42%, CCII2 2.42%, lw_mult 1.00%, N 0.89% and lw_out 0.82%.

  100 samples of por at fast_hot on the merged design (`make mismatch_fast_hot`, commit a77d73b,
  2026-12-26, extracted core) settle it: 1.366 to 1.719 ms, sigma 0.0788 ms (5.2%), so 1 ms lies
  6.4 sigma below the nominal 1.506 ms, and the pedestals reach 4.53 mV (Verification outside CI,
  "Mismatch, 100 samples at fast_hot").
- **por at slow_cold with mismatch fails its post in two of ten samples.** In samples 1 and 7 the
  rising threshold sits at the slow_cold supply itself, so GOOD rises only once VDD is flat at
  1.08 V. After the dropout's 10 us return GOOD rises a little before VDD reaches the level it had
  at the first rise, and the post finds no GOOD rise after that crossing. The circuit releases
  twice in both (1.953 and 1.969 ms, 2.152 and 2.177 ms from GOOD's rise, read from the
  waveforms). The post now looks for each GOOD rise from the last time the supply lay 0.1 V below
  the rising threshold that it read at power-up, and a unit case with GOOD rising before that
  crossing after the dropout holds it. The slow_cold samples were not run again on the old divider.
- **The model's C_TMR and C_m split failed at slow_cold with the new core.** The deck goes straight
  to gmin stepping, which the larger output mirrors made fail at slow_cold (every gmin and source
  step, then 'timestep too small'). A plain first Newton pass finds the point (44.05 and 26.13 pF).
  Elsewhere the plain pass meets a singular matrix on its way, which is why the AC decks skip it,
  so the split deck now runs it only as a second try.

### Delay model

The delay part of the model (model/delay.py, run by the model bench) builds the reset delay from
four block runs at the bench's corner and compares it with a 4 ms power-up of the whole circuit:

    t_d = t_start + C_eq (V_trip - V0) / ICHG + t_lag + t_out

ICHG, ITRIP, V0 and VTRIP come from lw_iref driving lw_out's string, with ICHG's node held at
0.35 V. C_eq is the ceq bench's fit at three TMR levels between V0 and VTRIP, averaged. The trip
point V_trip is TMR at DONE's rise in lw_out alone, with TMR ramped through VTRIP at ICHG / C_eq,
and the same run gives the start wait (GOOD to DIS) and the output delay (DONE to RESET_N). t_lag
is what a block transient of lw_iref, lw_mult_core and lw_mult takes from DIS falling to TMR at
V_trip, less the ramp term. We read the lag as CCII1's pole: once the ramp is steady the top of C_m
trails TMR by tau times the slope, so the ramp leads by tau K C_m / C_eq, and against K the lag is
scaled by K C_m / C_eq. Written with R_t = (VTRIP - V0) / ITRIP, the ramp term is
N (K C_m + C_TMR) R_t plus C_eq (V_trip - VTRIP) / ICHG for the comparator's own offset.

Figures from `signoff sim signoff/lode_warden.toml model --corner typical,slow_cold,fast_hot
--samples 0` (commit 617e9bd, 2026-12-25), on the extracted core with the other blocks'
schematics. The model's figures come from block runs, the delay it is judged against from the
whole circuit.

| figure | typical | slow_cold | fast_hot |
|---|---|---|---|
| model delay, ms | 1.931 | 2.224 | 1.608 |
| whole circuit's delay, ms | 1.901 | 2.245 | 1.551 |
| delay_err_pct (row model_delay, at most 10) | 1.61 | 0.92 | 3.68 |
| ICHG / ITRIP, nA | 51.06 / 50.98 | 42.16 / 42.10 | 66.09 / 65.95 |
| N (row mirror_ratio, 0.98 to 1.02) | 0.9984 | 0.9986 | 0.9979 |
| V0 / VTRIP / V_trip, V | 0.2072 / 0.5179 / 0.5192 | 0.1874 / 0.4685 / 0.4698 | 0.2432 / 0.6078 / 0.6043 |
| C_eq / C_TMR / C_m, pF | 328.5 / 40.06 / 23.98 | 363.2 / 44.05 / 26.40 | 296.0 / 36.10 / 21.58 |
| K_eff | 12.03 | 12.09 | 12.04 |
| ramp / lag, ms / us | 2.007 / -112.0 | 2.433 / -250.4 | 1.617 / -38.3 |
| tau of CCII1 from the lag, us | 128 | 285 | 44 |
| start wait, model / whole circuit, us | 36.1 / 28.7 | 41.7 / 35.5 | 29.2 / 19.4 |
| delay at K = 5, 15, 25, ms | 0.92, 2.36, 3.82 | 1.01, 2.73, 4.49 | 0.78, 1.96, 3.13 |

The model stops holding where the ring leaves its range. The drop on R_n during a ramp is
ICHG R_n K C_m / C_eq (122, 134 and 107 mV at K = 12), and below 100 mV the conveyors' offsets
pass 5% of ICHG: that sets the smallest K at 5, 4 and 8. CCII1's pair follows TMR up to about
0.65 V, 131, 180 and 46 mV above V_trip, and Z2 sinks fully from 0.18 V, 27, 7 and 63 mV below
V0. Neither depends on K. The upper end of K is set by the ring's stability (the cc_loop rows),
which the model does not cover.

Failures met while building the bench:

- **The start wait of lw_out alone is 6 to 7 us longer than the whole circuit's.** We first put
  this down to GOOD rising on a supply that is still ramping. The cause is the bench's own load.
  The bias and trip decks of model/delay.py add IREF_LOADS, whose XLOUT diode (W/L = 0.5/10 um)
  sits on IB_OUT beside lw_out's own bias diode (2/10 um), so lw_out runs on 80% of its bias and
  the LOWOK filter's 5 nA discharge takes 25% longer. With XLOUT left out of a copy of the trip
  deck the wait is 28.9, 35.5 and 22.0 us at typical, slow_cold and fast_hot, against 28.7, 35.5
  and 22.1 us in the whole circuit and 36.1, 41.7 and 29.2 us with XLOUT (schematic core, copies of
  the K = 12 decks named in the next entry). The model's decks now leave IB_OUT to lw_out alone
  (`signoff sim signoff/lode_warden.toml model --corner typical,fast_hot --samples 0`, 2026-12-25,
  extracted core): the start wait reads 28.9 and 22.0 us against the whole circuit's 28.7 and
  22.1 us, and delay_err_pct 1.11 and 3.06% at typical and fast_hot.
- **The model bench stopped at K = 8.** Its C_eq deck sank ICHG x 24/328 at the top of C_m, the
  share of K = 12, whatever K the core had, so at K = 8 it read 81.5 mV on R_n at typical (71.3 mV
  at fast_hot) where a ramp gives 115.3 mV, and smallest_k found no K up to 100 with 100 mV
  (scratch copies with R_k of 8 units, 2026-12-25, schematic core). The share now comes from the
  model's own fit: a first C_eq and split run at the K = 12 share give C_m / C_eq, and both run again
  at that share when it differs by more than 5%. The K = 8 copy then runs at typical and fast_hot
  (share 0.101, delay_err_pct 1.14 and 3.06%), and at K = 12 nothing is run twice.
- **At fast_hot TMR starts 8.5 mV higher and trips 2.8 mV lower in the whole circuit than in the
  block runs.** The swing is then 3.1% smaller. Traced in "The whole circuit against the block runs
  at fast_hot" below.
- **The first bias run went to a transient operating point at fast_hot.** lw_out held with GOOD
  high had its latches undecided, and gmin and source stepping both failed. Every transient deck of
  the model now starts from 0 V with uic and ramps the supply in 10 us, as a power-up does, and the
  bias run reads its figures over 130 to 150 us. Even the all-zero point met a singular matrix at
  an rppd node before gmin stepping recovered it, which the deck runner rightly treats as a failure.
- **C_TMR read 142 pF at fast_hot with the core's bias merely unfed.** The core multiplied on its
  leakage. Parking it as DONE does (PB at VDD, NB at VSS) gave a failed operating point at
  slow_cold, where every node of the unbiased core floats. Holding the top of C_m with 1 F read
  2.4 pF, because Z1 copies CCII1's output current whatever carries it. B held by 1 F stops the
  multiplication and gives C_TMR (40.06 pF at typical), and TMR held by 1 F gives C_m at the top
  of C_m (23.98 pF). The AC decks go straight to gmin stepping (noopiter), because the first
  Newton pass met a singular matrix at an inner node of R_n's extraction at some TMR levels.
- **The planted fault tests/faults/iref_itrip_finger_missing.patch** (ITRIP's mirror with four
  fingers) gives N = 0.7995, 0.7998 and 0.7992 at typical, slow_cold and fast_hot, so mirror_ratio
  fails at every corner, while model_delay still passes (1.74, 1.16 and 3.89%), because the model
  follows N. The whole circuit's delay falls to 1.51, 1.77 and 1.23 ms, inside the delay rows.
  Run on a patched copy of the worktree with the same command, 2026-12-25.

#### The whole circuit against the block runs at fast_hot

These figures come from the K = 12 runs of doc/verification.md ("Delay model against K"), por and
the model bench at fast_hot with the schematic core on commit 1a6ff62 (2026-12-25), and from
scratch copies of their decks with probes added. There the model gives 1.6293 ms and the whole
circuit 1.5690 ms. In the whole circuit GOOD rises at 78.2 us, with the supply at 1.03 V on its
100 us ramp (code 0001), and DIS clears at 100.3 us. TMR leaves at 0.2516 V and DONE rises with
TMR at 0.6015 V, where the model takes V0 = 0.2431 V from its bias run and 0.6043 V from its trip
run. Three causes account for it:

1. **V0 has not settled when DIS clears.** V0 reads 0.2506 V at DIS's fall and settles to
   0.2417 V within about 50 us, and VREF at DIS's fall is 3.5 mV above its final 0.4938 V. lw_iref and the
   trip string take tens of microseconds to settle once the supply stops rising, and fast_hot has
   both the earliest GOOD and the shortest filter wait (22 us). With a 10 us supply ramp V0 was
   still 0.2543 V when DIS cleared, 22 us after the ramp's end. So the comment on lw_out's filter,
   which says V0 has settled before DIS clears, does not hold at fast_hot. The buffer adds a
   pedestal of 1.0 mV, and TMR starts 8.5 mV above the model's V0. This is the circuit's own
   behaviour, which the model leaves out by reading V0 from a settled run.
2. **The hold buffer draws 0.41 nA from the V0 tap outside DIS.** XTIE joins the buffer's output
   to V0 outside DIS, and at fast_hot the sink switch XMSS, which is off, leaks 2.59 nA from that
   node. The gate current of XTIE itself (its gate at VDD) supplies 2.1 nA and V0 the other
   0.41 nA (ammeters in each branch of a copy of lw_mult_hold, 0.9 ms into the power-up). On R_0
   that is 1.5 mV, so V0 settles at 0.2417 V instead of 0.2431 V and VTRIP at 0.6064 V instead of
   0.6078 V, while ITRIP is 65.94 nA in both (op bench and the model's bias run). A 0.41 nA sink on
   V0 lowers the trip run's trip point by 1.5 mV.
3. **The model's trip run starves lw_out** (entry above). Its trip comparator switches 3.9 mV
   below VTRIP, against 5.1 mV without XLOUT and 5.05 mV in the whole circuit.

The lag run of the model with TMR starting at 0.2516 V, timed to 0.6015 V, takes 1.5498 ms from
DIS to the trip, against 1.5469 ms in the whole circuit, so the three causes close the account:

| part of the model's excess at fast_hot, K = 12 | us |
|---|---|
| start wait, lw_out on 80% of its bias | 7.1 |
| trip point 2.8 mV lower (1.5 mV from the V0 tap's leak, 1.1 mV from the comparator's bias) | 12.6 |
| TMR starting 8.5 mV above the model's V0 | 37.6 |
| rest, the lag run against the whole circuit | 3.0 |
| total (1.6293 against 1.5690 ms) | 60.3 |

None of the other suspects takes part. The extracted core gives the same V0 at DIS's fall (0.2506
V), start (0.2516 V) and trip point (0.6015 V) as the schematic in por at fast_hot. The supply is
the same 1.32 V through 10 ohm in every deck, ITRIP is the same, and the trim code acts only through
the moment GOOD rises. At typical the same causes are smaller: DIS clears 13.5 us after the ramp's
end with TMR at 0.2112 V against the model's 0.2072 V, the start wait differs by 7.4 us and the
whole circuit trips 0.5 mV higher, which together make about 30 us of the model's 29.5 us excess. At
slow_cold DIS clears 57 us after the ramp's end and TMR starts 0.7 mV above the model's V0. With
XLOUT left out of the bias and trip decks (a scratch copy of model/delay.py, model bench at the
three corners, same commit and date) delay_err_pct becomes 1.09, 0.65 and 3.06% at typical,
slow_cold and fast_hot, against 1.55, 0.27 and 3.84%, with the schematic core. On the extracted core
at fast_hot it becomes 3.06% against 3.84%. The fast_hot model delay falls by 12.3 us, and the two
causes left there are the circuit's.

#### The lag against K

The model writes the ring's lag as CCII1's pole. Once the ramp is steady the top of C_m trails TMR
by tau times the slope, and lag_of_k scales the lag measured at one K by K C_m / C_eq. The runs at
K = 8, 12 and 16 (doc/verification.md) show a second part. The trail at mid-ramp in the model's
lag runs (at K = 8 and 16 those with the C_m share of that K), TMR less the top of C_m, in mV:

| corner | K = 8 | K = 12 | K = 16 | tau, us | standing offset, mV |
|---|---|---|---|---|---|
| typical | 24.94 | 13.43 | 7.60 | 174 | 13.4 |
| slow_cold | 41.68 | 23.21 | 15.05 | 355 | 16.9 |
| fast_hot | 12.87 | 4.62 | 0.22 | 89 | 15.2 |

A straight line through K = 8 and 16 against the slope ICHG / C_eq predicts K = 12 within 0.3 mV
at typical and fast_hot and 1.2 mV at slow_cold. The trail is tau times the slope less a standing
offset V_os of 13 to 17 mV, by which CCII1's X sits above its Y when C_m carries no current
(15 mV at fast_hot in the cc_loop deck's operating point with no sink). The lead that the trail
gives the ramp, K C_m times the trail over ICHG, is then tau K C_m / C_eq less K C_m V_os / ICHG.
lag_of_k keeps the first term and leaves out the second, which grows in proportion to K. At
typical and K = 12 the two are 153 and 75 us. At fast_hot they nearly cancel (78 and 59 us), so
the bench's tau there (tau_us, 9.6 us at K = 12 and negative at K = 16) is not CCII1's pole. The
rest of the lag, after the first 50 mV of the ramp, follows the ramp (-1.1 to -1.2% of it at
typical, -2.5 to -4.0% at slow_cold, +0.6% at fast_hot), the large-signal ramp against the
small-signal C_eq, and lag_of_k scales it by K C_m / C_eq too. Between K = 8 and 16 the curve stays
within 25 us of the model re-run at each K. Beyond K = 16 the left-out term moves the curve by
about C_m V_os / ICHG a unit of K, 6 us at typical, an estimate from these fits that was not run.

### Comparator noise

The noise part of the model (model/noise.py) is an estimate from .noise, because ngspice's devices
are silent in transient. At each corner it first checks that one rppd unit of lw_iref
(0.5 x 1460 um) makes thermal noise: its output density between 100 Hz and 10 kHz, fed from a
current source, must be within 20% of 4kTR with R from the same run. Then lw_comp runs with lw_iref
supplying IB_CMP and VREF, and a bench-only feed holds GOOD at half the supply, which puts VDIV at
the comparator's own trip point. The output density at GOOD is divided by the comparator's
low-frequency gain and integrated from 1 Hz to 100 MHz, so the comparator's own response sets the
bandwidth. A second run with VREF from an ideal source at the same level gives the comparator
alone. The rms is taken to the supply through the slope of lw_div at the corner's nominal code
(benches/trim_code.inc) with GOOD high, and
Rice's formula gives the rate of false trips with the rail 15 mV above the falling threshold.

We met two simulator problems on the way, and neither is a fault of the circuit. DC sweeps of
lw_iref with lw_comp lost their first point to a failed gmin stepping, and repeated op runs of the
same deck met a singular matrix now and then (in lw_iref's rppd units), so the trip point is found
in the single op of the noise run. The first stage's output (D2 in lw_comp) was tried as the output
node first, but its low-frequency gain read 0.9, 36 and 73 at operating points a few microvolts
apart, depending on where OUT2 sat. We did not look for the cause. GOOD, held at mid-rail by the
feed, has the whole comparator in its linear range and a gain of 2.3 to 5.7 million.

| figure (model bench part noise) | typical | slow_cold | fast_hot |
|---|---|---|---|
| rppd density against 4kTR | +0.04% | +0.05% | +0.03% |
| trip point of VDIV, V | 0.5318 | 0.5712 | 0.4940 |
| input rms, VREF from lw_iref, uV | 419 | 334 | 321 |
| input rms, ideal VREF (lw_comp alone), uV | 66 | 66 | 70 |
| part from VREF, uV | 413 | 327 | 313 |
| lw_div slope dVDIV/dVDD at the threshold | 0.519 | 0.501 | 0.586 |
| falling threshold's rms at VDD, mV | 0.81 | 0.67 | 0.55 |
| f_rms, kHz | 21.3 | 20.5 | 27.2 |
| false trips 15 mV above the threshold, log10 per s | -70.6 | -105.6 | -158.8 |
| mean time between false trips, log10 years | 63 | 98 | 151 |

The figures come from `signoff sim build/noise.toml noise --corner C --samples 0`, a scratch
configuration with the locked corners and one command bench that ran the noise part alone, made
before the model bench existed. They were run at commit 6a605ec on 2026-12-25, on the schematics
of lw_iref, lw_comp and lw_div (the extracted core takes no part in these decks), without mismatch.
The model bench now runs the part (`python3 -m model.bench noise` runs it alone), and in the
`signoff run` of commit bfc5df0 it printed the same figures to the digits above.

VREF's own noise is 95 to 98% of the variance, so a quieter threshold would start in lw_iref, not
in the comparator. Only 10 to 17% of the variance lies below 1 kHz and about half lies above
10 kHz, up to the comparator's own bandwidth. Even so the falling
threshold moves by under 1 mV rms, against the specification's 45 mV window, and a false trip
15 mV above it is beyond any product life.

Note what these figures leave out. lw_div's own noise is not counted, because VDIV is driven by a
source. The slope is taken at code 1000, while the trimmed codes differ at each corner. Flicker
noise below 1 Hz is counted as threshold drift, not as noise. We use the divider's incremental
ratio, not the DC ratio VDIV / VDD (0.566, 0.558 and 0.581), because a small step at VDIV
corresponds to a supply step divided by the slope.

### Threshold model

model/threshold.py builds the threshold table from three block runs at the corner. A supply sweep
of lw_iref, with lw_comp on VREF and IB_CMP and the other outputs on diodes, gives VREF against
VDD. A sweep of lw_div alone at each of the 16 codes and both GOOD states gives VDIV / VDD. A slow
ramp of VDIV into lw_comp gives the input offset where GOOD switches, once falling and once rising.
Each threshold then solves vth = (VREF + V_os) / ratio with VREF and the ratio taken at vth itself,
because the self-biased stack's ratio moves with the supply. GOOD high selects the falling threshold
and GOOD low, which switches the HYS element into B2, the rising one. A table that is not monotonic
in code, or a rising threshold that is not above the falling one, stops the bench.

- **A DC sweep of VDIV did not converge at GOOD's edge.** With 0.1 mV and 20 uV steps, ngspice fell
  back to gmin stepping at the edge and reported it failed, and the block runner voids a run on such
  a line. VREF moves by about 70 uV as GOOD switches (0.53034 to 0.53041 V at typical). The offset
  now comes from a 5 V/s ramp of VDIV, which reads +0.03 mV (falling) and +0.12 mV (rising) at
  typical. A ramp five times faster moved the reading by 0.07 mV (scratch deck, outside signoff).
- **lw_out's trip string on ITRIP made the first point singular.** The four rppd segments that
  load ITRIP left a singular matrix at the first point of the comparator run. A diode load takes
  their place, since ITRIP's drain level does not reach VREF at DC.
- **slow_cold and fast_hot did not run at first.** At slow_cold the lw_div sweeps and at fast_hot
  the lw_iref sweep print gmin-stepping and singular-matrix warnings on their way to a solution,
  and the block runner stopped on any such line. Sweeping downward from 1.4 V and raising itl1 and
  itl2 to 500 did not help (`signoff sim build/threshold.toml threshold --corner
  typical,slow_cold,fast_hot`, scratch configuration, 2026-12-25). The runner now stops on error
  lines, aborts and 'timestep too small' only, and on a figure or data file that a deck fails to
  write. The model bench then ran at the three corners (`signoff sim signoff/lode_warden.toml model
  --corner typical,slow_cold,fast_hot`, 2026-12-25, the design of edcc270).

The model at typical (threshold bench of verify/trim_codes.toml, `make trim_codes`, 2026-12-25,
commit e2f7a8d, schematic lw_iref, lw_div and lw_comp):

| figure | model |
|---|---|
| VREF at the code-1000 falling threshold, V | 0.5303 |
| comparator offset, falling / rising, mV | 0.03 / 0.12 |
| falling / rising threshold at code 1000, V | 0.9396 / 0.9624 |
| hysteresis at code 1000, mV | 22.8 |
| trim step, mean / largest, mV | 15.7 / 20.6 (1.63% / 2.15% of 0.96 V) |
| range, code 0000 / 1111 from code 1000, % | +13.7 / -11.3 |
| code nearest 0.96 V | 0111 |

![thresholds against trim code](threshold_code.png)

The transistor side is the trim bench with the code forced at each of the 16 typical_codeNN corners
of verify/trim_codes.toml (`signoff sim verify/trim_codes.toml trim`, 2026-12-25, commit 3a1272b,
schematic blocks with the extracted lw_mult_core). Its falling and rising thresholds come from the
whole circuit on a 0.3 mV/us supply triangle. The model's rising threshold lies within 1.1 mV of
the transistors' at every code. Its falling threshold lies 3.4 to 7.9 mV above, largest at code
1010. The error grows by about 2 mV with TRIM3 and by about 1 mV with TRIM1, and the model's
hysteresis (22.4 to 26.6 mV) is 4.1 to 6.9 mV below the bench's (28.1 to 31.4 mV). This is in line
with "Hysteresis" under "Threshold after trim" above, where the triangle adds about 4 mV to the DC
hysteresis at typical because the stack settles slowly against the ramp. The reduced path's
falling ramp at 27 C agrees with the triangle within 0.23 mV, so the whole circuit's loading does
not explain the difference. The model picks code 0111 at typical where the trim search picks 0110
(0.9673 V). The figure above is drawn by tools/plot_trim.py from the two runs.

- **The trim step is not uniform at fast_hot.** The model bench's threshold table at fast_hot
  (`signoff run signoff/lode_warden.toml`, commit bfc5df0, 2026-12-25) has a 30.0 mV step from
  1011 to 1100 and only 1.2 mV from 0111 to 1000, against 12.5 to 20.6 mV at typical. The
  binary-weighted elements of lw_div do not scale alike at ff and 70 C. The trim search measures
  both neighbours of its guess, so it still picks the nearest code, and every sample lands within
  0.953 to 0.982 V. It was left as it was and stated in the datasheet, and later mended by the
  six-element stack ("The six-element stack" under "Threshold after trim"), whose steps at
  fast_hot lie within 0.74 to 1.17 of the mean, held by the rows trim_step_min and trim_step_max.
- **The divider sweeps took 5.5 minutes at slow_cold.** In the same run the 32 lw_div sweeps,
  0.6 to 1.4 V upward in 2 mV steps, fell back to a transient operating point at 385 points,
  where the stack near 0.6 V at ss and 0 C carries almost nothing, and the model bench took
  6.5 minutes at slow_cold against 1.3 at typical. Its planted fault reran it, so CI would have
  come close to 30 minutes. The sweeps now run downward from 1.36 to 0.68 V in 4 mV steps, which
  still covers code 1111 falling at fast_hot and code 0000 rising at slow_cold. A scratch copy of
  the slow_cold deck then took 28 s, with VDIV / VDD within 1e-5 of the old sweeps, and the model
  bench's threshold figures moved by under 0.02 mV at the three corners (`signoff sim
  signoff/lode_warden.toml model`, 2026-12-25).
