* ----------------------------------------------------------------------------
* trim_switch.spice
* Connects the trim capacitors Ct to VSSA by TRIM[3:0]
* ----------------------------------------------------------------------------
*
* TRIM is static. An open switch leaves its drain junction in series with its
* Ct, and that small remainder is part of Cc, which the trim absorbs.

.subckt trim_switch CT3 CT2 CT1 CT0 TRIM3 TRIM2 TRIM1 TRIM0 VDDA VSSA

* Input buffers
xinv3a_p trim3_b TRIM3   VDDA VDDA sg13_lv_pmos w=0.15u l=0.13u
xinv3a_n trim3_b TRIM3   VSSA VSSA sg13_lv_nmos w=0.15u l=0.13u
xinv3b_p trim3   trim3_b VDDA VDDA sg13_lv_pmos w=0.15u l=0.13u
xinv3b_n trim3   trim3_b VSSA VSSA sg13_lv_nmos w=0.15u l=0.13u
xinv2a_p trim2_b TRIM2   VDDA VDDA sg13_lv_pmos w=0.15u l=0.13u
xinv2a_n trim2_b TRIM2   VSSA VSSA sg13_lv_nmos w=0.15u l=0.13u
xinv2b_p trim2   trim2_b VDDA VDDA sg13_lv_pmos w=0.15u l=0.13u
xinv2b_n trim2   trim2_b VSSA VSSA sg13_lv_nmos w=0.15u l=0.13u
xinv1a_p trim1_b TRIM1   VDDA VDDA sg13_lv_pmos w=0.15u l=0.13u
xinv1a_n trim1_b TRIM1   VSSA VSSA sg13_lv_nmos w=0.15u l=0.13u
xinv1b_p trim1   trim1_b VDDA VDDA sg13_lv_pmos w=0.15u l=0.13u
xinv1b_n trim1   trim1_b VSSA VSSA sg13_lv_nmos w=0.15u l=0.13u
xinv0a_p trim0_b TRIM0   VDDA VDDA sg13_lv_pmos w=0.15u l=0.13u
xinv0a_n trim0_b TRIM0   VSSA VSSA sg13_lv_nmos w=0.15u l=0.13u
xinv0b_p trim0   trim0_b VDDA VDDA sg13_lv_pmos w=0.15u l=0.13u
xinv0b_n trim0   trim0_b VSSA VSSA sg13_lv_nmos w=0.15u l=0.13u

* Switches
* Minimum width keeps the open-switch junction near 0.3 fF; the closed switch
* still charges 8 Ct (80 fF) within a nanosecond.
xsw3 CT3 trim3 VSSA VSSA sg13_lv_nmos w=0.15u l=0.13u
xsw2 CT2 trim2 VSSA VSSA sg13_lv_nmos w=0.15u l=0.13u
xsw1 CT1 trim1 VSSA VSSA sg13_lv_nmos w=0.15u l=0.13u
xsw0 CT0 trim0 VSSA VSSA sg13_lv_nmos w=0.15u l=0.13u

.ends trim_switch
