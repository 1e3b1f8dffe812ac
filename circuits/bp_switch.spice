* ----------------------------------------------------------------------------
* bp_switch.spice
* Three-way bottom-plate switch with break-before-make driver
* ----------------------------------------------------------------------------
*
* VMC closes only after both inputs are low and both reference gates have let
* go (refp_b high, refn_b high), and each reference gate closes only after
* vmc_on has fallen, so break-before-make holds in both directions.

.subckt bp_switch BOT TOREFP TOREFN VREFP VREFN VMC VDDA VSSA
+ wrefp=0.6u wrefn=0.3u wmc=2u

* Input buffers
xup_p    up_b     TOREFP VDDA     VDDA sg13_lv_pmos w=0.15u l=0.13u $ on in power-down
xup_n1   up_b     TOREFP up_mid   VSSA sg13_lv_nmos w=0.15u l=0.13u $ off in power-down: a stacked pair leaks a third of one device
xup_n2   up_mid   TOREFP VSSA     VSSA sg13_lv_nmos w=0.15u l=0.13u $ stacked pair
xdown_p  down_b   TOREFN VDDA     VDDA sg13_lv_pmos w=0.15u l=0.13u $ on in power-down
xdown_n1 down_b   TOREFN down_mid VSSA sg13_lv_nmos w=0.15u l=0.13u $ stacked pair
xdown_n2 down_mid TOREFN VSSA     VSSA sg13_lv_nmos w=0.15u l=0.13u $ stacked pair

* VMC enable
xoff_p1 vmc_off up_b    VDDA   VDDA sg13_lv_pmos w=0.15u l=0.5u  $ off in power-down: long channel leaks least
xoff_p2 vmc_off down_b  VDDA   VDDA sg13_lv_pmos w=0.15u l=0.5u  $ off in power-down
xoff_p3 vmc_off refp_b  VDDA   VDDA sg13_lv_pmos w=0.15u l=0.5u  $ off in power-down
xoff_p4 vmc_off refn_b  VDDA   VDDA sg13_lv_pmos w=0.15u l=0.5u  $ off in power-down
xoff_n1 vmc_off up_b    off_1  VSSA sg13_lv_nmos w=0.15u l=0.13u $ minimum
xoff_n2 off_1   down_b  off_2  VSSA sg13_lv_nmos w=0.15u l=0.13u $ minimum
xoff_n3 off_2   refp_b  off_3  VSSA sg13_lv_nmos w=0.15u l=0.13u $ minimum
xoff_n4 off_3   refn_b  VSSA   VSSA sg13_lv_nmos w=0.15u l=0.13u $ minimum
xon_p   vmc_on  vmc_off VDDA   VDDA sg13_lv_pmos w=0.3u  l=0.13u $ on in power-down; drives the VMC NMOS gate
xon_n1  vmc_on  vmc_off on_mid VSSA sg13_lv_nmos w=0.15u l=0.13u $ stacked pair
xon_n2  on_mid  vmc_off VSSA   VSSA sg13_lv_nmos w=0.15u l=0.13u $ stacked pair

* VREFP gate
xrefp_p1  refp_mid  up_b   VDDA      VDDA sg13_lv_pmos w=0.15u l=0.13u $ series pair, off in power-down
xrefp_p2  refp      vmc_on refp_mid  VDDA sg13_lv_pmos w=0.15u l=0.13u $ series pair
xrefp_n1  refp      up_b   VSSA      VSSA sg13_lv_nmos w=0.15u l=0.13u $ minimum
xrefp_n2  refp      vmc_on VSSA      VSSA sg13_lv_nmos w=0.15u l=0.13u $ minimum
xrefpb_p  refp_b    refp   VDDA      VDDA sg13_lv_pmos w=0.3u  l=0.13u $ on in power-down; lifts the VREFP gate fast
xrefpb_n1 refp_b    refp   refpb_mid VSSA sg13_lv_nmos w=0.15u l=0.13u $ stacked pair
xrefpb_n2 refpb_mid refp   VSSA      VSSA sg13_lv_nmos w=0.15u l=0.13u $ stacked pair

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
xsw_refp BOT refp_b  VREFP VDDA sg13_lv_pmos w={wrefp} l=0.13u $ full overdrive: small
xsw_refn BOT refn    VREFN VSSA sg13_lv_nmos w={wrefn} l=0.13u $ full overdrive: small
xsw_vmcn BOT vmc_on  VMC   VSSA sg13_lv_nmos w={wmc}   l=0.13u $ sets the settling: 41 kOhm um at VMC, ss, 1.08 V, 0 C
xsw_vmcp BOT vmc_off VMC   VDDA sg13_lv_pmos w={wmc}   l=0.13u $ helps away from VMC only (650 kOhm um at VMC, ss)

* Wire loads
xpar_up   up_b      VSSA cparasitic c=0.5f
xpar_down down_b    VSSA cparasitic c=0.5f
xpar_on   vmc_on    VSSA cparasitic c=1f
xpar_off  vmc_off   VSSA cparasitic c=1f
xpar_refp refp_b    VSSA cparasitic c=1f
xpar_refn refn      VSSA cparasitic c=1f
xpar_sp   refp      VSSA cparasitic c=0.5f
xpar_sn   refn_b    VSSA cparasitic c=0.5f
xpar_m1   up_mid    VSSA cparasitic c=0.2f
xpar_m2   down_mid  VSSA cparasitic c=0.2f
xpar_m3   off_1     VSSA cparasitic c=0.2f
xpar_m4   off_2     VSSA cparasitic c=0.2f
xpar_m5   off_3     VSSA cparasitic c=0.2f
xpar_m6   on_mid    VSSA cparasitic c=0.2f
xpar_m7   refp_mid  VSSA cparasitic c=0.2f
xpar_m8   refpb_mid VSSA cparasitic c=0.2f
xpar_m9   refn_mid  VSSA cparasitic c=0.2f
xpar_m10  refnb_mid VSSA cparasitic c=0.2f

.ends bp_switch
