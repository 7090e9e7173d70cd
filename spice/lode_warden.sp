* lode_warden: power-on reset and brown-out monitor, top level
.include lw_iref.sp
.include lw_div.sp
.include lw_comp.sp
.include lw_mult_core.sp
.include lw_mult.sp
.include lw_out.sp

.subckt lode_warden VDD VSS TRIM3 TRIM2 TRIM1 TRIM0 RESET_N
XIREF VDD VSS IB_CMP IB_CC IB_OUT ICHG ITRIP VREF lw_iref
XDIV VDD VSS TRIM3 TRIM2 TRIM1 TRIM0 GOOD VDIV lw_div
XCOMP VDD VSS VDIV VREF IB_CMP GOOD lw_comp
XCORE VDD VSS TMR TMR XM XM B B XN XN PB IB_CC lw_mult_core
XMULT VDD VSS ICHG TMR XM V0 DIS DONE IB_CC PB lw_mult
XOUT VDD VSS TMR ITRIP IB_OUT GOOD V0 DIS DONE RESET_N lw_out

* supply decoupling on the IP's own rail
XCDEC VDD VSS cap_cmim w=36u l=36u ; 2 pF

* wire load estimates between blocks
CW1 VREF VSS 5f
CW2 VDIV VSS 5f
CW3 GOOD VSS 5f
CW4 TMR VSS 10f
CW5 ICHG VSS 5f
CW6 ITRIP VSS 5f
CW7 IB_CMP VSS 3f
CW8 IB_CC VSS 3f
CW9 IB_OUT VSS 3f
CW10 XM VSS 10f
CW11 PB VSS 3f
.ends
