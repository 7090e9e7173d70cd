* lw_div: six-element stack of diode-connected pMOS in their own wells, trim and hysteresis by switched width

* long-channel inverter for the static controls
.subckt lw_div_inv A Y VDD VSS
XMP Y A VDD VDD sg13_lv_pmos w=0.3u l=1u ; long L, leakage near 10 pA at ff, 70 C
XMN Y A VSS VSS sg13_lv_nmos w=0.3u l=1u ; long L, leakage near 10 pA at ff, 70 C
.ends

* In weak inversion the threshold is 2 VREF + n UT ln(S_B1 S_B2 S_B3 / (S_T1 S_T2 S_T3)), so every
* switched width moves it by a fixed step, about 17 mV a code at 27 C. Six elements keep each
* V_SG near 0.15 V, deep enough in weak inversion at fast_hot that the steps stay even. Each
* element has one control. TRIM3 is split between T1 and B1 so that no element spans more than
* a ratio of ten. The ratios are tuned on the step bench, not taken from the ideal powers.
* A finger of sg13_lv_pmos wider than about 15 um carries far less current than its width says in
* this model, so the trim devices are split into fingers under 5 um.
.subckt lw_div VDD VSS TRIM3 TRIM2 TRIM1 TRIM0 GOOD VDIV

* controls
XI3 TRIM3 B3N VDD VSS lw_div_inv
XI2 TRIM2 B2N VDD VSS lw_div_inv
XI1 TRIM1 B1N VDD VSS lw_div_inv
XI0 TRIM0 B0N VDD VSS lw_div_inv
XIG GOOD GOODN VDD VSS lw_div_inv

* top element T1, VDD to N5: widened 10.5 by TRIM3
XT1 N5 N5 VDD VDD sg13_lv_pmos w=4.11u l=2.5u ; unit top element, sets the centre of the range
XT1A N5 N5 ST1A VDD sg13_lv_pmos w=39u l=2.5u ng=8 ; TRIM3 share of T1, 9.5 units in 4.9 um fingers
XS1A ST1A B3N VDD VDD sg13_lv_pmos w=0.15u l=0.5u ; static switches are small: an nMOS switch's gate leak of 10 pA bent the steps at slow_cold

* top element T2, N5 to N4: widened 9.1 by TRIM2
XT2 N4 N4 N5 N5 sg13_lv_pmos w=4.11u l=2.5u ; unit top element
XT2A N4 N4 ST2A N5 sg13_lv_pmos w=33.3u l=2.5u ng=7 ; TRIM2, 8.1 units in 4.8 um fingers
XS2A ST2A B2N N5 N5 sg13_lv_pmos w=0.15u l=0.5u ; as XS1A

* top element T3, N4 to VDIV: widened 3.02 by TRIM1
XT3 VDIV VDIV N4 N4 sg13_lv_pmos w=4.11u l=2.5u ; unit top element
XT3A VDIV VDIV ST3A N4 sg13_lv_pmos w=8.3u l=2.5u ng=2 ; TRIM1, 2.02 units
XS3A ST3A B1N N4 N4 sg13_lv_pmos w=0.15u l=0.5u ; as XS1A

* bottom element B3, VDIV to N2: widened 2.5 while GOOD is low
XB3 N2 N2 VDIV VDIV sg13_lv_pmos w=2.23u l=2.5u ; unit bottom element, L = 2.5 um for settling at slow_cold, where the stack carries 60 pA at the threshold
XB3H DB3H N2 VDIV VDIV sg13_lv_pmos w=3.35u l=2.5u ; hysteresis n U_T ln 2.5: 24 to 28 mV at 0 C and 31 to 36 mV at 70 C at DC, 32 to 41 mV on the trim bench's 0.3 mV/us triangle (CI run of fb2a950); a ratio of 2.0 gave under 20 mV at 0 C
XS6H DB3H GOODN N2 VSS sg13_lv_nmos w=0.15u l=0.13u ; minimum size: its gate charge lands on N2 at every GOOD edge
XS6X N2 GOOD N2 VSS sg13_lv_nmos w=0.15u l=0.13u ; dummy in antiphase: takes back the charge the HYS switch puts on N2

* bottom element B2, N2 to N1: widened 1.74 while TRIM0 is low
XB2 N1 N1 N2 N2 sg13_lv_pmos w=2.23u l=2.5u ; unit bottom element
XB2A DB2A N1 N2 N2 sg13_lv_pmos w=1.65u l=2.5u ; TRIM0 low, one step
XS5A DB2A B0N N1 VSS sg13_lv_nmos w=0.15u l=0.5u ; small, its gate leak lands on N1, where the stack carries tens of pA at slow_cold

* bottom element B1, N1 to VSS: widened 10.5 while TRIM3 is low
XB1 VSS VSS N1 N1 sg13_lv_pmos w=2.23u l=2.5u ; unit bottom element
XB1A DB1A VSS N1 N1 sg13_lv_pmos w=21.1u l=2.5u ng=5 ; TRIM3 low, the other half of TRIM3
XS4A DB1A B3N VSS VSS sg13_lv_nmos w=0.15u l=0.5u ; as XS5A

* GOOD kicks VDIV the way it has just switched, so the comparator holds its decision while the
* slow stack settles to the HYS step (at slow_cold its time constant is tens of us)
XCK VDIV GOOD cap_cmim w=1.5u l=1.5u ; 3.4 fF

* No capacitor from VDIV to VSS: 13.5 fF there held VDIV up after a 0.4 V supply step at ss, 0 C
* and 1.32 V, and RESET_N took 53 us to assert. Without it GOOD still rises after the DC threshold
* on the power-up ramps, because the stack lags.

* wire load estimates; the 1 fF on each switch node also let ramp_10ms run at fast_hot, which
* stopped with 'timestep too small' without them
CW1 N5 VSS 3f
CW2 N4 VSS 3f
CW3 N2 VSS 3f
CW4 N1 VSS 3f
CW5 VDIV VSS 3f
CW6 GOODN VSS 2f
CW7 ST1A VSS 1f
CW8 ST2A VSS 1f
CW9 ST3A VSS 1f
CW10 DB3H VSS 1f
CW11 DB2A VSS 1f
CW12 DB1A VSS 1f
.ends
