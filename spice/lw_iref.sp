* lw_iref: self-biased cascoded beta multiplier in weak inversion, rppd resistor, PTAT-compensated VREF
.subckt lw_iref VDD VSS IB_CMP IB_CC IB_OUT ICHG ITRIP VREF

* beta multiplier core
XMP1 cgate pgate VDD VDD sg13_lv_pmos w=2u l=10u ng=2 ; two unit fingers for 20 nA, long L against DIBL
XMP2 pgate pgate VDD VDD sg13_lv_pmos w=2u l=10u ng=2 ; mirror diode, same fingers as MP1
XMC1 cgate cgate ngate VSS sg13_lv_nmos w=0.5u l=4u ng=1 ; weak diode puts cgate about 0.2 V above ngate
XMN1 ngate ngate VSS VSS sg13_lv_nmos w=2u l=8u ng=1 ; unit nMOS, W/L = 1/4 keeps its V_DS near 3 U_T at fast_hot, area for matching
XMC2 pgate cgate mid VSS sg13_lv_nmos w=8u l=2u ng=4 ; cascode holds MN2 drain near MN1 drain
XMN2 mid ngate degen VSS sg13_lv_nmos w=16u l=8u ng=8 ; eight MN1 fingers, K = 8 gives about 60 mV on R1
XR1_1 degen r1_1 VSS rppd w=0.5u l=1460u b=0 ; R1 is four unit segments, about 3 Mohm for 20 nA
XR1_2 r1_1 r1_2 VSS rppd w=0.5u l=1460u b=0 ; unit segment shared with R2
XR1_3 r1_2 r1_3 VSS rppd w=0.5u l=1460u b=0 ; unit segment shared with R2
XR1_4 r1_3 VSS VSS rppd w=0.5u l=1460u b=0 ; unit segment shared with R2

* start-up
XMS1 kick pgate VDD VDD sg13_lv_pmos w=1u l=10u ng=1 ; unit copy pulls kick up once the loop runs
XCS kick VSS cap_cmim w=10u l=10u ; 150 fF, large next to the drain junction of MS1 to its well
XMS2 cgate kick VDD VDD sg13_lv_pmos w=0.5u l=1u ng=1 ; injector, short L to kick the loop within a 10 us ramp
XMS3 kick VSS VSS VSS sg13_lv_nmos w=0.15u l=20u ng=1 ; off-state leak resets kick, far below the current of MS1

* bias outputs
XMO1 IB_CMP pgate VDD VDD sg13_lv_pmos w=2u l=10u ng=2 ; 20 nA, two unit fingers
XMO2 IB_CC pgate VDD VDD sg13_lv_pmos w=2u l=10u ng=2 ; 20 nA, two unit fingers
XMO3 IB_OUT pgate VDD VDD sg13_lv_pmos w=1u l=10u ng=1 ; 10 nA, one unit finger
XMO4 ICHG pgate VDD VDD sg13_lv_pmos w=5u l=10u ng=5 ; 50 nA, long L keeps ICHG to ITRIP within 0.5% over 0.15 to 0.6 V
XMO5 ITRIP pgate VDD VDD sg13_lv_pmos w=5u l=10u ng=5 ; 50 nA, same fingers as ICHG

* reference voltage
* VREF sits above the flat 0.5 V point on purpose, so that lw_div needs less PTAT correction at
* fast_hot, where its narrow elements reach moderate inversion and the correction drifts faster
* than PTAT. The small positive slope that comes with it offsets part of the slow_cold drift.
XMO6 VREF pgate VDD VDD sg13_lv_pmos w=4u l=10u ng=4 ; 40 nA into the VREF branch
XMR vbase vbase VREF VREF sg13_lv_pmos w=1u l=10u ng=1 ; own well, its V_SG falls about 0.35 mV/K
XR2_1 vbase r2_1 VSS rppd w=0.5u l=1460u b=0 ; R2 equals R1, so VREF sits near 0.53 V and rises about 0.1 mV/K
XR2_2 r2_1 r2_2 VSS rppd w=0.5u l=1460u b=0 ; unit segment shared with R1
XR2_3 r2_2 r2_3 VSS rppd w=0.5u l=1460u b=0 ; unit segment shared with R1
XR2_4 r2_3 VSS VSS rppd w=0.5u l=1460u b=0 ; unit segment shared with R1

* wire load estimates
Cw_pgate pgate VSS 10f
Cw_cgate cgate VSS 3f
Cw_ngate ngate VSS 3f
Cw_mid mid VSS 2f
Cw_degen degen VSS 3f
Cw_kick kick VSS 2f
Cw_vbase vbase VSS 4f
.ends lw_iref
