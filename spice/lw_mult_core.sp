* lw_mult_core: the drawn part of the metamutator multiplier, two conveyors, C_m, R_k and R_n

* first conveyor: Y = TMR, X drives the top of C_m, Z sources the copy of X's current into B
* A transconductor charges C_m, so X follows Y with one pole, C_m / g_m, and no standing offset.
* Z repeats both output mirrors behind the same cascodes as X, and the two copies meet at PZC, well
* above B. A second pMOS cascode hands their difference to B, so no nMOS drain sits on B: an nMOS
* copy there works at V_DS = V_R, about 0.1 V, short of saturation at 70 C, and took a quarter of
* C_m's current away from R_k at fast_hot.
.subckt lw_mult_ccii1 VDD VSS Y X XS Z PB NB
XMT T PB VDD VDD sg13_lv_pmos w=1.4u l=10u ; about 6 nA at typical, 1.6 times the C_m current of a ramp, and twice that at fast_hot; the X and Z copies' mismatch grows with it
XMA DA XS T VDD sg13_lv_pmos w=4u l=2u ; pMOS pair, TMR from 0.15 to 0.65 V
XMB DB Y T VDD sg13_lv_pmos w=4u l=2u ; pMOS pair, TMR from 0.15 to 0.65 V
XMNA DA DA VSS VSS sg13_lv_nmos w=2u l=8u ; W/L = 1/4 in weak inversion throughout
XMNB DB DB VSS VSS sg13_lv_nmos w=4u l=16u ; the diode of MNX and MNZ, drawn as they are
XMNC DC DA VSS VSS sg13_lv_nmos w=2u l=8u
XMPC DC DC VDD VDD sg13_lv_pmos w=4u l=16u ; the diode of MPX and MPZ, drawn as they are
XMPX PX DC VDD VDD sg13_lv_pmos w=4u l=16u ; X sources the current of MA; 64 um^2, as the X and Z copies' mismatch is the delay's largest spread
XMPXC X PC PX VDD sg13_lv_pmos w=2u l=8u
XMNX NX DB VSS VSS sg13_lv_nmos w=4u l=16u ; X sinks the current of MB; 64 um^2, as XMPX
XMNXC X VC NX VSS sg13_lv_nmos w=0.3u l=15u ; cascode, holds NX near 0.13 V
XMPZ PZ DC VDD VDD sg13_lv_pmos w=4u l=16u ; Z repeats both
XMPZC PZC PC PZ VDD sg13_lv_pmos w=2u l=8u ; carries MA's copy as XMPXC does, so PZ sits at PX
XMNZ NZ DB VSS VSS sg13_lv_nmos w=4u l=16u ; Z repeats both
XMNZC PZC VC NZ VSS sg13_lv_nmos w=0.3u l=15u ; as XMNXC, so NZ sits at NX
XMPZD Z PD PZC VDD sg13_lv_pmos w=2u l=4u ; a cascode, its own match does not matter, so L = 4 um

* cascode bias: diodes at about 20 times the current density of the devices they bias
XMVP VC PB VDD VDD sg13_lv_pmos w=5u l=10u ; 20 nA
XMVC VC VC VSS VSS sg13_lv_nmos w=0.15u l=30u
XMWN PD NB VSS VSS sg13_lv_nmos w=1u l=4u ; 5 nA
XMWP PC PC VDD VDD sg13_lv_pmos w=0.15u l=9u
XMWD PD PD PC VDD sg13_lv_pmos w=2u l=2u ; PD 0.23 to 0.38 V below PC leaves XMPZC 0.25 V or more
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
XMP DP DP VDD VDD sg13_lv_pmos w=4u l=8u ; output mirror diode, 1:1 so that the stage-2 leak is not multiplied
XMO X DP VDD VDD sg13_lv_pmos w=4u l=8u ; output, up to 60 nA into R_n; 32 um^2 for the Z copy's match, which costs DP's pole a factor of four
XMOC ZP DP VDD VDD sg13_lv_pmos w=4u l=8u ; copy of the output current
XMQX X NB VSS VSS sg13_lv_nmos w=2u l=8u ; 5 nA standing current keeps the output stage alive at zero ramp
XMQZ ZP NB VSS VSS sg13_lv_nmos w=2u l=8u ; takes the same 5 nA back before the Z mirror
XMZD ZD ZP VSS VSS sg13_lv_nmos w=5u l=20u ; Z mirror, wide-swing cascode, diode side
XMZE ZP VC ZD VSS sg13_lv_nmos w=5u l=4u ; cascode, its own match does not matter, so L = 4 um
XMZ ZO ZP VSS VSS sg13_lv_nmos w=5u l=20u ; Z sink; both bottom drains sit near 0.1 V, so the copy holds from TMR = 0.2 V up
XMZF Z VC ZO VSS sg13_lv_nmos w=5u l=4u
XMVP VC PB VDD VDD sg13_lv_pmos w=5u l=10u ; 20 nA for the cascode bias
XMVC VC VC VSS VSS sg13_lv_nmos w=0.15u l=30u ; 20 times the current density of the mirror, about 0.1 V above its gate
XCC DA VSS cap_cmim w=18u l=18u ; 490 fF puts the follower's crossover near 80 kHz, ten times the ring's
.ends

.subckt lw_mult_core VDD VSS Y1 Z2 X1 XS1 Z1 Y2 X2 XS2 PB NB
XC1 VDD VSS Y1 X1 XS1 Z1 PB NB lw_mult_ccii1
XC2 VDD VSS Y2 X2 XS2 Z2 PB NB lw_mult_ccii2

* C_m, four equal units because one MIM may cover at most 5,625 um^2
XCM1 X1 VSS cap_cmim w=63.25u l=63.25u ; 6 pF a unit, C_m = 24 pF
XCM2 X1 VSS cap_cmim w=63.25u l=63.25u
XCM3 X1 VSS cap_cmim w=63.25u l=63.25u
XCM4 X1 VSS cap_cmim w=63.25u l=63.25u

* R_n one unit and R_k twelve, so K = 12 is a count of units; both return to VSS
XRN X2 VSS VSS rhigh w=0.5u l=846u b=0 ; 2.5 Mohm, V_R = 100 mV at slow_cold
XRK1 Z1 K1 VSS rhigh w=0.5u l=846u b=0 ; as XRN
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
XRK12 K11 VSS VSS rhigh w=0.5u l=846u b=0
.ends
