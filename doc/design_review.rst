Design review
=============

The plan was reviewed before any circuit was drawn (cases R1 to R10), and a second reading of the
plan against the specification added C1 to C3. A review of the plan's top level before the
multiplier core was drawn added D1 to D4, a reading of the first whole-circuit waveforms added
P1 to P5, a reading of the design that first met every row added T1 to T4, static sweeps of
the thresholds added T5, and a reading of the supply current's window added T6. Each line names
the failing case, how bad it is, what the design does about it and the run that shows it. "Run exists" means the bench is in
signoff/lode_warden.toml; "passes" refers to the CI run named in the README, whose whole-circuit
benches simulate the extracted multiplier core. Corners are typical (tt), slow_cold (ss) and fast_hot (ff).

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 15 12

   * - id
     - failing case
     - severity
     - fix or reason for none
     - test or run
     - status
   * - R1
     - A delay set by ICHG against a threshold voltage or VDD spreads from 0.95 to 3.2 ms over the
       corners, because an rhigh reference moves ICHG by 0.68x to 1.68x.
     - fatal
     - V0 and VTRIP are taps of an rppd string carried by ITRIP, a copy of ICHG from the same
       mirror, and the reference resistor is rppd too, so t_d = C_eq R_t.
     - por at three corners; delay_mismatch; crossings outside CI
     - exists; passes at three corners (delay 1.55 to 2.25 ms, mismatch 1.73 to 2.08 ms, CI run of 9b4f9a9, extracted core); crossings in doc/verification.md (commit edcc270)
   * - R2
     - After release ICHG keeps pushing TMR up, CCII1 saturates and Z2 yanks TMR back through the
       Schmitt's lower trip, so RESET_N toggles at a steady supply.
     - fatal
     - The DONE latch in lw_out steers ICHG away from TMR and turns the conveyors' and the V0
       buffer's bias off until the next DIS.
     - iq after release; por, 6 ms of monitoring after each release (edges = 3)
     - exists; passes (edges = 3 at three corners, CI run of 9b4f9a9, extracted core)
   * - R3
     - TMR held at VSS leaves Z2 with no drain voltage, so the first 0.1 to 0.2 V run on C_TMR alone
       and cost about 0.44 ms.
     - serious
     - TMR is held at the pedestal V0 while DIS, through a buffer of the V0 tap. The review's idea
       of no switch on C_m was dropped for case C3: the top of C_m has its own switch to the same
       buffer, and CCII1 is a transconductor with no standing offset, so release leaves nothing to
       settle.
     - z2_sink (Z2 current against TMR, row z2_sink_at_pedestal); por
     - exists; passes (Z2 0.98 to 1.05 of the R_n current at TMR = V0, CI run of 9b4f9a9, extracted core)
   * - R4
     - With C_TMR = 5 pF the ring's flat loop gain C_eq/C_TMR leaves 0 to 30 degrees of margin.
     - serious
     - C_TMR is 40 pF (C_eq/C_TMR near 8), CCII1's C_m / g_m of about 200 us is the ring's dominant
       pole, node B (R_k's own capacitance) sits near 10 us and the conveyors' own loops cross near
       80 kHz. R_k and R_n return to VSS, so the V0 buffer stays out of the ring. The lag is a model
       term.
     - cc_loop at three corners, TMR at 0.2, 0.4 and 0.6 V, each conveyor's own loop and the ring
       broken at each conveyor; model (model_delay), whose lag term comes from a block transient
     - exists; passes (lowest margin 52.4 degrees, CI run of 9b4f9a9, extracted core, with the biases from lw_iref); the lag is -38 to -250 us and the model's delay is within 0.9 to 3.7% of the whole circuit's (signoff run of bfc5df0)
   * - R5
     - Width-made trim steps are PTAT, so a full-scale correction drifts 14 mV over temperature, and
       a binary search leaves a one-sided residue.
     - serious
     - The search takes the nearest code and measures both neighbours of it. The untrimmed spread
       is kept small so that full-scale trim is never needed.
     - trim at three corners with mismatch; codes 0000 and 1111 at the corner temperatures outside CI
     - exists; passes (vth_fall 0.955 to 0.982 V over 30 samples, CI run of 1c59b67, extracted core); forced codes in doc/verification.md
   * - R6
     - A self-biased stack's current grows exponentially with VDD and temperature (0.5 to 1.1 uA at
       fast_hot for 30 nA at typical), and starves at ss, 0 C, 0.91 V.
     - serious
     - The stack runs at 5 to 10 nA at typical.
     - iq at fast_hot; brownout at slow_cold
     - exists; passes (assert 2.1 to 3.3 us; 0.947 uA at fast_hot, stretch row; CI run of 1c59b67, extracted core)
   * - R7
     - lw_out took a bias that no block produced, so the Schmitt comparator never switched.
     - minor
     - lw_iref gives IB_OUT.
     - op (every bias branch of lw_iref during the delay and while monitoring)
     - exists; run at the three corners and at each crossing (doc/verification.md); every branch is present
   * - R8
     - An rhigh reference's current grows 68% at fast_hot and eats the stretch row's margin.
     - minor
     - rppd reference, conveyors off while monitoring.
     - iq at fast_hot
     - exists; met at 0.947 uA (stretch row, CI run of 1c59b67, extracted core)
   * - R9
     - Long transients in the trim search cost about 200 CPU-minutes a run.
     - minor
     - The search runs falling supply ramps of 2.2 ms on the threshold path alone (lw_iref, lw_div
       and lw_comp) and takes the nearest code in five to eight runs. Only the printed thresholds
       come from a 4.6 ms triangle on the whole circuit. Each bench's CPU time is in the README.
     - CI wall time
     - recorded: the CI run of 1c59b67 took 12.6 minutes on 8 cores (README)
   * - R10
     - V0 straight from its megohm tap settles in 100 us or more after DIS, so a 200 us dropout
       does not leave a clean start.
     - serious
     - TMR is held through a switch fed by a buffer of V0.
     - por's second delay at three corners; dip
     - exists; passes (second delay 1.55 to 2.21 ms, CI run of 9b4f9a9, extracted core); the 50 us dropout passes at the crossings (doc/verification.md)
   * - C1
     - A GOOD pulse of a few microseconds clears DONE, but DIS ends before TMR is back at V0 and the
       Schmitt output is still high, so DONE sets again at once and RESET_N pulses for 2 us.
     - fatal
     - DIS is a latch in lw_out. It is set while GOOD is low and cleared only when GOOD is high and
       a second comparator sees TMR below V1, a tap 25 mV above V0. DONE cannot set while DIS is high.
     - dip (2, 10 and 60 us dips, row restart_after_dip)
     - exists; passes (shortest delay after a dip 1.47 ms, CI run of 9b4f9a9, extracted core)
   * - C2
     - After a 10 us fall to 0 V, 200 us off and a 10 us ramp back, TMR keeps a few hundred
       millivolts while VTRIP is still charging, so DONE could set within microseconds.
     - fatal
     - The same DIS latch holds until TMR is below V1, and both comparators read a discharged
       output as "not yet", so neither clears DIS nor sets DONE before they are biased.
     - ramp_10us through both releases (rows delay_after_power_loss, function_power_loss)
     - exists; passes (delay after the power loss 1.57 to 2.22 ms, edges = 3, CI run of 9b4f9a9, extracted core)
   * - C3
     - A class-AB CCII1 with 1 nA of quiescent current leaves the top of C_m 120 mV high after 20 us
       of DIS, which cuts 0.7 ms from the next delay.
     - serious
     - As proposed: the top of C_m has its own switch to the buffered V0 while DIS. CCII1's X is the
       output of a transconductor that idles at balance while both of its inputs sit at V0, so it
       needs no disable and takes over without a step at release.
     - dip and por's second delay
     - exists; passes through dip and por's second delay (CI run of 9b4f9a9, extracted core)
   * - D1
     - With ITRIP off while DONE the string falls to 0 V and TMR is parked at 0 V, so the window
       comparator reads "at V0" and TRIP stays high at rest; a 2 us dip would clear DIS and set DONE
       again within microseconds.
     - fatal
     - ITRIP keeps running while DONE. ICHG is switched off through a slow edge and the conveyors'
       bias lines go to their off rails. IB_CC's 20 nA is still sunk at NB, because lw_iref has no
       DONE input (design notes, "ICHG was dumped").
     - dip at three corners (restart_after_dip); iq's monitoring state
     - exists; passes (shortest delay after a dip 1.47 ms, CI run of 9b4f9a9, extracted core); ICHG about 6 nA at fast_hot while monitoring, 66 nA before (op)
   * - D2
     - C_m as one cap_cmim of 16,002 um^2 breaks MIM.g (at most 5,625 um^2 for one MIM).
     - serious
     - C_m is four equal units in the schematic and the layout; C_TMR is five.
     - ``signoff run signoff/lw_mult_core.toml`` (drc)
     - exists; passes (zero DRC errors)
   * - D3
     - cc_loop and z2_sink built the multiplier from lw_mult's inner subcircuits, so after drawing
       they would still run the schematic.
     - serious
     - lw_mult_core has paired pins at each loop node, joined at the top level; both benches
       instantiate lw_mult_core and break between the pairs, so they run the extracted core.
     - cc_loop with and without --schematic
     - exists; the figures differ by 1.3 to 3.0 degrees (lowest margin 64.0, 73.2 and 52.4 degrees
       extracted against 65.8, 74.6 and 55.4 schematic at typical, slow_cold and fast_hot, commit
       1a6ff62, doc/verification.md). The fast_hot schematic run first stopped in the post, whose
       sign check read the phase of the dead ring at the first level (gain 1e-4); the post now
       judges that phase only where the gain reaches 1. On the enlarged output mirrors the
       extracted core gives 65.0, 76.9 and 53.2 degrees (CI run of 1c59b67)
   * - D4
     - Passives of 55,571 um^2 exceed a quarter of a plain cap_cmim of the same C_eq (54,667 um^2).
     - minor
     - The resistor row, dummies included, is 11,487 um^2.
     - device areas of the extracted core plus C_TMR, in the README
     - exists; 54,134 um^2 against 54,667 um^2
   * - P1
     - TMR started each delay from wherever the V0 buffer left it: 33 mV above V0 at power-up at
       typical, and at ss, 0 C, 1.32 V DIS cleared 0.4 ms late and the first delay was 2.55 ms
       against 2.03 ms.
     - serious
     - TMR and the top of C_m wait at the V0 tap while DONE; the hold buffer runs on ICHG while
       DIS with its load as the dominant pole; LOWOK waits for a full swing of its filter node.
       Against its offset under mismatch the buffer's pair and sinks were enlarged, its output
       copies doubled, and V0 carries 1 pF.
     - por (pedestal_first, pedestal_second and both on ten mismatch samples, start_first,
       start_second); hold_loop
       (hold_phase_margin); por with --at vdd=1.32 at slow_cold in the crossings
     - exists; passes (pedestals at most 1.77 mV at three corners and 3.12 mV over ten mismatch samples, starts at most 35.5 us, hold loop at least 56.9 degrees, CI run of 9b4f9a9, extracted core); ss, 0 C, 1.32 V and 100 samples (pedestals at most 3.68 mV) in doc/verification.md
   * - P2
     - The note on GOOD when DONE sets gave a 0.1 V dip lasting microseconds.
     - minor
     - The dip is 46.6 mV for under 1 ns, the Miller charge of RESET_N's NAND on its GOOD input;
       1.3 mV with an ideal buffer in front of that input. The note is corrected.
     - scratch copy of por at typical, extracted core, 2026-12-25 (design notes)
     - done
   * - P3
     - vth_fall reached 1.0003 V at fast_hot against 1.005 V, and hysteresis 48.4 mV against 50 mV.
     - serious
     - VREF's temperature coefficient at ff flattened, HYS a smaller ratio, code 1000 centred.
     - trim at three corners with ten samples (vth_fall, hysteresis_mismatch, vth_rise_mismatch)
     - exists; passes (vth_fall 0.953 to 0.982 V, hysteresis 29.7 to 42.4 mV over 30 samples, CI run of 9b4f9a9, extracted core); step 16 mV (1.65%), not 1.5%
   * - P4
     - ICHG was dumped into a diode while monitoring, not switched off.
     - serious
     - ICHG ends at a switch that opens through a slow edge of about 300 us.
     - iq (i_monitor_ua fell from 0.344 to 0.284 uA at typical); por (vref_step)
     - exists; passes (VREF step at most 1.32 mV, CI run of 9b4f9a9, extracted core); ICHG about 6 nA at fast_hot after release
   * - P5
     - op ran at typical only.
     - minor
     - op runs at the three corners and lists every bias branch of lw_iref.
     - op at three corners; op at each crossing
     - exists; the three corners and the crossings in doc/verification.md
   * - T1
     - The trim range sat off-centre: code 1000 was held low so that whole-circuit benches at code
       1000 released at slow_cold, so fast_hot's nominal code was 0001, four of its ten CI samples
       needed 0000, and the worst sample ended at 0.9822 V.
     - serious
     - Every whole-circuit deck runs its corner's nominal trimmed code (benches/trim_code.inc,
       from a trim run without mismatch), and lw_div's range is centred on the process spread.
     - trim at three corners with ten samples (row trim_code_position, 0.5 to 14.5)
     - exists; passes (code position 1.77 to 12.77 over 30 samples, codes 2 to 13, nominal 2.67,
       7.60 and 12.32, CI run of 1c59b67)
   * - T2
     - The trim steps were uneven at fast_hot (1.7 to 29 mV against 14 to 18 mV at typical),
       because the narrow top elements of the low codes reach moderate inversion at ff and 70 C.
     - serious
     - lw_div is a stack of six elements at about 0.15 V each, one control an element, with the
       trim devices in fingers under 5 um.
     - steps at three corners (rows trim_step_min and trim_step_max, 0.5 to 1.5 of the mean step)
     - exists; passes (0.74 to 1.25 of the mean, monotonic at every corner, CI run of 1c59b67)
   * - T3
     - The delay's mismatch spread at fast_hot (sigma 0.135 ms, 8.7%, ten samples) left 1 ms only
       4.1 sigma below the nominal.
     - serious
     - Runs with one group's mismatch at a time named CCII1's X and Z output copies (7.8%) and
       CCII2's output mirror (2.5%), with K's resistors at 0.2%. Those mirrors are 4/16 um and 4/8 um
       now, and CCII1's tail is narrower.
     - delay_mismatch (typical, ten samples); por with 100 samples at fast_hot outside CI
     - exists; passes (1.771 to 1.943 ms at typical, CI run of 1c59b67); 100 samples at fast_hot
       (commit a77d73b) give 1.366 to
       1.719 ms, sigma 0.079 ms (5.2%), so 1 ms is 6.4 sigma below the nominal (doc/verification.md)
   * - T4
     - The delay model was checked at K = 12 only, though it is a curve of delay against K.
     - minor
     - The whole circuit and the model were run at K = 8, 12 and 16 outside CI. The model bench
       takes C_m's share of ICHG from its own fit, so it runs at any K, and its lw_out decks no
       longer starve lw_out's bias.
     - por and model with R_k of 8, 12 and 16 units, schematic core (doc/verification.md)
     - done; the model re-run at each K is within 3.3%, the curve read from K = 12 within 3.5%
       except 9.5% at K = 8 and slow_cold
   * - T5
     - Static hysteresis at 0 C was 19.8 to 20.0 mV (tt, ss, ff).
     - serious
     - HYS ratio 2.0 became 2.5.
     - trim's DC sweeps (rows hysteresis_static_*)
     - exists; passes (24.2 to 27.6 mV at 0 C, CI run of e26f351)
   * - T6
     - iq averages after the delay's first 0.3 ms; over the whole delay fast_hot draws 1.06 uA.
     - minor
     - None; the stretch row gates nothing. The documents name the window.
     - iq at fast_hot, commit 9fefb56
     - stretch goal unmet at fast_hot
