* ----------------------------------------------------------------------------
* bp_switch.spice
* Three-way bottom-plate switch with break-before-make driver
* ----------------------------------------------------------------------------
*
* Each gate of the interlock takes its supply from the switch gate that must
* let go first, so that the order holds by construction:
*
*   vmc_on   charges from refp_b, so it stays below the VREFP gate's level
*   refp_b   discharges only once vmc_off is high and through TOREFP
*   refn     charges from vmc_off, so it stays below the VMC PMOS gate's level
*
* vmc_off follows vmc_on through an inverter, so vmc_off high means that both
* VMC gates have let go. vmc_on charges only through a PMOS gated by refn, so
* it rises after the VREFN gate has fallen. Break-before-make thus holds in
* both directions.
*
* In power-down (TOREFP and TOREFN low) refp_b, vmc_on and down_b are high and
* vmc_off and refn low. Four paths see the full supply there: the refp_b
* stack, the single vmc_on and down_b pull-downs and the vmc_off pull-up.
* In this kit's models a minimum NMOS leaks least of the single NMOS (longer
* ones leak more, 3.3 nA at 0.5 um against 0.29 nA at ff, 1.32 V, 70 C) and a
* long PMOS least of the PMOS, so those NMOS are minimum devices and the PMOS
* is long. Every other off device has both ends at one level in power-down.

.subckt bp_switch BOT TOREFP TOREFN VREFP VREFN VMC VDDA VSSA
+ wrefp=0.6u wrefn=0.3u wmc=2u

* VREFP gate
xrefp_p  refp_b   TOREFP  VDDA     VDDA sg13_lv_pmos w=0.15u l=0.13u $ minimum; lifts the VREFP gate and, through it, vmc_on
xrefp_n1 refp_b   vmc_off refp_mid VSSA sg13_lv_nmos w=0.15u l=0.13u $ minimum; on top, so refp_b shares no charge as TOREFP rises
xrefp_n2 refp_mid TOREFP  VSSA     VSSA sg13_lv_nmos w=0.15u l=0.13u $ minimum; with xrefp_n1 a stack in power-down

* VMC NMOS gate
xon_p1 on_1   TOREFP refp_b VDDA sg13_lv_pmos w=0.15u l=0.13u $ minimum; cuts vmc_on off refp_b while TOREFP is high
xon_p2 on_2   TOREFN on_1   VDDA sg13_lv_pmos w=0.15u l=0.13u $ minimum
xon_p3 vmc_on refn   on_2   VDDA sg13_lv_pmos w=0.15u l=0.5u  $ conducts once the VREFN gate has fallen; long, so VMC closes a few 100 ps after VREFN has let go
xon_n1 vmc_on TOREFP VSSA   VSSA sg13_lv_nmos w=0.15u l=0.13u $ minimum, the least leaky NMOS, off in power-down
xon_n2 vmc_on TOREFN down_b VSSA sg13_lv_nmos w=0.15u l=0.13u $ minimum; both ends high in power-down

* VMC PMOS gate
xoff_p vmc_off vmc_on VDDA VDDA sg13_lv_pmos w=0.15u l=1u    $ off in power-down: long channel leaks least
xoff_n vmc_off vmc_on VSSA VSSA sg13_lv_nmos w=0.15u l=0.13u $ minimum

* VREFN gate
xdown_p down_b TOREFN  VDDA    VDDA sg13_lv_pmos w=0.15u l=0.13u $ minimum
xdown_n down_b TOREFN  VSSA    VSSA sg13_lv_nmos w=0.15u l=0.13u $ minimum, the least leaky NMOS, off in power-down
xrefn_p refn   down_b  vmc_off VDDA sg13_lv_pmos w=0.15u l=0.13u $ minimum; both ends low in power-down
xrefn_n refn   down_b  VSSA    VSSA sg13_lv_nmos w=0.15u l=0.13u $ minimum

* Switches
xsw_refp BOT refp_b  VREFP VDDA sg13_lv_pmos w={wrefp} l=0.13u $ full overdrive: small
xsw_refn BOT refn    VREFN VSSA sg13_lv_nmos w={wrefn} l=0.13u $ full overdrive: small
xsw_vmcn BOT vmc_on  VMC   VSSA sg13_lv_nmos w={wmc}   l=0.13u $ sets the settling: 41 kOhm um at VMC, ss, 1.08 V, 0 C
xsw_vmcp BOT vmc_off VMC   VDDA sg13_lv_pmos w={wmc}   l=0.13u $ helps away from VMC only (650 kOhm um at VMC, ss)

* Wire loads
xpar_refp refp_b   VSSA cparasitic c=1f
xpar_on   vmc_on   VSSA cparasitic c=1f
xpar_off  vmc_off  VSSA cparasitic c=1f
xpar_refn refn     VSSA cparasitic c=1f
xpar_down down_b   VSSA cparasitic c=0.5f
xpar_m1   refp_mid VSSA cparasitic c=0.2f
xpar_m2   on_1     VSSA cparasitic c=0.2f
xpar_m3   on_2     VSSA cparasitic c=0.2f

.ends bp_switch
