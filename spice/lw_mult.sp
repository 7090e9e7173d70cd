* lw_mult: metamutator capacitance multiplier, CCII+ and CCII- on C_m, R_k and R_n, with a V0 hold buffer

* first conveyor: Y = TMR, X drives the top of C_m, Z sources the copy of X's current into B
* A transconductor charges C_m, so X follows Y with one pole, C_m / gm, and no standing offset.
* Z repeats both output mirrors, so the tail's standing current cancels at B.
.subckt lw_mult_ccii1 VDD VSS Y X Z PB
XMT T PB VDD VDD sg13_lv_pmos w=2u l=10u ; 8 nA tail, twice the C_m current of a nominal ramp
XMA DA X T VDD sg13_lv_pmos w=4u l=2u ; pMOS pair, TMR from 0.15 to 0.65 V
XMB DB Y T VDD sg13_lv_pmos w=4u l=2u ; pMOS pair, TMR from 0.15 to 0.65 V
XMNA DA DA VSS VSS sg13_lv_nmos w=2u l=8u
XMNB DB DB VSS VSS sg13_lv_nmos w=2u l=8u
XMNC DC DA VSS VSS sg13_lv_nmos w=2u l=8u
XMPC DC DC VDD VDD sg13_lv_pmos w=2u l=8u
XMPX X DC VDD VDD sg13_lv_pmos w=2u l=8u ; X sources the current of MA
XMNX X DB VSS VSS sg13_lv_nmos w=2u l=8u ; X sinks the current of MB
XMPZ Z DC VDD VDD sg13_lv_pmos w=2u l=8u ; Z repeats both
XMNZ Z DB VSS VSS sg13_lv_nmos w=2u l=8u ; Z repeats both
CW1 T VSS 2f
CW2 DA VSS 2f
CW3 DB VSS 3f
CW4 DC VSS 2f
.ends

* second conveyor: Y = B, X drives R_n, Z sinks the copy of X's current from TMR
* The pair's output can rise only to its tail, about 0.5 V, so an nMOS stage and a pMOS mirror drive X.
.subckt lw_mult_ccii2 VDD VSS Y X Z PB
XMT T PB VDD VDD sg13_lv_pmos w=1.25u l=10u ; 5 nA tail
XMA DA X T VDD sg13_lv_pmos w=4u l=2u ; pMOS pair, inputs from 0 to 0.2 V
XMB DB Y T VDD sg13_lv_pmos w=4u l=2u ; pMOS pair, inputs from 0 to 0.2 V
XMNA DA DB VSS VSS sg13_lv_nmos w=1u l=4u ; mirror load, diode on the Y side
XMNB DB DB VSS VSS sg13_lv_nmos w=1u l=4u ; mirror load, diode on the Y side
XMG DP DA VSS VSS sg13_lv_nmos w=0.5u l=4u ; second stage, long so that its leak at ff, 70 C stays near 1 nA
XMP DP DP VDD VDD sg13_lv_pmos w=4u l=8u ; output mirror diode, 1:1 so that the stage-2 leak is not multiplied
XMO X DP VDD VDD sg13_lv_pmos w=4u l=8u ; output, up to 60 nA into R_n, long L so that its copy matches
XMOC ZP DP VDD VDD sg13_lv_pmos w=4u l=8u ; copy of the output current
XMZD ZP ZP VSS VSS sg13_lv_nmos w=2u l=8u ; Z mirror diode
XMZ Z ZP VSS VSS sg13_lv_nmos w=2u l=8u ; Z sink, long L so that it holds at TMR = V0
XCC DA VSS cap_cmim w=12u l=12u ; 216 fF sets the follower's pole far above the ring's
CW1 T VSS 2f
CW2 DB VSS 2f
CW3 DP VSS 3f
CW4 ZP VSS 3f
.ends

* V0 buffer: pMOS pair, nMOS common-source sink, 10 nA pull-up, 200 nA more while DIS
* It holds TMR and the top of C_m at V0 while DIS, and is the return node of R_k and R_n.
.subckt lw_mult_hold VDD VSS IN OUT PB DISN
XMT T PB VDD VDD sg13_lv_pmos w=2.5u l=10u ; 10 nA tail
XMA DA OUT T VDD sg13_lv_pmos w=4u l=2u ; pMOS pair at 0.2 V
XMB DB IN T VDD sg13_lv_pmos w=4u l=2u ; pMOS pair at 0.2 V
XMNA DA DA VSS VSS sg13_lv_nmos w=1u l=4u ; mirror load
XMNB DB DA VSS VSS sg13_lv_nmos w=1u l=4u ; mirror load
XMS OUT DB VSS VSS sg13_lv_nmos w=4u l=0.5u ; sink: the resistors' 50 nA, and 64 pF from VTRIP to V0 within 20 us
XMU OUT PB VDD VDD sg13_lv_pmos w=2.5u l=10u ; 10 nA standing pull-up
XMUS UB DISN VDD VDD sg13_lv_pmos w=2u l=0.5u
XMUD OUT PB UB VDD sg13_lv_pmos w=10u l=2u ; 200 nA more while DIS, to charge from 0 V at power-up
XCC DB OUT cap_cmim w=45u l=45u ; 3 pF Miller capacitor, the load is 64 pF while DIS
CW1 T VSS 2f
CW2 DA VSS 2f
CW3 UB VSS 2f
.ends

.subckt lw_mult VDD VSS ICHG TMR V0 DIS DONE IB

* control: RUN = not DIS and not DONE
XNRP1 RS DIS VDD VDD sg13_lv_pmos w=0.6u l=0.5u
XNRP2 RUN DONE RS VDD sg13_lv_pmos w=0.6u l=0.5u
XNRN1 RUN DIS VSS VSS sg13_lv_nmos w=0.3u l=0.5u
XNRN2 RUN DONE VSS VSS sg13_lv_nmos w=0.3u l=0.5u
XIRP RUNN RUN VDD VDD sg13_lv_pmos w=0.6u l=0.5u
XIRN RUNN RUN VSS VSS sg13_lv_nmos w=0.3u l=0.5u
XIDP DISN DIS VDD VDD sg13_lv_pmos w=0.6u l=0.5u
XIDN DISN DIS VSS VSS sg13_lv_nmos w=0.3u l=0.5u

* bias from IB_CC, off while DONE
XMB0 IB IB VSS VSS sg13_lv_nmos w=4u l=4u ; 20 nA diode, a copy of W/L 0.1 gives 2 nA
XMBD IB DONE VSS VSS sg13_lv_nmos w=0.3u l=0.5u ; takes the bias away after release
XMB1 PBD IB VSS VSS sg13_lv_nmos w=1u l=4u ; 5 nA into the pMOS bias diode
XMB2 PBD PBD VDD VDD sg13_lv_pmos w=1.25u l=10u ; pMOS bias line PB

* charge current: into TMR while RUN, else to VSS
XMCT TMR RUNN ICHG VDD sg13_lv_pmos w=1u l=0.5u
XMCD ICHG RUNN VSS VSS sg13_lv_nmos w=1u l=0.5u

* multiplier
XC1 VDD VSS TMR XM B PBD lw_mult_ccii1
XCM XM VSS cap_cmim w=126.5u l=126.5u ; C_m = 24 pF
XC2 VDD VSS B XN TMR PBD lw_mult_ccii2
XRN XN VB0 VSS rhigh w=0.5u l=846u b=0 ; R_n = 2.5 Mohm, one unit
XRK1 B K1 VSS rhigh w=0.5u l=846u b=0 ; R_k = 12 units, K = 12
XRK2 K1 K2 VSS rhigh w=0.5u l=846u b=0
XRK3 K2 K3 VSS rhigh w=0.5u l=846u b=0
XRK4 K3 K4 VSS rhigh w=0.5u l=846u b=0
XRK5 K4 K5 VSS rhigh w=0.5u l=846u b=0
XRK6 K5 K6 VSS rhigh w=0.5u l=846u b=0
XRK7 K6 K7 VSS rhigh w=0.5u l=846u b=0
XRK8 K7 K8 VSS rhigh w=0.5u l=846u b=0
XRK9 K8 K9 VSS rhigh w=0.5u l=846u b=0
XRK10 K9 K10 VSS rhigh w=0.5u l=846u b=0
XRK11 K10 K11 VSS rhigh w=0.5u l=846u b=0
XRK12 K11 VB0 VSS rhigh w=0.5u l=846u b=0
XCT TMR VSS cap_cmim w=163u l=163u ; C_TMR = 40 pF, a seventh of C_eq

* V0 hold while DIS, through the buffer that also returns R_k and R_n
XH VDD VSS V0 VB0 PBD DISN lw_mult_hold
XST TMR DIS VB0 VSS sg13_lv_nmos w=1u l=1u ; long L, its leak at ff, 70 C stays under 1% of ICHG
XSM XM DIS VB0 VSS sg13_lv_nmos w=1u l=1u ; top of C_m to V0 while DIS

* wire load estimates
CW1 B VSS 5f
CW2 XN VSS 3f
CW3 XM VSS 10f
CW4 VB0 VSS 5f
CW5 RUN VSS 2f
CW6 RUNN VSS 2f
CW7 IB VSS 3f
CW8 PBD VSS 3f
.ends
