* lw_mult: control of the multiplier core, ICHG switch, V0 hold buffer, bias gating and C_TMR

* V0 hold buffer and its switches, biased only while DIS
* ICHG is the tail of a pMOS pair with a replica device on each input. Each side's drain carries a
* sink of 1.5 times the replica's current, so only the excess reaches the diode beside it, and the
* outputs copy that excess: both pulls reach about 1 uA for a large error and rest near 0.3 uA.
* The 64 pF on OUT is the dominant pole, so there is no Miller capacitor to slew.
.subckt lw_mult_hold VDD VSS IN OUT OS TMR XM TAIL DIS DISN
XMT T DISN TAIL VDD sg13_lv_pmos w=1u l=4u ; tail switch, drops a few mV at 50 nA; long, as its leak at ff, 70 C kept ICHG on while DONE
XMA A OS T VDD sg13_lv_pmos w=8u l=4u ng=8 ; pMOS pair at 0.2 V, 20 nA a side; 32 um^2 a side, as its offset is the pedestal's largest part under mismatch
XMB B IN T VDD sg13_lv_pmos w=8u l=4u ng=8
XMR1 R IN T VDD sg13_lv_pmos w=2u l=4u ng=2 ; replica, a quarter of a side on each input
XMR2 R OS T VDD sg13_lv_pmos w=2u l=4u ng=2
XRD R R VSS VSS sg13_lv_nmos w=0.6u l=40u ng=2 ; 5 nA a finger, dense enough for V_GS near 0.1 V at ff, 70 C; long and wide, as the sinks' mismatch reaches the output as offset
XLA A R VSS VSS sg13_lv_nmos w=0.9u l=40u ng=3 ; sink, three fingers of XRD: 15 nA of a side's 20 nA
XLB B R VSS VSS sg13_lv_nmos w=0.9u l=40u ng=3
XNA A A VSS VSS sg13_lv_nmos w=0.15u l=40u ng=1 ; the excess, 5 nA; twice the length of XRD's fingers doubles the gain of the copies below without more gate area on B
XNB B B VSS VSS sg13_lv_nmos w=0.15u l=40u ng=1
XMS SS B VSS VSS sg13_lv_nmos w=4.8u l=20u ng=32 ; sink, 64 times XNB: 320 nA at rest, for a crossover near 55 kHz (hold_loop), so TMR follows V0's settling after a power-up
XMSS OUT DIS SS VSS sg13_lv_nmos w=1u l=2u ; cuts the sink outside DIS; long, as its leak would pull the V0 tap; 1 um wide for the doubled sink
XNU PG A VSS VSS sg13_lv_nmos w=0.45u l=20u ng=3 ; 30 nA at rest into the pull-up mirror
XPG PG PG VDD VDD sg13_lv_pmos w=1u l=1u ; pull-up mirror, 1:11, 10 nA over the sink, near the core's standing sink at TMR
XPU PU PG VDD VDD sg13_lv_pmos w=11u l=1u ng=11 ; eleven of XPG: 330 nA
XPUS OUT DISN PU VDD sg13_lv_pmos w=1u l=2u ; as XMSS, for the doubled pull-up
XTIE OUT DISN IN VSS sg13_lv_nmos w=0.3u l=4u ; OUT rests at the V0 tap outside DIS, so the switches see no drain-source voltage at the start
XST TMR DIS OUT VSS sg13_lv_nmos w=1u l=1u ; long L, its leak at ff, 70 C stays under 1% of ICHG
XSM XM DIS OUT VSS sg13_lv_nmos w=1u l=1u ; as XST, for the top of C_m
CW1 T VSS 2f
CW2 A VSS 2f
CW3 B VSS 2f
CW4 PG VSS 2f
CW5 R VSS 2f
.ends

* bias from IB_CC, off while DONE
* IB_CC itself is shorted to VSS while DONE, not switched off: its node is the core's NB, and with
* NB high the core's cascode bias diode would draw about 0.6 uA from VDD.
.subckt lw_mult_bias VDD VSS IB DONE DONEN PB
XMB0 IB IB VSS VSS sg13_lv_nmos w=4u l=4u ; 20 nA diode
XMBD IB DONE VSS VSS sg13_lv_nmos w=0.3u l=4u ; holds NB low while DONE; long, as the kit's nMOS leaks nA at ff, 70 C
XMB1 PB IB VSS VSS sg13_lv_nmos w=1u l=4u ; 5 nA into the pMOS bias diode
XMB2 PB PB VDD VDD sg13_lv_pmos w=1.25u l=10u ; pMOS bias line, 5 nA a unit of W/L 1/8
XMBU PB DONEN VDD VDD sg13_lv_pmos w=0.3u l=0.5u ; PB to VDD while DONE, so no pMOS in the core or here conducts; small, PB carries no current then
CW1 IB VSS 3f
CW2 PB VSS 3f
.ends

.subckt lw_mult VDD VSS ICHG TMR XM V0 DIS DONE IB PB

* inverters
XIDP DISN DIS VDD VDD sg13_lv_pmos w=0.6u l=0.5u ; gates: L = 0.5 um for leakage
XIDN DISN DIS VSS VSS sg13_lv_nmos w=0.3u l=0.5u
XIEP DONEN DONE VDD VDD sg13_lv_pmos w=0.6u l=0.5u ; as XIDP
XIEN DONEN DONE VSS VSS sg13_lv_nmos w=0.3u l=0.5u

XBIAS VDD VSS IB DONE DONEN PB lw_mult_bias

* ICHG into TMR while RUN, into the hold buffer's tail while DIS, nowhere while DONE
XNRP1 RS DIS VDD VDD sg13_lv_pmos w=0.6u l=0.5u ; RUN = not DIS and not DONE, pMOS doubled for the series pair
XNRP2 RUN DONE RS VDD sg13_lv_pmos w=0.6u l=0.5u
XNRN1 RUN DIS VSS VSS sg13_lv_nmos w=0.3u l=0.5u
XNRN2 RUN DONE VSS VSS sg13_lv_nmos w=0.3u l=0.5u
XIRP RUNN RUN VDD VDD sg13_lv_pmos w=0.6u l=0.5u ; as XIDP
XIRN RUNN RUN VSS VSS sg13_lv_nmos w=0.3u l=0.5u
XMCT TMR RUNN ICHG VDD sg13_lv_pmos w=1u l=4u ; pass switch, a few mV at 50 nA; long, as it must not leak ICHG into TMR while DONE

* ICHG off while DONE, through a slow edge
* A tenth of ICHG charges SLOW, the rest goes to VSS, and ICHG's node follows SLOW up to VDD in
* about 300 us. Cut at once, the mirror's channel charge kicked lw_iref's gate line and VREF by 14 mV.
XMSW S DONEN ICHG VDD sg13_lv_pmos w=1u l=0.5u ; switch, under 1 mV at 50 nA
XMD1 VSS SLOW S VDD sg13_lv_pmos w=1u l=10u ; nine tenths to VSS while the edge lasts; long, as its gate can only reach its source and its leak at ff, 70 C then is what ICHG keeps
XMD2 SLOW SLOW S VDD sg13_lv_pmos w=0.15u l=13.5u ; one tenth, as a diode onto SLOW
XCS SLOW VSS cap_cmim w=36.5u l=36.5u ; 2 pF
XMSR SLOW DONEN MR VSS sg13_lv_nmos w=0.15u l=4u ; SLOW back to VSS outside DONE, through a stack of two
XMSR2 MR DONEN VSS VSS sg13_lv_nmos w=0.15u l=4u ; while DONE the stack leaks far less than one device, and XMD1 and XMD2 draw ten times SLOW's leak from ICHG

* C_TMR in five equal units, as it will be drawn (one MIM covers at most 5,625 um^2)
XCT1 TMR VSS cap_cmim w=73u l=73u ; 8 pF a unit, C_TMR = 40 pF, so C_eq / C_TMR is near 8
XCT2 TMR VSS cap_cmim w=73u l=73u
XCT3 TMR VSS cap_cmim w=73u l=73u
XCT4 TMR VSS cap_cmim w=73u l=73u
XCT5 TMR VSS cap_cmim w=73u l=73u

* V0 hold while DIS
XH VDD VSS V0 VB0 VB0 TMR XM ICHG DIS DISN lw_mult_hold

* TMR and the top of C_m wait at the V0 tap while DONE, so the next DIS starts them at V0
* Their charge lifts the whole string by up to 0.25 V when DONE sets. TRIP then falls at once, after
* the DONE latch has set, and the string settles back within about 2 ms.
XPT TMR DONE V0 VSS sg13_lv_nmos w=0.15u l=20u ; minimum W over a long L: it has milliseconds to act
XPM XM DONE V0 VSS sg13_lv_nmos w=0.15u l=20u

* wire load estimates
CW4 VB0 VSS 5f
CW5 DISN VSS 2f
CW6 DONEN VSS 2f
.ends
