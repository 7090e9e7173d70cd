* lw_out: rppd trip string, starved pMOS-input comparators with hysteresis, NAND set-reset latches, push-pull driver

* logic gates, long channel for low leakage at fast_hot
.subckt lw_out_inv A Y VDD VSS
XMP Y A VDD VDD sg13_lv_pmos w=0.6u l=0.3u ; 2x nMOS width for a mid-rail trip
XMN Y A VSS VSS sg13_lv_nmos w=0.3u l=0.3u ; long L keeps leakage near 10 pA at ff, 70 C
.ends

.subckt lw_out_nand2 A B Y VDD VSS
XMPA Y A VDD VDD sg13_lv_pmos w=0.6u l=0.3u ; as lw_out_inv
XMPB Y B VDD VDD sg13_lv_pmos w=0.6u l=0.3u ; as lw_out_inv
XMNA Y A S VSS sg13_lv_nmos w=0.6u l=0.3u ; doubled for the two-high stack
XMNB S B VSS VSS sg13_lv_nmos w=0.6u l=0.3u ; doubled for the two-high stack
.ends

* current-starved inverter, for inputs that cross mid-rail slowly
.subckt lw_out_sinv A Y PB NB VDD VSS
XMPS P PB VDD VDD sg13_lv_pmos w=1u l=4u ; 5 nA limit, so a slow input draws no crowbar current
XMP Y A P VDD sg13_lv_pmos w=0.6u l=0.3u ; as lw_out_inv
XMN Y A N VSS sg13_lv_nmos w=0.3u l=0.3u ; as lw_out_inv
XMNS N NB VSS VSS sg13_lv_nmos w=1u l=10u ; 5 nA limit, half the IB_OUT diode
.ends

* current-starved NAND2, for the slow filter
.subckt lw_out_snand2 A B Y PB NB VDD VSS
XMPS P PB VDD VDD sg13_lv_pmos w=1u l=4u ; 5 nA limit, as lw_out_sinv
XMPA Y A P VDD sg13_lv_pmos w=0.6u l=0.3u ; as lw_out_nand2
XMPB Y B P VDD sg13_lv_pmos w=0.6u l=0.3u
XMNA Y A S VSS sg13_lv_nmos w=0.6u l=0.3u
XMNB S B N VSS sg13_lv_nmos w=0.6u l=0.3u
XMNS N NB VSS VSS sg13_lv_nmos w=1u l=10u ; 5 nA limit, as lw_out_sinv
.ends

* two-stage pMOS-input comparator, OUT high when INP is above INM
.subckt lw_out_cmp INP INM OUT FB PB NB VDD VSS
XMT T PB VDD VDD sg13_lv_pmos w=1u l=4u ; 5 nA tail, long L as the bias mirror
XM1 D1 INM T VDD sg13_lv_pmos w=4u l=2u ; large pair: offset under 5 mV against V1 - V0 = 25 mV
XM2 D2 INP T VDD sg13_lv_pmos w=4u l=2u ; large pair: offset under 5 mV against V1 - V0 = 25 mV
XM3 D1 D1 VSS VSS sg13_lv_nmos w=1u l=4u ; load mirror, long L for gain
XM4 D2 D1 VSS VSS sg13_lv_nmos w=1u l=4u ; load mirror, long L for gain
XM5 OUT D2 VSS VSS sg13_lv_nmos w=0.5u l=2u ; second stage gives the swing the pair cannot, long L against hot leakage
XM6 OUT PB VDD VDD sg13_lv_pmos w=1u l=4u ; 5 nA load, a discharged OUT stays low until biased
XM7 D2 FB H VSS sg13_lv_nmos w=0.3u l=1u ; positive feedback: FB, OUT buffered to a sharp edge, adds a sink on D2
XM8 H NB VSS VSS sg13_lv_nmos w=0.3u l=10u ; about 1.5 nA, 15 mV of hysteresis, so OUT snaps on a slow ramp
.ends
.subckt lw_out VDD VSS TMR ITRIP IB GOOD V0 DIS DONE RESET_N

* trip string VSS-R_0-V0-R_s-V1-R_t-ITRIP, 508 kohm a unit (2000 squares of rppd); ITRIP is VTRIP
XR0A VSS R01 VSS rppd w=0.5u l=1000u b=0 ; R_0, rppd like lw_iref's resistor so t_d = C_eq R_t
XR0B R01 R02 VSS rppd w=0.5u l=1000u b=0 ; R_0, 8 units give V0 = 0.2 V at 50 nA
XR0C R02 R03 VSS rppd w=0.5u l=1000u b=0 ; R_0
XR0D R03 R04 VSS rppd w=0.5u l=1000u b=0 ; R_0
XR0E R04 R05 VSS rppd w=0.5u l=1000u b=0 ; R_0
XR0F R05 R06 VSS rppd w=0.5u l=1000u b=0 ; R_0
XR0G R06 R07 VSS rppd w=0.5u l=1000u b=0 ; R_0
XR0H R07 V0 VSS rppd w=0.5u l=1000u b=0 ; R_0
XCV0 V0 VSS cap_cmim w=26u l=26u ; 1 pF, 2.4 us with the string: it takes the hold pair's gate charge at DIS's end, which moved V0 by a millivolt
XRS V0 V1 VSS rppd w=0.5u l=1000u b=0 ; R_s, V1 sits 25 mV above V0
XRTA V1 RT1 VSS rppd w=0.5u l=1000u b=0 ; R_t, 11 units and R_s give VTRIP - V0 = 0.3 V
XRTB RT1 RT2 VSS rppd w=0.5u l=1000u b=0 ; R_t
XRTC RT2 RT3 VSS rppd w=0.5u l=1000u b=0 ; R_t
XRTD RT3 RT4 VSS rppd w=0.5u l=1000u b=0 ; R_t
XRTE RT4 RT5 VSS rppd w=0.5u l=1000u b=0 ; R_t
XRTF RT5 RT6 VSS rppd w=0.5u l=1000u b=0 ; R_t
XRTG RT6 RT7 VSS rppd w=0.5u l=1000u b=0 ; R_t
XRTH RT7 RT8 VSS rppd w=0.5u l=1000u b=0 ; R_t
XRTI RT8 RT9 VSS rppd w=0.5u l=1000u b=0 ; R_t
XRTJ RT9 RT10 VSS rppd w=0.5u l=1000u b=0 ; R_t
XRTK RT10 ITRIP VSS rppd w=0.5u l=1000u b=0 ; R_t

* bias from IB_OUT
XMB0 IB IB VSS VSS sg13_lv_nmos w=2u l=10u ; 10 nA diode, long L keeps its VGS well above zero at fast_hot
XMB1 PB IB VSS VSS sg13_lv_nmos w=1u l=10u ; half copy, 5 nA
XMPB PB PB VDD VDD sg13_lv_pmos w=1u l=4u ; pMOS bias line for the comparator tails

* TRIP: TMR above VTRIP; a discharged output reads as not tripped
XCT TMR ITRIP NTRIP TRIP PB IB VDD VSS lw_out_cmp
XST NTRIP TRIPN PB IB VDD VSS lw_out_sinv
XIT TRIPN TRIP VDD VSS lw_out_inv

* LOWOK: TMR between V0 - 25 mV and V1; a discharged output reads as not yet reset
* The lower limit keeps DIS while the V0 buffer still charges TMR from 0 V at power-up.
XCL V1 TMR NLOW LOWOK PB IB VDD VSS lw_out_cmp
XCA TMR R07 NABV ABV PB IB VDD VSS lw_out_cmp
XSA NABV ABVN PB IB VDD VSS lw_out_sinv
XIA ABVN ABV VDD VSS lw_out_inv

* filter: LOWN is held at VDD while GOOD is low and falls at 5 nA once TMR is in the window. LOWOK
* rises only when LOWN is near VSS, so the wait is the whole swing, 20 to 36 us over the corners.
* TMR follows V0 as DIS clears, but V0 itself may still be settling from the supply's step: at
* fast_hot it is about 9 mV above its final level then, and the first delay is about 2% shorter.
XIL1 NLOW ABV LOWN PB IB VDD VSS lw_out_snand2
XCLD VDD LOWN cap_cmim w=9.65u l=9.65u ; 140 fF, returned to VDD so LOWN starts high at power-up
XMLR LOWN GOOD VDD VDD sg13_lv_pmos w=0.3u l=0.5u ; reset while GOOD is low
XMLS LS PB VDD VDD sg13_lv_pmos w=1u l=4u ; 5 nA, as lw_out_sinv
XMLP LOWOK LOWN LS VDD sg13_lv_pmos w=0.6u l=0.3u
XMLN LOWOK LOWN VSS VSS sg13_lv_nmos w=0.3u l=0.3u ; not starved: LOWOK stays low until LOWN is near VSS

* DIS latch, set while GOOD is low, cleared only once GOOD is high and TMR is back below V1
XND1 GOOD LOWOK DISRN VDD VSS lw_out_nand2
XND2 GOOD DISB DIS VDD VSS lw_out_nand2
XND3 DISRN DIS DISB VDD VSS lw_out_nand2
XIDN DIS DISN VDD VSS lw_out_inv

* DONE latch, set by TRIP outside DIS, cleared by DIS
XNE1 TRIP DISN DONESN VDD VSS lw_out_nand2
XNE2 DONESN DONEB DONE VDD VSS lw_out_nand2
XNE3 DISN DONE DONEB VDD VSS lw_out_nand2

* RESET_N = GOOD and DONE
XNR GOOD DONE RSTB VDD VSS lw_out_nand2
XMDP RESET_N RSTB VDD VDD sg13_lv_pmos w=1u l=0.3u ; drives 1 pF and an inv_1 in tens of ns
XMDN RESET_N RSTB VSS VSS sg13_lv_nmos w=0.5u l=0.3u ; holds RESET_N low down to VDD near 0.5 V

* edge capacitors: 20 fF slows each comparator's regeneration to tens of ns, which ngspice follows;
* with wire loads alone it stopped with 'timestep too small' at the trip at fast_hot
XCE1 NTRIP VSS cap_cmim w=3.65u l=3.65u
XCE2 TRIPN VSS cap_cmim w=3.65u l=3.65u
XCE3 NLOW VSS cap_cmim w=3.65u l=3.65u
XCE4 NABV VSS cap_cmim w=3.65u l=3.65u
XCE5 ABVN VSS cap_cmim w=3.65u l=3.65u
* the same on each comparator's feedback input: without them ramp_10ms stopped at LOWOK's rise
* (typical) and at ABV's edge near VDD = 0.27 V (fast_hot)
XCE6 LOWOK VSS cap_cmim w=3.65u l=3.65u
XCE7 ABV VSS cap_cmim w=3.65u l=3.65u
XCE8 TRIP VSS cap_cmim w=3.65u l=3.65u

* wire load estimates
CW1 NTRIP VSS 2f
CW2 NLOW VSS 2f
CW8 TRIPN VSS 2f
CW9 LOWN VSS 2f
CW14 NABV VSS 2f
CW15 ABVN VSS 2f
CW10 DISRN VSS 5f
CW11 DISB VSS 5f
CW12 DONESN VSS 5f
CW13 DONEB VSS 5f
CW3 DIS VSS 5f
CW4 DONE VSS 5f
CW6 ITRIP VSS 5f
CW7 RSTB VSS 2f
.ends
