* ----------------------------------------------------------------------------
* trim_switch.spice
* Trim capacitors to VSSA or back to VL
* ----------------------------------------------------------------------------
*
* A closed Ct has its bottom plate on VSSA. An open Ct has its bottom plate
* on VL through a transmission gate, so it holds no charge and only the
* junctions stay on VL, inside Cc. Left floating, the plate would follow VL
* below ground and the off switch would conduct.
*
* TRIM is static and drives the switch gates directly; one inverter per bit
* gives the complement. The path to VSSA runs through that inverter's NMOS:
* an open Ct's ground switch then has VDDA at its far end and 0 V on its
* gate, so it sits about 0.5 V below threshold and draws no current from VL
* over a conversion. The path to VL is single minimum devices, because an
* open plate puts their junctions on VL, where they make each trim step about
* 0.5 fF short. The ground switch has the width of the device it replaces, so
* the junctions on VL are unchanged.
*
* Either TRIM level can sit in power-down. Each inverter then leaks through
* one device with the full supply across it: a long PMOS for TRIM high, a
* minimum NMOS for TRIM low, the least leaky of each kind in this kit.

.subckt trim_switch CT3 CT2 CT1 CT0 VL TRIM3 TRIM2 TRIM1 TRIM0 VDDA VSSA

* Bit 3
xin3_p trim3_b TRIM3   VDDA      VDDA sg13_lv_pmos w=0.15u l=1u    $ long channel leaks least
xin3_n trim3_b TRIM3   VSSA      VSSA sg13_lv_nmos w=0.15u l=0.13u $ minimum, the least leaky NMOS; also the ground path's lower device
xgnd3  CT3     TRIM3   trim3_b VSSA sg13_lv_nmos w=0.15u l=0.13u $ to VSSA through xin3_n; minimum, as the device it replaces
xvl3_n CT3     trim3_b VL        VSSA sg13_lv_nmos w=0.15u l=0.13u $ passes VL below the PMOS range
xvl3_p CT3     TRIM3   VL        VDDA sg13_lv_pmos w=0.15u l=0.13u $ passes VL above the NMOS range

* Bit 2
xin2_p trim2_b TRIM2   VDDA      VDDA sg13_lv_pmos w=0.15u l=1u    $ long channel leaks least
xin2_n trim2_b TRIM2   VSSA      VSSA sg13_lv_nmos w=0.15u l=0.13u $ minimum, the least leaky NMOS; also the ground path's lower device
xgnd2  CT2     TRIM2   trim2_b VSSA sg13_lv_nmos w=0.15u l=0.13u $ to VSSA through xin2_n; minimum, as the device it replaces
xvl2_n CT2     trim2_b VL        VSSA sg13_lv_nmos w=0.15u l=0.13u $ passes VL below the PMOS range
xvl2_p CT2     TRIM2   VL        VDDA sg13_lv_pmos w=0.15u l=0.13u $ passes VL above the NMOS range

* Bit 1
xin1_p trim1_b TRIM1   VDDA      VDDA sg13_lv_pmos w=0.15u l=1u    $ long channel leaks least
xin1_n trim1_b TRIM1   VSSA      VSSA sg13_lv_nmos w=0.15u l=0.13u $ minimum, the least leaky NMOS; also the ground path's lower device
xgnd1  CT1     TRIM1   trim1_b VSSA sg13_lv_nmos w=0.15u l=0.13u $ to VSSA through xin1_n; minimum, as the device it replaces
xvl1_n CT1     trim1_b VL        VSSA sg13_lv_nmos w=0.15u l=0.13u $ passes VL below the PMOS range
xvl1_p CT1     TRIM1   VL        VDDA sg13_lv_pmos w=0.15u l=0.13u $ passes VL above the NMOS range

* Bit 0
xin0_p trim0_b TRIM0   VDDA      VDDA sg13_lv_pmos w=0.15u l=1u    $ long channel leaks least
xin0_n trim0_b TRIM0   VSSA      VSSA sg13_lv_nmos w=0.15u l=0.13u $ minimum, the least leaky NMOS; also the ground path's lower device
xgnd0  CT0     TRIM0   trim0_b VSSA sg13_lv_nmos w=0.15u l=0.13u $ to VSSA through xin0_n; minimum, as the device it replaces
xvl0_n CT0     trim0_b VL        VSSA sg13_lv_nmos w=0.15u l=0.13u $ passes VL below the PMOS range
xvl0_p CT0     TRIM0   VL        VDDA sg13_lv_pmos w=0.15u l=0.13u $ passes VL above the NMOS range

* Wire loads
xpar3_b trim3_b VSSA cparasitic c=0.5f
xpar2_b trim2_b VSSA cparasitic c=0.5f
xpar1_b trim1_b VSSA cparasitic c=0.5f
xpar0_b trim0_b VSSA cparasitic c=0.5f

.ends trim_switch
