* lw_mult: metamutator capacitance multiplier, CCII+ and CCII- on C_m, R_k and R_n, with a V0 hold buffer

* first conveyor: Y = TMR, X drives the top of C_m, Z sources the copy of X's current into B
* A transconductor charges C_m, so X follows Y with one pole, C_m / g_m, and no standing offset.
* Z repeats both output mirrors, so the tail's standing current cancels at B. B sits near 0.1 V, so
* the copies are cascoded to hold every bottom drain where Z's own drain sits: pMOS drains 0.1 V
* below VDD, and X's nMOS drain near 0.1 V like B.
.subckt lw_mult_ccii1 VDD VSS Y X XS Z PB NB
XMT T PB VDD VDD sg13_lv_pmos w=2u l=10u ; 8 nA tail, twice the C_m current of a nominal ramp
XMA DA XS T VDD sg13_lv_pmos w=4u l=2u ; pMOS pair, TMR from 0.15 to 0.65 V
XMB DB Y T VDD sg13_lv_pmos w=4u l=2u ; pMOS pair, TMR from 0.15 to 0.65 V
XMNA DA DA VSS VSS sg13_lv_nmos w=2u l=8u ; all mirrors W/L = 2/8 um: 4 nA in weak inversion, L = 8 um for the Z copies' match
XMNB DB DB VSS VSS sg13_lv_nmos w=2u l=8u
XMNC DC DA VSS VSS sg13_lv_nmos w=2u l=8u
XMPC DC DC VDD VDD sg13_lv_pmos w=2u l=8u
XMPX PX DC VDD VDD sg13_lv_pmos w=2u l=8u ; X sources the current of MA
XMPXC X PC PX VDD sg13_lv_pmos w=2u l=8u
XMNX NX DB VSS VSS sg13_lv_nmos w=2u l=8u ; X sinks the current of MB
XMNXC X VC NX VSS sg13_lv_nmos w=0.3u l=15u ; holds NX near 0.1 V, where Z sits
XMPZ PZ DC VDD VDD sg13_lv_pmos w=2u l=8u ; Z repeats both
XMPZC Z PC PZ VDD sg13_lv_pmos w=2u l=8u
XMNZ Z DB VSS VSS sg13_lv_nmos w=2u l=8u ; Z repeats both

* cascode bias: diodes at about 20 times the current density of the devices they bias
XMVP VC PB VDD VDD sg13_lv_pmos w=5u l=10u ; 20 nA
XMVC VC VC VSS VSS sg13_lv_nmos w=0.15u l=30u
XMWN PC NB VSS VSS sg13_lv_nmos w=1u l=4u ; 5 nA
XMWP PC PC VDD VDD sg13_lv_pmos w=0.15u l=9u
CW1 T VSS 2f
CW2 DA VSS 2f
CW3 DB VSS 3f
CW4 DC VSS 2f
CW5 PX VSS 1f
CW6 NX VSS 1f
CW7 PZ VSS 1f
CW8 VC VSS 2f
CW9 PC VSS 2f
.ends

* second conveyor: Y = B, X drives R_n, Z sinks the copy of X's current from TMR
* The pair's output can rise only to its tail, about 0.5 V, so an nMOS stage and a pMOS mirror drive X.
.subckt lw_mult_ccii2 VDD VSS Y X XS Z PB NB
XMT T PB VDD VDD sg13_lv_pmos w=1.25u l=10u ; 5 nA tail
XMA DA XS T VDD sg13_lv_pmos w=4u l=2u ; pMOS pair, inputs from 0.15 to 0.4 V
XMB DB Y T VDD sg13_lv_pmos w=4u l=2u ; pMOS pair, inputs from 0.15 to 0.4 V
XMNA DA DB VSS VSS sg13_lv_nmos w=1u l=8u ; mirror load, diode on the Y side, long L for gain at ff, 70 C
XMNB DB DB VSS VSS sg13_lv_nmos w=1u l=8u ; mirror load, diode on the Y side
XMG DP DA VSS VSS sg13_lv_nmos w=0.3u l=8u ; second stage, weak so that DA sits well above the mirror's knee at ff, 70 C
XMP DP DP VDD VDD sg13_lv_pmos w=2u l=4u ; output mirror diode, 1:1 so that the stage-2 leak is not multiplied
XMO X DP VDD VDD sg13_lv_pmos w=2u l=4u ; output, up to 60 nA into R_n; L = 4 um keeps the DP pole near 2 MHz
XMOC ZP DP VDD VDD sg13_lv_pmos w=2u l=4u ; copy of the output current
XMQX X NB VSS VSS sg13_lv_nmos w=2u l=8u ; 5 nA standing current keeps the output stage alive at zero ramp
XMQZ ZP NB VSS VSS sg13_lv_nmos w=2u l=8u ; takes the same 5 nA back before the Z mirror
XMZD ZD ZP VSS VSS sg13_lv_nmos w=5u l=20u ; Z mirror, wide-swing cascode, diode side
XMZE ZP VC ZD VSS sg13_lv_nmos w=5u l=4u ; cascode, its own match does not matter, so L = 4 um
XMZ ZO ZP VSS VSS sg13_lv_nmos w=5u l=20u ; Z sink; both bottom drains sit near 0.1 V, so the copy holds from TMR = 0.2 V up
XMZF Z VC ZO VSS sg13_lv_nmos w=5u l=4u
XMVP VC PB VDD VDD sg13_lv_pmos w=5u l=10u ; 20 nA for the cascode bias
XMVC VC VC VSS VSS sg13_lv_nmos w=0.15u l=30u ; 20 times the current density of the mirror, about 0.1 V above its gate
XCC DA VSS cap_cmim w=18u l=18u ; 490 fF puts the follower's crossover near 80 kHz, ten times the ring's
CW1 T VSS 2f
CW2 DB VSS 2f
CW3 DP VSS 3f
CW4 ZP VSS 3f
CW5 ZD VSS 2f
CW6 ZO VSS 2f
CW7 VC VSS 2f
.ends

* V0 buffer: pMOS pair, nMOS common-source sink, 10 nA pull-up, 200 nA more while DIS
* It holds TMR and the top of C_m at V0 while DIS. Outside DIS it idles, so that VB0 stays at V0
* and the switches see no drain-source voltage.
.subckt lw_mult_hold VDD VSS IN OUT OS PB DISN
XMT T PB VDD VDD sg13_lv_pmos w=2.5u l=10u ; 10 nA tail
XMA DA OS T VDD sg13_lv_pmos w=4u l=2u ; pMOS pair at 0.2 V
XMB DB IN T VDD sg13_lv_pmos w=4u l=2u ; pMOS pair at 0.2 V
XMNA DA DA VSS VSS sg13_lv_nmos w=1u l=8u ; mirror load, long L for gain at ff, 70 C
XMNB DB DA VSS VSS sg13_lv_nmos w=1u l=8u ; mirror load, long L for gain at ff, 70 C
XMS OUT DB VSS VSS sg13_lv_nmos w=2u l=4u ; sink, long so that its leak at ff, 70 C stays under the pull-up; pulls 64 pF from VTRIP to V0
XMU OUT PB VDD VDD sg13_lv_pmos w=2.5u l=10u ; 10 nA standing pull-up
XMUS UB DISN VDD VDD sg13_lv_pmos w=2u l=0.5u ; switch, drops a few mV at 200 nA
XMUD OUT PB UB VDD sg13_lv_pmos w=10u l=2u ; 200 nA more while DIS, to charge from 0 V at power-up
XCC DB OUT cap_cmim w=45u l=45u ; 3 pF Miller capacitor, the load is 64 pF while DIS
CW1 T VSS 2f
CW2 DA VSS 2f
CW3 UB VSS 2f
.ends

* bias from IB_CC, off while DONE
.subckt lw_mult_bias VDD VSS IB DONE PB
XMB0 IB IB VSS VSS sg13_lv_nmos w=4u l=4u ; 20 nA diode
XMBD IB DONE VSS VSS sg13_lv_nmos w=0.3u l=4u ; takes the bias away after release; long, as the kit's nMOS leaks nA at ff, 70 C
XMB1 PB IB VSS VSS sg13_lv_nmos w=1u l=4u ; 5 nA into the pMOS bias diode
XMB2 PB PB VDD VDD sg13_lv_pmos w=1.25u l=10u ; pMOS bias line, 5 nA a unit of W/L 1/8
CW1 IB VSS 3f
CW2 PB VSS 3f
.ends

* C_m, C_TMR, and R_k and R_n returned to VR
* R_n is one unit of 2.5 Mohm; R_k is twelve in series, so K = 12 holds across corners.
.subckt lw_mult_passives TMR XM B XN VR VSS
XCM XM VSS cap_cmim w=126.5u l=126.5u ; C_m = 24 pF
XCT TMR VSS cap_cmim w=163u l=163u ; C_TMR = 40 pF, so C_eq / C_TMR is near 8
XRN XN VR VSS rhigh w=0.5u l=846u b=0 ; V_R = 100 mV at slow_cold
XRK1 B K1 VSS rhigh w=0.5u l=846u b=0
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
XRK12 K11 VR VSS rhigh w=0.5u l=846u b=0
.ends

.subckt lw_mult VDD VSS ICHG TMR V0 DIS DONE IB

* control: RUN = not DIS and not DONE
XNRP1 RS DIS VDD VDD sg13_lv_pmos w=0.6u l=0.5u ; gates: L = 0.5 um for leakage, pMOS doubled for the series pair
XNRP2 RUN DONE RS VDD sg13_lv_pmos w=0.6u l=0.5u
XNRN1 RUN DIS VSS VSS sg13_lv_nmos w=0.3u l=0.5u
XNRN2 RUN DONE VSS VSS sg13_lv_nmos w=0.3u l=0.5u
XIRP RUNN RUN VDD VDD sg13_lv_pmos w=0.6u l=0.5u
XIRN RUNN RUN VSS VSS sg13_lv_nmos w=0.3u l=0.5u
XIDP DISN DIS VDD VDD sg13_lv_pmos w=0.6u l=0.5u
XIDN DISN DIS VSS VSS sg13_lv_nmos w=0.3u l=0.5u

XBIAS VDD VSS IB DONE PB lw_mult_bias

* charge current: into TMR while RUN, else into a diode near TMR's own level
* so that the node moves little when ICHG is steered; lw_iref's mirror line sits behind it.
XMCT TMR RUNN ICHG VDD sg13_lv_pmos w=1u l=0.5u ; pass switch, under 1 mV at 50 nA
XMCS ICHG RUNN DUMP VSS sg13_lv_nmos w=0.3u l=4u ; long, so that its leak takes under 1 nA of ICHG at ff, 70 C
XMCD DUMP DUMP VSS VSS sg13_lv_nmos w=0.3u l=10u ; about 0.45 V at 50 nA

* multiplier
XC1 VDD VSS TMR XM XM B PB IB lw_mult_ccii1
XC2 VDD VSS B XN XN TMR PB IB lw_mult_ccii2
XP TMR XM B XN VSS VSS lw_mult_passives

* V0 hold while DIS
XH VDD VSS V0 VB0 VB0 PB DISN lw_mult_hold
XST TMR DIS VB0 VSS sg13_lv_nmos w=1u l=1u ; long L, its leak at ff, 70 C stays under 1% of ICHG
XSM XM DIS VB0 VSS sg13_lv_nmos w=1u l=1u ; top of C_m to V0 while DIS

* park while DONE: TMR and the top of C_m go to VSS, so no node drifts through a comparator's
* threshold during monitoring. The next DIS charges them back to V0 before it clears.
XPT TMR DONE VSS VSS sg13_lv_nmos w=0.15u l=20u ; weak: TMR leaves VTRIP over tens of us, well after the DONE latch has set
XPM XM DONE VSS VSS sg13_lv_nmos w=0.15u l=20u

* wire load estimates
CW1 B VSS 5f
CW2 XN VSS 3f
CW3 XM VSS 10f
CW4 VB0 VSS 5f
CW5 RUN VSS 2f
CW6 RUNN VSS 2f
CW7 DUMP VSS 2f
.ends
