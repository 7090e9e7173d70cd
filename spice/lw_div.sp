* lw_div: four-element stack of diode-connected pMOS in their own wells, trim and hysteresis by switched width

* long-channel inverter for the static controls
.subckt lw_div_inv A Y VDD VSS
XMP Y A VDD VDD sg13_lv_pmos w=0.3u l=1u ; long L, leakage near 10 pA at ff, 70 C
XMN Y A VSS VSS sg13_lv_nmos w=0.3u l=1u ; long L, leakage near 10 pA at ff, 70 C
.ends

* In weak inversion the threshold is 2 VREF + n UT ln(S_b1 S_b2 / (S_t1 S_t2)), so every switched
* width moves it by a fixed step of n UT ln(ratio), 16 mV a code (1.65%) at 27 C. Ideal ratios
* would be 1.61 for one step, 2.58 for two and 6.6 for four, but the larger ratios lose up to a
* fifth of their weight at typical and fast_hot, so TRIM1, TRIM2 and TRIM3 use 2.88, 8.50 and
* 9.59 to keep the steps even. HYS is 2.25. An element with two controls holds a product of two
* ratios, so its steps stay independent.
.subckt lw_div VDD VSS TRIM3 TRIM2 TRIM1 TRIM0 GOOD VDIV

* controls
XI3 TRIM3 B3N VDD VSS lw_div_inv
XI2 TRIM2 B2N VDD VSS lw_div_inv
XI1 TRIM1 B1N VDD VSS lw_div_inv
XI0 TRIM0 B0N VDD VSS lw_div_inv
XIG GOOD GOODN VDD VSS lw_div_inv

* top element T1, VDD to N3: widened 9.59 by TRIM3 and 1.61 by TRIM0
XT1 N3 N3 VDD VDD sg13_lv_pmos w=1.65u l=8u ; unit element, L = 8 um holds the stack near 8 nA at 1.2 V and under 150 nA at fast_hot
XT1A N3 N3 ST1A VDD sg13_lv_pmos w=14.17u l=8u ; TRIM3 share of T1, 8 steps with B1
XT1B N3 N3 ST1B VDD sg13_lv_pmos w=1u l=8u ; TRIM0, one step
XT1C N3 N3 ST1C VDD sg13_lv_pmos w=8.57u l=8u ; product term of TRIM3 and TRIM0
XS1A ST1A B3N VDD VDD sg13_lv_pmos w=0.5u l=1u ; static switches: L = 1 um keeps the off leak far below the stack current, on drop under 1 mV
XS1B ST1B B0N VDD VDD sg13_lv_pmos w=0.5u l=1u
XS1C ST1D B3N VDD VDD sg13_lv_pmos w=0.5u l=1u
XS1D ST1C B0N ST1D VDD sg13_lv_pmos w=0.5u l=1u

* top element T2, N3 to VDIV: widened 8.50 by TRIM2
XT2 VDIV VDIV N3 N3 sg13_lv_pmos w=2u l=8u ; sets code 1000 about 125 mV below 2 VREF, so the rising threshold at slow_cold stays near 1.05 V
XT2A VDIV VDIV ST2A N3 sg13_lv_pmos w=15u l=8u ; TRIM2, four steps
XS2A ST2A B2N N3 N3 sg13_lv_pmos w=0.5u l=1u

* bottom element B2, VDIV to N1: widened 2.88 while TRIM1 is low and 2.25 while GOOD is low
XB2 N1 N1 VDIV VDIV sg13_lv_pmos w=0.6u l=13u ; unit element, long so that the top elements stay near unit width
XB2A DB2A N1 VDIV VDIV sg13_lv_pmos w=1.125u l=13u ; TRIM1 low, two steps
XB2H DB2H N1 VDIV VDIV sg13_lv_pmos w=0.75u l=13u ; hysteresis, about 26 mV at typical and 37 mV at fast_hot in a DC sweep
XB2C DB2C N1 VDIV VDIV sg13_lv_pmos w=1.41u l=13u ; product term of TRIM1 low and GOOD low
XS3A DB2A B1N N1 VSS sg13_lv_nmos w=0.5u l=1u
XS3H DB2H GOODN N1 VSS sg13_lv_nmos w=0.15u l=0.13u ; minimum size: its gate charge lands on N1 at every GOOD edge
XS3C DB2C B1N SB2C VSS sg13_lv_nmos w=0.5u l=1u
XS3D SB2C GOODN N1 VSS sg13_lv_nmos w=0.15u l=0.13u ; minimum size, as XS3H
XS3X N1 GOOD N1 VSS sg13_lv_nmos w=0.15u l=0.13u ; dummy in antiphase: takes back the charge the two HYS switches put on N1

* bottom element B1, N1 to VSS: widened 9.59 while TRIM3 is low
XB1 VSS VSS N1 N1 sg13_lv_pmos w=0.6u l=13u ; unit element, as B2
XB1A DB1A VSS N1 N1 sg13_lv_pmos w=5.15u l=13u ; TRIM3 low, the other four steps of TRIM3
XS4A DB1A B3N VSS VSS sg13_lv_nmos w=0.5u l=1u

* GOOD kicks VDIV by about 8 mV the way it has just switched, so the comparator holds its decision
* while the slow stack settles to the HYS step (at slow_cold its time constant is tens of us)
XCK VDIV GOOD cap_cmim w=1.5u l=1.5u ; 3.4 fF against about 390 fF on VDIV

* compensation: the gate capacitance of the wide top devices would lift VDIV on a fast supply edge
XCC VDIV VSS cap_cmim w=7.4u l=7.4u ; 82 fF matches the capacitive ratio to the DC ratio near 0.52

* wire load estimates
CW1 N3 VSS 3f
CW2 N1 VSS 3f
CW3 VDIV VSS 3f
CW4 GOODN VSS 2f
.ends
