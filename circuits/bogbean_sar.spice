* ----------------------------------------------------------------------------
* bogbean_sar.spice
* Top level of the 10-bit differential SAR converter
* ----------------------------------------------------------------------------
*
* The benches include this file and instantiate it; it is no listed cell of
* the signoff configuration, so that its blocks keep their own views. The
* conversion control enters through d_cosim from build/rtl/sar_ctrl_cosim.so,
* which make builds from rtl/.

.subckt bogbean_sar VINP VINN VREFP VREFN VMC VDDA VSSA VDDD VSSD CLK PD
+ TRIM3 TRIM2 TRIM1 TRIM0
+ DOUT9 DOUT8 DOUT7 DOUT6 DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0 DRDY

* ---- Sampling switches ------------------------------------------------------

xsw_p VINP topp sample PD VMC VDDA VSSA bootstrap_switch
xsw_n VINN topn sample PD VMC VDDA VSSA bootstrap_switch

* ---- Capacitor array --------------------------------------------------------

xdac topp topn vlp vln
+ bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bpd
+ bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bnd
+ ctp3 ctp2 ctp1 ctp0 ctn3 ctn2 ctn1 ctn0 VSSA cdac_array

* ---- Bottom-plate switches --------------------------------------------------

* Bit 8 carries 8 Cu and must settle 256 LSB within the low half-period. At
* ss, 1.08 V and 0 C the VMC NMOS has only about 0.1 V of overdrive (44 kOhm
* um), so its gate is 2 um; the reference switches have full overdrive and
* need far less. The LSB-segment VMC gates are sized for their load while VL
* returns to VMC during sampling, not for their weight in conversion: each
* settles its own units within about 19 ns at ss, 1.08 V, 0 C.
*
* A small VMC gate also has a large threshold sigma, 3.9 mV um over the root
* of its area, and 4 sigma of a 0.3 um gate takes 79 mV of that 0.1 V. Every
* VMC gate must pull its plate back within the half period after the top
* plate's kick with its device 4 sigma slow (design review, finding R19), so
* bits 5 and 6 are wider than their weight alone needs. Residues below are
* from the vmc_settle bench at ss_cold (signoff sim, schematic switches on
* the extracted array).
xbp_p8 bp8 up8 dn8 VREFP VREFN VMC VDDA VSSA bp_switch wrefp=0.6u  wrefn=0.3u  wmc=2u   $ 8 Cu back from a reference within the half period
xbp_n8 bn8 dn8 up8 VREFP VREFN VMC VDDA VSSA bp_switch wrefp=0.6u  wrefn=0.3u  wmc=2u   $ as xbp_p8
xbp_p7 bp7 up7 dn7 VREFP VREFN VMC VDDA VSSA bp_switch wrefp=0.3u  wrefn=0.15u wmc=1u   $ 4 sigma slow leaves 0.016 LSB
xbp_n7 bn7 dn7 up7 VREFP VREFN VMC VDDA VSSA bp_switch wrefp=0.3u  wrefn=0.15u wmc=1u   $ as xbp_p7
xbp_p6 bp6 up6 dn6 VREFP VREFN VMC VDDA VSSA bp_switch wrefp=0.15u wrefn=0.15u wmc=0.8u $ 4 sigma slow leaves 0.001 LSB, 0.23 at 0.5 um
xbp_n6 bn6 dn6 up6 VREFP VREFN VMC VDDA VSSA bp_switch wrefp=0.15u wrefn=0.15u wmc=0.8u $ as xbp_p6
xbp_p5 bp5 up5 dn5 VREFP VREFN VMC VDDA VSSA bp_switch wrefp=0.15u wrefn=0.15u wmc=0.5u $ 4 sigma slow leaves 0.007 LSB, 0.30 at 0.3 um
xbp_n5 bn5 dn5 up5 VREFP VREFN VMC VDDA VSSA bp_switch wrefp=0.15u wrefn=0.15u wmc=0.5u $ as xbp_p5
xbp_p4 bp4 up4 dn4 VREFP VREFN VMC VDDA VSSA bp_switch wrefp=0.15u wrefn=0.15u wmc=1.2u $ VL reset while sampling
xbp_n4 bn4 dn4 up4 VREFP VREFN VMC VDDA VSSA bp_switch wrefp=0.15u wrefn=0.15u wmc=1.2u $ as xbp_p4
xbp_p3 bp3 up3 dn3 VREFP VREFN VMC VDDA VSSA bp_switch wrefp=0.15u wrefn=0.15u wmc=0.6u $ VL reset while sampling
xbp_n3 bn3 dn3 up3 VREFP VREFN VMC VDDA VSSA bp_switch wrefp=0.15u wrefn=0.15u wmc=0.6u $ as xbp_p3
xbp_p2 bp2 up2 dn2 VREFP VREFN VMC VDDA VSSA bp_switch wrefp=0.15u wrefn=0.15u wmc=0.3u $ VL reset while sampling; 4 sigma slow leaves 0.017 LSB
xbp_n2 bn2 dn2 up2 VREFP VREFN VMC VDDA VSSA bp_switch wrefp=0.15u wrefn=0.15u wmc=0.3u $ as xbp_p2
xbp_p1 bp1 up1 dn1 VREFP VREFN VMC VDDA VSSA bp_switch wrefp=0.15u wrefn=0.15u wmc=0.3u $ VL reset while sampling
xbp_n1 bn1 dn1 up1 VREFP VREFN VMC VDDA VSSA bp_switch wrefp=0.15u wrefn=0.15u wmc=0.3u $ as xbp_p1

* Dummies, one-sided after b1
xdm_p bpd dmp VREFN VMC VDDA VSSA dummy_switch wmc=0.3u $ as the 1-unit LSB bit; 4 sigma slow leaves 0.003 LSB
xdm_n bnd dmn VREFN VMC VDDA VSSA dummy_switch wmc=0.3u $ as xdm_p

* ---- LSB-node resets and trim -----------------------------------------------

xrst_p vlp sample PD VMC VDDA VSSA lsb_reset
xrst_n vln sample PD VMC VDDA VSSA lsb_reset
xtrim_p ctp3 ctp2 ctp1 ctp0 vlp TRIM3 TRIM2 TRIM1 TRIM0 VDDA VSSA trim_switch
xtrim_n ctn3 ctn2 ctn1 ctn0 vln TRIM3 TRIM2 TRIM1 TRIM0 VDDA VSSA trim_switch

* ---- Comparator -------------------------------------------------------------

xcmp topp topn cmpclk outp outn VDDA VSSA comparator

* Kit cells at the comparator output load it as the logic's input does; the
* unused side gets the same load, so that the latch stays balanced.
xbuf_comp comp  outp VDDD VSSD sg13g2_buf_1
xbuf_dump comp_unused outn VDDD VSSD sg13g2_buf_1

* ---- Conversion control -----------------------------------------------------

* Bridges at VDDD/2 with 100 ps edges
acomp_in [CLK PD comp] [clk_d pd_d comp_d] bridge_in
.model bridge_in adc_bridge(in_low={vddd/2} in_high={vddd/2})

adut [comp_d pd_d clk_d]
+ [sample_d cmpclk_d up8_d up7_d up6_d up5_d up4_d up3_d up2_d up1_d
+  dn8_d dn7_d dn6_d dn5_d dn4_d dn3_d dn2_d dn1_d dmp_d dmn_d
+  dout9_d dout8_d dout7_d dout6_d dout5_d dout4_d dout3_d dout2_d dout1_d dout0_d
+  drdy_d] sar_ctrl_model
.model sar_ctrl_model d_cosim simulation="$ROOT/build/rtl/sar_ctrl_cosim.so"

* The bridges end at the logic's own nets; kit buffers on VDDD drive every
* analog input, so the switch cells see the edges of real cells.
aout [sample_d cmpclk_d up8_d up7_d up6_d up5_d up4_d up3_d up2_d up1_d
+  dn8_d dn7_d dn6_d dn5_d dn4_d dn3_d dn2_d dn1_d dmp_d dmn_d
+  dout9_d dout8_d dout7_d dout6_d dout5_d dout4_d dout3_d dout2_d dout1_d dout0_d
+  drdy_d]
+ [sample_logic cmpclk_logic up8_logic up7_logic up6_logic up5_logic
+  up4_logic up3_logic up2_logic up1_logic
+  dn8_logic dn7_logic dn6_logic dn5_logic dn4_logic dn3_logic dn2_logic dn1_logic
+  dmp_logic dmn_logic
+  DOUT9 DOUT8 DOUT7 DOUT6 DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0
+  DRDY] bridge_out
.model bridge_out dac_bridge(out_low=0 out_high={vddd} t_rise=100p t_fall=100p)

* ---- Control buffers --------------------------------------------------------

* SAMPLE drives both sampling switches, both LSB resets and 10 fF of wire,
* about 32 fF in all.
xdrive_sample sample sample_logic VDDD VSSD sg13g2_buf_2
xdrive_cmpclk cmpclk cmpclk_logic VDDD VSSD sg13g2_buf_1

* Each UP and DN line drives the input gates of a P and an N cell, about
* three minimum gates each.
xdrive_up8 up8 up8_logic VDDD VSSD sg13g2_buf_1
xdrive_up7 up7 up7_logic VDDD VSSD sg13g2_buf_1
xdrive_up6 up6 up6_logic VDDD VSSD sg13g2_buf_1
xdrive_up5 up5 up5_logic VDDD VSSD sg13g2_buf_1
xdrive_up4 up4 up4_logic VDDD VSSD sg13g2_buf_1
xdrive_up3 up3 up3_logic VDDD VSSD sg13g2_buf_1
xdrive_up2 up2 up2_logic VDDD VSSD sg13g2_buf_1
xdrive_up1 up1 up1_logic VDDD VSSD sg13g2_buf_1
xdrive_dn8 dn8 dn8_logic VDDD VSSD sg13g2_buf_1
xdrive_dn7 dn7 dn7_logic VDDD VSSD sg13g2_buf_1
xdrive_dn6 dn6 dn6_logic VDDD VSSD sg13g2_buf_1
xdrive_dn5 dn5 dn5_logic VDDD VSSD sg13g2_buf_1
xdrive_dn4 dn4 dn4_logic VDDD VSSD sg13g2_buf_1
xdrive_dn3 dn3 dn3_logic VDDD VSSD sg13g2_buf_1
xdrive_dn2 dn2 dn2_logic VDDD VSSD sg13g2_buf_1
xdrive_dn1 dn1 dn1_logic VDDD VSSD sg13g2_buf_1
xdrive_dmp dmp dmp_logic VDDD VSSD sg13g2_buf_1
xdrive_dmn dmn dmn_logic VDDD VSSD sg13g2_buf_1

* ---- Wire loads -------------------------------------------------------------

* Control lines run across the array to 16 switch cells.
xpar_sample sample VSSA cparasitic c=10f
xpar_cmpclk cmpclk VSSA cparasitic c=5f
xpar_clk    CLK    VSSD cparasitic c=5f
xpar_comp   comp   VSSD cparasitic c=3f

* Route from the array's edge to the blocks beside it, estimated until the
* core is drawn: about 40 um of top metal on each top plate (sampling switch
* and comparator), 20 um on each LSB-segment node (reset and trim bank) and
* 30 um of lower metal on each bit line to its switch cell.
xroute_topp topp VSSA cparasitic c=4f
xroute_topn topn VSSA cparasitic c=4f
xroute_vlp  vlp  VSSA cparasitic c=2f
xroute_vln  vln  VSSA cparasitic c=2f
xroute_bp8  bp8  VSSA cparasitic c=3f
xroute_bp7  bp7  VSSA cparasitic c=3f
xroute_bp6  bp6  VSSA cparasitic c=3f
xroute_bp5  bp5  VSSA cparasitic c=3f
xroute_bp4  bp4  VSSA cparasitic c=3f
xroute_bp3  bp3  VSSA cparasitic c=3f
xroute_bp2  bp2  VSSA cparasitic c=3f
xroute_bp1  bp1  VSSA cparasitic c=3f
xroute_bpd  bpd  VSSA cparasitic c=3f
xroute_bn8  bn8  VSSA cparasitic c=3f
xroute_bn7  bn7  VSSA cparasitic c=3f
xroute_bn6  bn6  VSSA cparasitic c=3f
xroute_bn5  bn5  VSSA cparasitic c=3f
xroute_bn4  bn4  VSSA cparasitic c=3f
xroute_bn3  bn3  VSSA cparasitic c=3f
xroute_bn2  bn2  VSSA cparasitic c=3f
xroute_bn1  bn1  VSSA cparasitic c=3f
xroute_bnd  bnd  VSSA cparasitic c=3f

.ends bogbean_sar
