* lw_mult: control of the multiplier core, ICHG steering, V0 hold buffer, bias gating and C_TMR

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

.subckt lw_mult VDD VSS ICHG TMR XM V0 DIS DONE IB PB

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

* C_TMR in five equal units, as it will be drawn (one MIM covers at most 5,625 um^2)
XCT1 TMR VSS cap_cmim w=73u l=73u ; 8 pF a unit, C_TMR = 40 pF, so C_eq / C_TMR is near 8
XCT2 TMR VSS cap_cmim w=73u l=73u
XCT3 TMR VSS cap_cmim w=73u l=73u
XCT4 TMR VSS cap_cmim w=73u l=73u
XCT5 TMR VSS cap_cmim w=73u l=73u

* V0 hold while DIS
XH VDD VSS V0 VB0 VB0 PB DISN lw_mult_hold
XST TMR DIS VB0 VSS sg13_lv_nmos w=1u l=1u ; long L, its leak at ff, 70 C stays under 1% of ICHG
XSM XM DIS VB0 VSS sg13_lv_nmos w=1u l=1u ; top of C_m to V0 while DIS

* park while DONE: TMR and the top of C_m go to VSS, so no node drifts through a comparator's
* threshold during monitoring. The next DIS charges them back to V0 before it clears.
XPT TMR DONE VSS VSS sg13_lv_nmos w=0.15u l=20u ; weak: TMR leaves VTRIP over tens of us, well after the DONE latch has set
XPM XM DONE VSS VSS sg13_lv_nmos w=0.15u l=20u

* wire load estimates
CW4 VB0 VSS 5f
CW5 RUN VSS 2f
CW6 RUNN VSS 2f
CW7 DUMP VSS 2f
.ends
