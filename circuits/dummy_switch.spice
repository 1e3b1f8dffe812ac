* ----------------------------------------------------------------------------
* dummy_switch.spice
* Two-way VMC or VREFN switch of an LSB dummy
* ----------------------------------------------------------------------------
*
* The dummy of the higher side alone steps from VMC to VREFN after b1. That
* one-sided step is 1 LSB, half the smallest two-sided step, and makes the
* tenth comparison.

.subckt dummy_switch BOT TOREFN VREFN VMC VDDA VSSA

* VMC enable
xinv1_p vmc_on  TOREFN VDDA VDDA sg13_lv_pmos w=0.15u l=0.13u
xinv1_n vmc_on  TOREFN VSSA VSSA sg13_lv_nmos w=0.15u l=0.13u
xinv2_p vmc_off vmc_on VDDA VDDA sg13_lv_pmos w=0.3u  l=0.13u
xinv2_n vmc_off vmc_on VSSA VSSA sg13_lv_nmos w=0.15u l=0.13u

* Reference gate, waits for vmc_off
xnand_p1 refn_b TOREFN  VDDA     VDDA sg13_lv_pmos w=0.15u l=0.13u
xnand_p2 refn_b vmc_off VDDA     VDDA sg13_lv_pmos w=0.15u l=0.13u
xnand_n1 refn_b TOREFN  nand_mid VSSA sg13_lv_nmos w=0.15u l=0.13u
xnand_n2 nand_mid vmc_off VSSA   VSSA sg13_lv_nmos w=0.15u l=0.13u
xinv3_p  refn   refn_b  VDDA     VDDA sg13_lv_pmos w=0.3u  l=0.13u
xinv3_n  refn   refn_b  VSSA     VSSA sg13_lv_nmos w=0.15u l=0.13u

* Switches, sized as the 1-unit LSB bit
xsw_refn BOT refn    VREFN VSSA sg13_lv_nmos w=0.15u l=0.13u
xsw_vmcn BOT vmc_on  VMC   VSSA sg13_lv_nmos w=0.3u  l=0.13u
xsw_vmcp BOT vmc_off VMC   VDDA sg13_lv_pmos w=0.3u  l=0.13u

* Wire loads
xpar_on   vmc_on  VSSA cparasitic c=1f
xpar_off  vmc_off VSSA cparasitic c=1f
xpar_refn refn    VSSA cparasitic c=1f

.ends dummy_switch
