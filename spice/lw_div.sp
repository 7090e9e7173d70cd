* lw_div: four-element stack of diode-connected pMOS in their own wells, trim and hysteresis by switched width

* long-channel inverter for the static controls
.subckt lw_div_inv A Y VDD VSS
XMP Y A VDD VDD sg13_lv_pmos w=0.3u l=1u ; long L, leakage near 10 pA at ff, 70 C
XMN Y A VSS VSS sg13_lv_nmos w=0.3u l=1u ; long L, leakage near 10 pA at ff, 70 C
.ends

* In weak inversion the threshold is 2 VREF + n UT ln(S_b1 S_b2 / (S_t1 S_t2)), so every switched
* width moves it by a fixed step of n UT ln(ratio), about 18 mV a code at 27 C. The step is wider
* than 1.5% because VREF spreads by 8.6% with process and the trim must reach 0.96 V at fast_hot.
* Each width ratio is exp(0.6 k): 1.82 for one step, 3.32 for two, 11.0 for four. HYS is 2.45.
* An element with two controls holds a product of two ratios, so its steps stay independent.
.subckt lw_div VDD VSS TRIM3 TRIM2 TRIM1 TRIM0 GOOD VDIV

* controls
XI3 TRIM3 B3N VDD VSS lw_div_inv
XI2 TRIM2 B2N VDD VSS lw_div_inv
XI1 TRIM1 B1N VDD VSS lw_div_inv
XI0 TRIM0 B0N VDD VSS lw_div_inv
XIG GOOD GOODN VDD VSS lw_div_inv

* top element T1, VDD to N3: widened 11.0 by TRIM3 and 1.82 by TRIM0
XT1 N3 N3 VDD VDD sg13_lv_pmos w=1u l=8u ; unit element, L = 8 um holds the stack near 8 nA at 1.2 V and under 150 nA at fast_hot
XT1A N3 N3 ST1A VDD sg13_lv_pmos w=10.02u l=8u ; TRIM3 share of T1, 8 steps with B1
XT1B N3 N3 ST1B VDD sg13_lv_pmos w=0.82u l=8u ; TRIM0, one step
XT1C N3 N3 ST1C VDD sg13_lv_pmos w=8.24u l=8u ; product term of TRIM3 and TRIM0
XS1A ST1A B3N VDD VDD sg13_lv_pmos w=0.5u l=1u ; static switches: L = 1 um keeps the off leak far below the stack current, on drop under 1 mV
XS1B ST1B B0N VDD VDD sg13_lv_pmos w=0.5u l=1u
XS1C ST1D B3N VDD VDD sg13_lv_pmos w=0.5u l=1u
XS1D ST1C B0N ST1D VDD sg13_lv_pmos w=0.5u l=1u

* top element T2, N3 to VDIV: widened 11.0 by TRIM2
XT2 VDIV VDIV N3 N3 sg13_lv_pmos w=1.14u l=8u ; sets code 1000 about 65 mV below 2 VREF, so the rising threshold at slow_cold stays under 1.05 V
XT2A VDIV VDIV ST2A N3 sg13_lv_pmos w=11.42u l=8u ; TRIM2, four steps
XS2A ST2A B2N N3 N3 sg13_lv_pmos w=0.5u l=1u

* bottom element B2, VDIV to N1: widened 3.32 while TRIM1 is low and 2.45 while GOOD is low
XB2 N1 N1 VDIV VDIV sg13_lv_pmos w=0.6u l=8u ; unit element
XB2A DB2A N1 VDIV VDIV sg13_lv_pmos w=1.39u l=8u ; TRIM1 low, two steps
XB2H DB2H N1 VDIV VDIV sg13_lv_pmos w=0.87u l=8u ; hysteresis, about 27 mV at 27 C
XB2C DB2C N1 VDIV VDIV sg13_lv_pmos w=2.02u l=8u ; product term of TRIM1 low and GOOD low
XS3A DB2A B1N N1 VSS sg13_lv_nmos w=0.5u l=1u
XS3H DB2H GOODN N1 VSS sg13_lv_nmos w=0.15u l=0.13u ; minimum size: its gate charge lands on N1 at every GOOD edge
XS3C DB2C B1N SB2C VSS sg13_lv_nmos w=0.5u l=1u
XS3D SB2C GOODN N1 VSS sg13_lv_nmos w=0.15u l=0.13u ; minimum size, as XS3H
XS3X N1 GOOD N1 VSS sg13_lv_nmos w=0.15u l=0.13u ; dummy in antiphase: takes back the charge the two HYS switches put on N1

* bottom element B1, N1 to VSS: widened 11.0 while TRIM3 is low
XB1 VSS VSS N1 N1 sg13_lv_pmos w=0.6u l=8u ; unit element
XB1A DB1A VSS N1 N1 sg13_lv_pmos w=6.01u l=8u ; TRIM3 low, the other four steps of TRIM3
XS4A DB1A B3N VSS VSS sg13_lv_nmos w=0.5u l=1u

* GOOD kicks VDIV by about 15 mV the way it has just switched, so the comparator holds its decision
* while the slow stack settles to the HYS step (at slow_cold its time constant is tens of us)
XCK VDIV GOOD cap_cmim w=1.3u l=1.3u ; 2.5 fF against about 170 fF on VDIV

* compensation: the gate capacitance of the wide top devices would lift VDIV on a fast supply edge
XCC VDIV VSS cap_cmim w=6.7u l=6.7u ; 67 fF matches the capacitive ratio to the DC ratio near 0.5

* wire load estimates
CW1 N3 VSS 3f
CW2 N1 VSS 3f
CW3 VDIV VSS 3f
CW4 GOODN VSS 2f
.ends
