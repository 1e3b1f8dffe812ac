* ----------------------------------------------------------------------------
* lsb_reset.spice
* Holds the LSB-segment node at VMC while sampling
* ----------------------------------------------------------------------------
*
* VL sits at VMC whatever the input, so the charge that the switch injects on
* opening does not depend on the signal. The switch is also closed in
* power-down, so that VL never floats.

.subckt lsb_reset VL SAMPLE PD VMC VDDA VSSA

* Reset enable, SAMPLE or PD
xnor_p1 nor_mid  SAMPLE VDDA    VDDA sg13_lv_pmos w=0.15u l=0.13u
xnor_p2 rst_b    PD     nor_mid VDDA sg13_lv_pmos w=0.15u l=0.13u
xnor_n1 rst_b    SAMPLE VSSA    VSSA sg13_lv_nmos w=0.15u l=0.13u
xnor_n2 rst_b    PD     VSSA    VSSA sg13_lv_nmos w=0.15u l=0.13u
xinv_p  rst      rst_b  VDDA    VDDA sg13_lv_pmos w=0.3u  l=0.13u
xinv_n  rst      rst_b  VSSA    VSSA sg13_lv_nmos w=0.15u l=0.13u

* Switch
* VL carries about 17 Cu and is reset over 833 ns, so a small gate keeps its
* junction in Cc small.
xsw_n VL rst   VMC VSSA sg13_lv_nmos w=0.5u l=0.13u
xsw_p VL rst_b VMC VDDA sg13_lv_pmos w=0.5u l=0.13u

* Wire loads
xpar_rst  rst   VSSA cparasitic c=1f
xpar_rstb rst_b VSSA cparasitic c=1f

.ends lsb_reset
