* ----------------------------------------------------------------------------
* trim_switch.spice
* Trim capacitors to VSSA or back to VL
* ----------------------------------------------------------------------------
*
* A closed Ct has its bottom plate on VSSA. An open Ct has its bottom plate
* on VL through a transmission gate, so it holds no charge and only the
* junctions stay on VL, inside Cc. Left floating, the plate would follow VL
* below ground and the off switch would conduct.

.subckt trim_switch CT3 CT2 CT1 CT0 VL TRIM3 TRIM2 TRIM1 TRIM0 VDDA VSSA

* Input buffers
* TRIM is static and either level can sit in power-down, so every inverter
* has a long PMOS and a stacked NMOS pair, the least leaky of each kind.
xin3_p   trim3_b  TRIM3   VDDA     VDDA sg13_lv_pmos w=0.15u l=0.5u  $ long channel leaks least
xin3_n1  trim3_b  TRIM3   in3_mid  VSSA sg13_lv_nmos w=0.15u l=0.13u $ stacked pair
xin3_n2  in3_mid  TRIM3   VSSA     VSSA sg13_lv_nmos w=0.15u l=0.13u $ stacked pair
xout3_p  trim3    trim3_b VDDA     VDDA sg13_lv_pmos w=0.15u l=0.5u  $ long channel leaks least
xout3_n1 trim3    trim3_b out3_mid VSSA sg13_lv_nmos w=0.15u l=0.13u $ stacked pair
xout3_n2 out3_mid trim3_b VSSA     VSSA sg13_lv_nmos w=0.15u l=0.13u $ stacked pair

xin2_p   trim2_b  TRIM2   VDDA     VDDA sg13_lv_pmos w=0.15u l=0.5u  $ long channel leaks least
xin2_n1  trim2_b  TRIM2   in2_mid  VSSA sg13_lv_nmos w=0.15u l=0.13u $ stacked pair
xin2_n2  in2_mid  TRIM2   VSSA     VSSA sg13_lv_nmos w=0.15u l=0.13u $ stacked pair
xout2_p  trim2    trim2_b VDDA     VDDA sg13_lv_pmos w=0.15u l=0.5u  $ long channel leaks least
xout2_n1 trim2    trim2_b out2_mid VSSA sg13_lv_nmos w=0.15u l=0.13u $ stacked pair
xout2_n2 out2_mid trim2_b VSSA     VSSA sg13_lv_nmos w=0.15u l=0.13u $ stacked pair

xin1_p   trim1_b  TRIM1   VDDA     VDDA sg13_lv_pmos w=0.15u l=0.5u  $ long channel leaks least
xin1_n1  trim1_b  TRIM1   in1_mid  VSSA sg13_lv_nmos w=0.15u l=0.13u $ stacked pair
xin1_n2  in1_mid  TRIM1   VSSA     VSSA sg13_lv_nmos w=0.15u l=0.13u $ stacked pair
xout1_p  trim1    trim1_b VDDA     VDDA sg13_lv_pmos w=0.15u l=0.5u  $ long channel leaks least
xout1_n1 trim1    trim1_b out1_mid VSSA sg13_lv_nmos w=0.15u l=0.13u $ stacked pair
xout1_n2 out1_mid trim1_b VSSA     VSSA sg13_lv_nmos w=0.15u l=0.13u $ stacked pair

xin0_p   trim0_b  TRIM0   VDDA     VDDA sg13_lv_pmos w=0.15u l=0.5u  $ long channel leaks least
xin0_n1  trim0_b  TRIM0   in0_mid  VSSA sg13_lv_nmos w=0.15u l=0.13u $ stacked pair
xin0_n2  in0_mid  TRIM0   VSSA     VSSA sg13_lv_nmos w=0.15u l=0.13u $ stacked pair
xout0_p  trim0    trim0_b VDDA     VDDA sg13_lv_pmos w=0.15u l=0.5u  $ long channel leaks least
xout0_n1 trim0    trim0_b out0_mid VSSA sg13_lv_nmos w=0.15u l=0.13u $ stacked pair
xout0_n2 out0_mid trim0_b VSSA     VSSA sg13_lv_nmos w=0.15u l=0.13u $ stacked pair

* Switches
* The path to VSSA is a stacked pair, because when it is off it holds a plate
* at VL and would drain VL through a conversion. The path to VL is single
* minimum devices, because an open plate puts their junctions on VL, where
* they make each trim step about 0.5 fF short.
xgnd3_a CT3      trim3   gnd3_mid VSSA sg13_lv_nmos w=0.15u l=0.13u $ stacked pair
xgnd3_b gnd3_mid trim3   VSSA     VSSA sg13_lv_nmos w=0.15u l=0.13u $ stacked pair
xvl3_n  CT3      trim3_b VL       VSSA sg13_lv_nmos w=0.15u l=0.13u $ passes VL below the PMOS range
xvl3_p  CT3      trim3   VL       VDDA sg13_lv_pmos w=0.15u l=0.13u $ passes VL above the NMOS range

xgnd2_a CT2      trim2   gnd2_mid VSSA sg13_lv_nmos w=0.15u l=0.13u $ stacked pair
xgnd2_b gnd2_mid trim2   VSSA     VSSA sg13_lv_nmos w=0.15u l=0.13u $ stacked pair
xvl2_n  CT2      trim2_b VL       VSSA sg13_lv_nmos w=0.15u l=0.13u $ passes VL below the PMOS range
xvl2_p  CT2      trim2   VL       VDDA sg13_lv_pmos w=0.15u l=0.13u $ passes VL above the NMOS range

xgnd1_a CT1      trim1   gnd1_mid VSSA sg13_lv_nmos w=0.15u l=0.13u $ stacked pair
xgnd1_b gnd1_mid trim1   VSSA     VSSA sg13_lv_nmos w=0.15u l=0.13u $ stacked pair
xvl1_n  CT1      trim1_b VL       VSSA sg13_lv_nmos w=0.15u l=0.13u $ passes VL below the PMOS range
xvl1_p  CT1      trim1   VL       VDDA sg13_lv_pmos w=0.15u l=0.13u $ passes VL above the NMOS range

xgnd0_a CT0      trim0   gnd0_mid VSSA sg13_lv_nmos w=0.15u l=0.13u $ stacked pair
xgnd0_b gnd0_mid trim0   VSSA     VSSA sg13_lv_nmos w=0.15u l=0.13u $ stacked pair
xvl0_n  CT0      trim0_b VL       VSSA sg13_lv_nmos w=0.15u l=0.13u $ passes VL below the PMOS range
xvl0_p  CT0      trim0   VL       VDDA sg13_lv_pmos w=0.15u l=0.13u $ passes VL above the NMOS range

* Wire loads
xpar3_b   trim3_b  VSSA cparasitic c=0.5f
xpar3     trim3    VSSA cparasitic c=1f
xpar3_in  in3_mid  VSSA cparasitic c=0.2f
xpar3_out out3_mid VSSA cparasitic c=0.2f
xpar3_gnd gnd3_mid VSSA cparasitic c=0.2f
xpar2_b   trim2_b  VSSA cparasitic c=0.5f
xpar2     trim2    VSSA cparasitic c=1f
xpar2_in  in2_mid  VSSA cparasitic c=0.2f
xpar2_out out2_mid VSSA cparasitic c=0.2f
xpar2_gnd gnd2_mid VSSA cparasitic c=0.2f
xpar1_b   trim1_b  VSSA cparasitic c=0.5f
xpar1     trim1    VSSA cparasitic c=1f
xpar1_in  in1_mid  VSSA cparasitic c=0.2f
xpar1_out out1_mid VSSA cparasitic c=0.2f
xpar1_gnd gnd1_mid VSSA cparasitic c=0.2f
xpar0_b   trim0_b  VSSA cparasitic c=0.5f
xpar0     trim0    VSSA cparasitic c=1f
xpar0_in  in0_mid  VSSA cparasitic c=0.2f
xpar0_out out0_mid VSSA cparasitic c=0.2f
xpar0_gnd gnd0_mid VSSA cparasitic c=0.2f

.ends trim_switch
