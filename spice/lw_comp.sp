* lw_comp: two-stage nMOS-input comparator, GOOD gated off until its own bias is present
.subckt lw_comp VDD VSS VDIV VREF IB GOOD

* bias from IB_CMP
XMB IB IB VSS VSS sg13_lv_nmos w=1u l=8u ; 20 nA diode, long L for a mirror that holds at ff, 70 C
XMT TAIL IB VSS VSS sg13_lv_nmos w=1u l=8u ; 20 nA tail
XMS OUT2 IB VSS VSS sg13_lv_nmos w=1u l=8u ; 20 nA second-stage load

* first stage, D2 falls when VDIV is above VREF
XM1 D1 VREF TAIL VSS sg13_lv_nmos w=4u l=2u ; large pair: offset near 1 mV at VDIV, input level 0.45 to 0.55 V
XM2 D2 VDIV TAIL VSS sg13_lv_nmos w=4u l=2u ; large pair: offset near 1 mV at VDIV, input level 0.45 to 0.55 V
XM3 D1 D1 VDD VDD sg13_lv_pmos w=2u l=4u ; mirror load, long L for gain and matching
XM4 D2 D1 VDD VDD sg13_lv_pmos w=2u l=4u ; mirror load, long L for gain and matching

* second stage
XM5 OUT2 D2 VDD VDD sg13_lv_pmos w=2u l=2u ; twice the mirror's W/L, so OUT2 is high once D2 falls past balance

* bias detector: NOBIAS follows VDD through its capacitor until IB flows
* Gate tunnelling of about 0.5 nA/um^2 at 1.2 V would pull a floating NOBIAS down, so it drives one
* minimum gate only and is held up by the off-state leak of a wide pMOS (0.5 pA at slow_cold).
XCU NOBIAS VDD cap_cmim w=4u l=4u ; 24 fF, well above the node's junction and gate load
XMU NOBIAS VDD VDD VDD sg13_lv_pmos w=2u l=0.13u ; leak pull-up, 45 pA typical against 1 pA of gate leak
XMD NOBIAS IB VSS VSS sg13_lv_nmos w=0.5u l=8u ; 10 nA pulls NOBIAS low within 2 us once biased
XMKP BIASOK NOBIAS VDD VDD sg13_lv_pmos w=0.15u l=0.13u ; minimum gate on NOBIAS
XMKN BIASOK NOBIAS VSS VSS sg13_lv_nmos w=0.15u l=0.13u ; minimum gate on NOBIAS
XMLP NOBIASB BIASOK VDD VDD sg13_lv_pmos w=0.3u l=1u ; long L, a static signal
XMLN NOBIASB BIASOK VSS VSS sg13_lv_nmos w=0.3u l=1u

* output: GOOD = OUT2 and not NOBIAS
XMIP OUT2N OUT2 VDD VDD sg13_lv_pmos w=0.3u l=1u ; long L, small crowbar while OUT2 moves
XMIN OUT2N OUT2 VSS VSS sg13_lv_nmos w=0.3u l=1u ; long L, small crowbar while OUT2 moves
XMGA GS OUT2N VDD VDD sg13_lv_pmos w=0.6u l=0.5u ; NOR pull-up stack, doubled for two in series
XMGB GOOD NOBIASB GS VDD sg13_lv_pmos w=0.6u l=0.5u ; NOR pull-up stack, doubled for two in series
XMGC GOOD OUT2N VSS VSS sg13_lv_nmos w=0.3u l=0.5u ; NOR pull-down, half the pull-up width per device
XMGD GOOD NOBIASB VSS VSS sg13_lv_nmos w=0.3u l=0.5u

* edge capacitors: 20 fF slows the output's regeneration to tens of ns, which ngspice follows; with
* wire loads alone it stopped with 'timestep too small' at GOOD's rise on the slow_cold 10 ms ramp
XCE1 OUT2 VSS cap_cmim w=3.65u l=3.65u
XCE2 OUT2N VSS cap_cmim w=3.65u l=3.65u

* wire load estimates
CW1 TAIL VSS 2f
CW2 D1 VSS 2f
CW3 D2 VSS 2f
CW4 OUT2 VSS 2f
CW5 OUT2N VSS 2f
CW6 NOBIAS VSS 1f
CW8 BIASOK VSS 1f
CW9 NOBIASB VSS 1f
CW7 GOOD VSS 3f
.ends
