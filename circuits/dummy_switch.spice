* ----------------------------------------------------------------------------
* dummy_switch.spice
* Two-way VMC or VREFN switch of an LSB dummy
* ----------------------------------------------------------------------------
*
* The dummy of the higher side alone steps from VMC to VREFN after b1, the
* one-sided 1 LSB step of the tenth comparison. VMC closes only after the
* VREFN gate has let go (refn_b high), and VREFN only after vmc_on has fallen,
* so break-before-make holds in both directions. The VMC gate width wmc is
* set at the top level, beside the bits' VMC gates.

.subckt dummy_switch BOT TOREFN VREFN VMC VDDA VSSA
+ wmc=0.3u

* Input buffer
xdown_p  down_b   TOREFN VDDA     VDDA sg13_lv_pmos w=0.15u l=0.13u $ on in power-down
xdown_n1 down_b   TOREFN down_mid VSSA sg13_lv_nmos w=0.15u l=0.13u $ off in power-down: a stacked pair leaks a third of one device
xdown_n2 down_mid TOREFN VSSA     VSSA sg13_lv_nmos w=0.15u l=0.13u $ stacked pair

* VMC enable
xoff_p1 vmc_off down_b  VDDA   VDDA sg13_lv_pmos w=0.15u l=0.5u  $ off in power-down: long channel leaks least
xoff_p2 vmc_off refn_b  VDDA   VDDA sg13_lv_pmos w=0.15u l=0.5u  $ off in power-down
xoff_n1 vmc_off down_b  off_1  VSSA sg13_lv_nmos w=0.15u l=0.13u $ minimum
xoff_n2 off_1   refn_b  VSSA   VSSA sg13_lv_nmos w=0.15u l=0.13u $ minimum
xon_p   vmc_on  vmc_off VDDA   VDDA sg13_lv_pmos w=0.15u l=0.13u $ on in power-down
xon_n1  vmc_on  vmc_off on_mid VSSA sg13_lv_nmos w=0.15u l=0.13u $ stacked pair
xon_n2  on_mid  vmc_off VSSA   VSSA sg13_lv_nmos w=0.15u l=0.13u $ stacked pair

* VREFN gate
xrefn_p1 refn_mid down_b VDDA     VDDA sg13_lv_pmos w=0.15u l=0.13u $ series pair, off in power-down
xrefn_p2 refn     vmc_on refn_mid VDDA sg13_lv_pmos w=0.15u l=0.13u $ series pair
xrefn_n1 refn     down_b VSSA     VSSA sg13_lv_nmos w=0.15u l=0.13u $ minimum
xrefn_n2 refn     vmc_on VSSA     VSSA sg13_lv_nmos w=0.15u l=0.13u $ minimum

* VREFN let-go sense
xrefnb_p  refn_b    refn VDDA      VDDA sg13_lv_pmos w=0.15u l=0.13u $ on in power-down
xrefnb_n1 refn_b    refn refnb_mid VSSA sg13_lv_nmos w=0.15u l=0.13u $ stacked pair
xrefnb_n2 refnb_mid refn VSSA      VSSA sg13_lv_nmos w=0.15u l=0.13u $ stacked pair

* Switches
xsw_refn BOT refn    VREFN VSSA sg13_lv_nmos w=0.15u l=0.13u $ minimum
xsw_vmcn BOT vmc_on  VMC   VSSA sg13_lv_nmos w={wmc} l=0.13u $ settles the dummy's 1 unit 4 sigma slow
xsw_vmcp BOT vmc_off VMC   VDDA sg13_lv_pmos w={wmc} l=0.13u $ as wide as the NMOS

* Wire loads
xpar_down down_b    VSSA cparasitic c=0.5f
xpar_on   vmc_on    VSSA cparasitic c=1f
xpar_off  vmc_off   VSSA cparasitic c=1f
xpar_refn refn      VSSA cparasitic c=1f
xpar_sn   refn_b    VSSA cparasitic c=0.5f
xpar_m1   down_mid  VSSA cparasitic c=0.2f
xpar_m2   off_1     VSSA cparasitic c=0.2f
xpar_m3   on_mid    VSSA cparasitic c=0.2f
xpar_m4   refn_mid  VSSA cparasitic c=0.2f
xpar_m5   refnb_mid VSSA cparasitic c=0.2f

.ends dummy_switch
