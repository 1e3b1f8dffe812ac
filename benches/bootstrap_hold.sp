Bootstrapped switch pair hold leakage with the top plates near VMC, and power-down current
* ----------------------------------------------------------------------------
* bootstrap_hold.sp
* Hold droop near full scale and power-down current
* ----------------------------------------------------------------------------
*
* Clock: track from 1 us, 833 ns high at the 50 % points, every 5 us.
* Conversion k samples at 1.8335 + 5 k us. The pins sample (P, N) = (1, 0),
* (0, 1), (0.95, 0.05) and (0.05, 0.95) and keep that level through the
* hold. 20 ns after sampling the bottom plates move from VMC to 1 V less
* the sampled level, as the C-DAC moves the top plates towards VMC in a
* conversion. Pins change 100 ns before each track phase.
*
* A second pair, with its own pins, supply and VMC, keeps its bottom plates
* at VMC for the 417 ns of the first comparison, which needs no DAC step,
* and moves them at the falling clock edge that ends it. Its top plates
* stand at the sampled pin levels meanwhile.
*
* A single switch, with its own pin, supply, VMC and sample clock, samples
* -0.05 V at 1.8335 us and is powered down from 3 to 23 us with SAMPLE low.
* Its pin stands at -0.05 V for 8 us, as switch_middle takes about 4 us at
* ff_hot to fall from VMC, then at 0, 1.0 and 0.66 V for 4 us each; the
* currents are read over the last 2 us of each level. After the release
* the pin returns to -0.05 V and one sampling phase from 23.5 us shows the
* clamp closed in the first hold.

* supplies and VMC
vsupply supply 0 {vdd}
rsupply supply vdda 50
vvmc vmc_source 0 {vmc}
rvmc vmc_source vmc 50

* power-down pin of the pairs, low
vpd_low pd_low_source 0 0
rpd_low pd_low_source pd_low 50

* sample clock
vsample sample_source 0 pulse(0 {vdd} 1u 1n 1n 832n 5u)
rsample sample_source sample 50

* pins
vinp_source inp_source 0 pwl(0 1 5.9u 1 5.901u 0 10.9u 0 10.901u 0.95 15.9u 0.95 15.901u 0.05)
vinn_source inn_source 0 pwl(0 0 5.9u 0 5.901u 1 10.9u 1 10.901u 0.05 15.9u 0.05 15.901u 0.95)
rinp inp_source inp 1k
rinn inn_source inn 1k
xswitch_p inp topp sample pd_low vmc vdda 0 bootstrap_switch
xswitch_n inn topn sample pd_low vmc vdda 0 bootstrap_switch

* top-plate loads: 1.1 pF of MIM, 25 fF of comparator and wiring
xdac_p topp bottomp cap_cmim w=27u l=27u
xdac_n topn bottomn cap_cmim w=27u l=27u
xwire_p topp 0 cparasitic c=25f
xwire_n topn 0 cparasitic c=25f

* bottom plates: VMC in track, 1 V less the sampled level in hold
vbottomp_source bottomp_source 0 pwl(0 {vmc} 1.8535u {vmc} 1.8545u 0 6u 0 6.001u {vmc}
+ 6.8535u {vmc} 6.8545u 1 11u 1 11.001u {vmc}
+ 11.8535u {vmc} 11.8545u 0.05 16u 0.05 16.001u {vmc}
+ 16.8535u {vmc} 16.8545u 0.95 21u 0.95 21.001u {vmc})
vbottomn_source bottomn_source 0 pwl(0 {vmc} 1.8535u {vmc} 1.8545u 1 6u 1 6.001u {vmc}
+ 6.8535u {vmc} 6.8545u 0 11u 0 11.001u {vmc}
+ 11.8535u {vmc} 11.8545u 0.95 16u 0.95 16.001u {vmc}
+ 16.8535u {vmc} 16.8545u 0.05 21u 0.05 21.001u {vmc})
rbottomp bottomp_source bottomp 50
rbottomn bottomn_source bottomn 50

* first-comparison pair
vsupply_early supply_early 0 {vdd}
rsupply_early supply_early vdda_early 50
vvmc_early vmc_source_early 0 {vmc}
rvmc_early vmc_source_early vmc_early 50
vinp_early_source inp_early_source 0 pwl(0 1 5.9u 1 5.901u 0 10.9u 0 10.901u 0.95 15.9u 0.95 15.901u 0.05)
vinn_early_source inn_early_source 0 pwl(0 0 5.9u 0 5.901u 1 10.9u 1 10.901u 0.05 15.9u 0.05 15.901u 0.95)
rinp_early inp_early_source inp_early 1k
rinn_early inn_early_source inn_early 1k
xearly_p inp_early topp_early sample pd_low vmc_early vdda_early 0 bootstrap_switch
xearly_n inn_early topn_early sample pd_low vmc_early vdda_early 0 bootstrap_switch
xdac_early_p topp_early bottomp_early cap_cmim w=27u l=27u
xdac_early_n topn_early bottomn_early cap_cmim w=27u l=27u
xwire_early_p topp_early 0 cparasitic c=25f
xwire_early_n topn_early 0 cparasitic c=25f
vbottomp_early_source bottomp_early_source 0 pwl(0 {vmc} 2.2505u {vmc} 2.2515u 0 6u 0 6.001u {vmc}
+ 7.2505u {vmc} 7.2515u 1 11u 1 11.001u {vmc}
+ 12.2505u {vmc} 12.2515u 0.05 16u 0.05 16.001u {vmc}
+ 17.2505u {vmc} 17.2515u 0.95 21u 0.95 21.001u {vmc})
vbottomn_early_source bottomn_early_source 0 pwl(0 {vmc} 2.2505u {vmc} 2.2515u 1 6u 1 6.001u {vmc}
+ 7.2505u {vmc} 7.2515u 0 11u 0 11.001u {vmc}
+ 12.2505u {vmc} 12.2515u 0.95 16u 0.95 16.001u {vmc}
+ 17.2505u {vmc} 17.2515u 0.05 21u 0.05 21.001u {vmc})
rbottomp_early bottomp_early_source bottomp_early 50
rbottomn_early bottomn_early_source bottomn_early 50

* power-down switch
* The plate's MIM returns to its own source at VMC, so that the plate's
* drift in power-down shows apart from the switch's VMC current.
vsupply_pd supply_pd 0 {vdd}
rsupply_pd supply_pd vdda_pd 50
vvmc_pd vmc_source_pd 0 {vmc}
rvmc_pd vmc_source_pd vmc_pd 50
vbottom_pd bottom_source_pd 0 {vmc}
rbottom_pd bottom_source_pd bottom_pd 50
vsample_pd sample_source_pd 0 pwl(0 0 1u 0 1.001u {vdd} 1.833u {vdd} 1.834u 0
+ 23.5u 0 23.501u {vdd} 24.333u {vdd} 24.334u 0)
rsample_pd sample_source_pd sample_pd 50
vpd_source pd_source 0 pwl(0 0 3u 0 3.001u {vddd} 23u {vddd} 23.001u 0)
rpd pd_source pd 50
vin_pd_source in_pd_source 0 pwl(0 -0.05 11u -0.05 11.001u 0 15u 0 15.001u 1 19u 1 19.001u 0.66
+ 23.2u 0.66 23.201u -0.05)
rin_pd in_pd_source in_pd 1k
xpd_switch in_pd top_pd sample_pd pd vmc_pd vdda_pd 0 bootstrap_switch
xdac_pd top_pd bottom_pd cap_cmim w=27u l=27u
xwire_pd top_pd 0 cparasitic c=25f

* operating point of the floating top plates
* 100 GOhm to VMC gives the operating point a solution; near VMC it moves a
* held value by well under 1 uV in a hold.
vtop_level top_level 0 {vmc}
rtop_p topp top_level 100G
rtop_n topn top_level 100G
rtop_early_p topp_early top_level 100G
rtop_early_n topn_early top_level 100G
rtop_pd top_pd top_level 100G

.option method=gear reltol=1e-5
.save v(topp) v(topn) i(vvmc) v(topp_early) v(topn_early)
* every terminal of the power-down switch
.save i(vvmc_pd) i(vsupply_pd) i(vbottom_pd) v(vdda_pd) v(vmc_pd) v(in_pd) v(top_pd) v(sample_pd) v(pd)
.save v(xpd_switch.sample_b) v(xpd_switch.sample_true) v(xpd_switch.ground_enable) v(xpd_switch.ground_middle) v(xpd_switch.gate) v(xpd_switch.ct) v(xpd_switch.cb) v(xpd_switch.top_control) v(xpd_switch.keeper_middle) v(xpd_switch.follow_middle) v(xpd_switch.switch_middle) v(xpd_switch.clamp_middle) v(xpd_switch.clamp_enable) v(xpd_switch.enable_middle)
.save v(xpd_switch.enable_supply)
.tran 5n 25u

.control
run
set wr_singlescale
wrdata hold.txt v(topp) v(topn) i(vvmc) v(topp_early) v(topn_early)
* Named columns for the power-down file only
set wr_vecnames
wrdata power_down.txt i(vvmc_pd) i(vsupply_pd) i(vbottom_pd) v(vdda_pd) v(vmc_pd) v(in_pd) v(top_pd) v(sample_pd) v(pd)
+ v(xpd_switch.sample_b) v(xpd_switch.sample_true) v(xpd_switch.ground_enable) v(xpd_switch.ground_middle) v(xpd_switch.gate) v(xpd_switch.ct) v(xpd_switch.cb) v(xpd_switch.top_control) v(xpd_switch.keeper_middle) v(xpd_switch.follow_middle) v(xpd_switch.switch_middle) v(xpd_switch.clamp_middle) v(xpd_switch.clamp_enable) v(xpd_switch.enable_middle)
+ v(xpd_switch.enable_supply)
.endc
.end
