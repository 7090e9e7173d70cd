* Bias from lw_iref: IB_CC on node ib and ICHG on node ichg (through Vichg, which reads it); its
* other outputs are loaded as in iref_start. Included by ceq.sp, hold_loop.sp and cc_loop.sp, so
* each loop and C_eq runs on the corner's own currents.
XIREF vdd 0 ib_cmp ib ib_out ichg_ref itrip vref lw_iref
Vichg ichg_ref ichg 0
XLCMP ib_cmp ib_cmp 0 0 sg13_lv_nmos w=0.5u l=10u
XLOUT ib_out ib_out 0 0 sg13_lv_nmos w=0.5u l=10u
XRT1 itrip trip_1 0 rppd w=0.5u l=5300u b=0
XRT2 trip_1 trip_2 0 rppd w=0.5u l=5300u b=0
XRT3 trip_2 trip_3 0 rppd w=0.5u l=5300u b=0
XRT4 trip_3 0 0 rppd w=0.5u l=5300u b=0
XLREF 0 vref 0 0 sg13_lv_nmos w=2u l=2u
