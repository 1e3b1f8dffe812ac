* ----------------------------------------------------------------------------
* bp_switch.spice
* Three-way bottom-plate switch with break-before-make driver
* ----------------------------------------------------------------------------
*
* BOT goes to VREFP while TOREFP is high, to VREFN while TOREFN is high, and
* to VMC otherwise. The logic never raises both. The switch widths follow the
* bit's weight and are set per instance (wrefp, wrefn, wmc); the driver is the
* same for every bit.

.subckt bp_switch BOT TOREFP TOREFN VREFP VREFN VMC VDDA VSSA
+ wrefp=0.6u wrefn=0.3u wmc=2u

* VMC enable
* Series PMOS make the NOR slow to rise, so that VMC reconnects only after the
* reference switch has opened at the start of sampling.
xnor_p1  nor_mid  TOREFP VDDA    VDDA sg13_lv_pmos w=0.15u l=0.13u
xnor_p2  vmc_on   TOREFN nor_mid VDDA sg13_lv_pmos w=0.15u l=0.13u
xnor_n1  vmc_on   TOREFP VSSA    VSSA sg13_lv_nmos w=0.15u l=0.13u
xnor_n2  vmc_on   TOREFN VSSA    VSSA sg13_lv_nmos w=0.15u l=0.13u
xinv_p   vmc_off  vmc_on VDDA    VDDA sg13_lv_pmos w=0.3u  l=0.13u
xinv_n   vmc_off  vmc_on VSSA    VSSA sg13_lv_nmos w=0.15u l=0.13u

* Reference gates
* Each reference switch waits for vmc_off, so VMC has opened before a
* reference connects.
xnandp_p1 refp_b TOREFP  VDDA      VDDA sg13_lv_pmos w=0.15u l=0.13u
xnandp_p2 refp_b vmc_off VDDA      VDDA sg13_lv_pmos w=0.15u l=0.13u
xnandp_n1 refp_b TOREFP  nandp_mid VSSA sg13_lv_nmos w=0.15u l=0.13u
xnandp_n2 nandp_mid vmc_off VSSA   VSSA sg13_lv_nmos w=0.15u l=0.13u
xnandn_p1 refn_b TOREFN  VDDA      VDDA sg13_lv_pmos w=0.15u l=0.13u
xnandn_p2 refn_b vmc_off VDDA      VDDA sg13_lv_pmos w=0.15u l=0.13u
xnandn_n1 refn_b TOREFN  nandn_mid VSSA sg13_lv_nmos w=0.15u l=0.13u
xnandn_n2 nandn_mid vmc_off VSSA   VSSA sg13_lv_nmos w=0.15u l=0.13u
xinvn_p   refn   refn_b  VDDA      VDDA sg13_lv_pmos w=0.3u  l=0.13u
xinvn_n   refn   refn_b  VSSA      VSSA sg13_lv_nmos w=0.15u l=0.13u

* Switches
* Minimum length: on this kit a narrow lv device leaks least at 0.13 um.
xsw_refp BOT refp_b  VREFP VDDA sg13_lv_pmos w={wrefp} l=0.13u
xsw_refn BOT refn    VREFN VSSA sg13_lv_nmos w={wrefn} l=0.13u
xsw_vmcn BOT vmc_on  VMC   VSSA sg13_lv_nmos w={wmc}   l=0.13u
xsw_vmcp BOT vmc_off VMC   VDDA sg13_lv_pmos w={wmc}   l=0.13u

* Wire loads
xpar_on   vmc_on  VSSA cparasitic c=1f
xpar_off  vmc_off VSSA cparasitic c=1f
xpar_refp refp_b  VSSA cparasitic c=1f
xpar_refn refn    VSSA cparasitic c=1f

.ends bp_switch
