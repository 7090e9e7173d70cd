# Design notes

Each entry is a failure met while building the circuit, with its cause and the fix, followed by the
places where the design left the plan. Figures here are from schematic simulations of single blocks
or of the whole circuit, named where they are given.

## Changes to the plan

- **ICHG steering lives in lw_mult.** The plan lets DONE steer ICHG away from TMR but gives no block
  a port for it. lw_mult gets an ICHG input and passes it to TMR only while neither DIS nor DONE is
  high; the top level wires lw_iref's ICHG there.
- **DIS is a latch, and lw_out has a second comparator.** With DIS = not GOOD, a GOOD pulse of a few
  microseconds restarts the timer from a TMR still near VTRIP (review case C1), and after a brief
  power loss DONE can set before VTRIP exists (C2). The trip string gets a tap V1 one unit (25 mV)
  above V0. DIS is set while GOOD is low and cleared only when GOOD is high and TMR is below V1.
- **VREF is built on a pMOS V_SG.** An nMOS V_GS plus the PTAT drop is flat in temperature only near
  0.37 to 0.42 V with this kit's low nMOS threshold. A pMOS diode in its own well is flat near
  0.50 V with R2/R1 = 3/4.
- **lw_iref's core has a cascode.** See the VREF entry below.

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
  abstol=1e-14 (nanoampere branches need an absolute current tolerance far below the default 1 pA).
  reltol=1e-4 alone still gave a DONE 1.2 ms early at typical.
- **The comparator output sagged at fast_hot.** The second-stage nMOS (W/L = 1/1) leaked enough at
  70 C against its 5 nA load to hold the output at 0.97 V of 1.32 V, too low for the starved
  inverter after it. A longer device (0.5/2) restores the swing.
