* ----------------------------------------------------------------------------
* lsb_reset.spice
* Holds the LSB-segment node at VMC while sampling
* ----------------------------------------------------------------------------
*
* VL sits at VMC whatever the input, so the charge that the switch injects on
* opening does not depend on the signal. The switch is also closed in
* power-down, so that VL never floats.

.subckt lsb_reset VL SAMPLE PD VMC VDDA VSSA

* Input buffers
xsample_p  sample_b   SAMPLE VDDA       VDDA sg13_lv_pmos w=0.15u l=0.13u $ on in power-down
xsample_n1 sample_b   SAMPLE sample_mid VSSA sg13_lv_nmos w=0.15u l=0.13u $ off in power-down: a stacked pair leaks a third of one device
xsample_n2 sample_mid SAMPLE VSSA       VSSA sg13_lv_nmos w=0.15u l=0.13u $ stacked pair
xpd_p      pd_b       PD     VDDA       VDDA sg13_lv_pmos w=0.15u l=0.5u  $ off in power-down: long channel leaks least
xpd_n      pd_b       PD     VSSA       VSSA sg13_lv_nmos w=0.15u l=0.13u $ minimum

* Reset enable, SAMPLE or PD
xrst_p1 rst     sample_b VDDA    VDDA sg13_lv_pmos w=0.15u l=0.13u $ minimum
xrst_p2 rst     pd_b     VDDA    VDDA sg13_lv_pmos w=0.15u l=0.13u $ minimum
xrst_n1 rst     sample_b rst_mid VSSA sg13_lv_nmos w=0.15u l=0.13u $ series pair, off in power-down
xrst_n2 rst_mid pd_b     VSSA    VSSA sg13_lv_nmos w=0.15u l=0.13u $ series pair
xrstb_p rst_b   rst      VDDA    VDDA sg13_lv_pmos w=0.15u l=0.5u  $ off in power-down: long channel leaks least
xrstb_n rst_b   rst      VSSA    VSSA sg13_lv_nmos w=0.15u l=0.13u $ minimum

* Switch
* Sized for the load during sampling, not for the weight in conversion: with
* the LSB bits' VMC gates it returns VL to VMC with a time constant of about
* 43 ns at ss, 1.08 V, 0 C, and 71 ns with this NMOS at half strength. The
* pair puts 3.3 fF on VL, inside Cc.
xsw_n VL rst   VMC VSSA sg13_lv_nmos w=2u l=0.13u $ 20 kOhm at VMC, ss, 1.08 V, 0 C
xsw_p VL rst_b VMC VDDA sg13_lv_pmos w=2u l=0.13u $ as wide as the NMOS, so their gate coupling cancels

* Wire loads
xpar_sample sample_b   VSSA cparasitic c=0.5f
xpar_pd     pd_b       VSSA cparasitic c=0.5f
xpar_rst    rst        VSSA cparasitic c=1f
xpar_rstb   rst_b      VSSA cparasitic c=1f
xpar_m1     sample_mid VSSA cparasitic c=0.2f
xpar_m2     rst_mid    VSSA cparasitic c=0.2f

.ends lsb_reset
