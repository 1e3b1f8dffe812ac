Bootstrapped switch tracking, Ron, feedthrough, power, load and device voltages
* ----------------------------------------------------------------------------
* bootstrap_track.sp
* Bootstrapped switch pair tracking a differential sine
* ----------------------------------------------------------------------------
*
* Clock: track from 1 us, 833 ns high at the 50 % points, every 5 us.
* Conversion k tracks from 1.0005 + 5 k us and samples at 1.8335 + 5 k us.

* supplies and VMC
* The main pair has its own sources so that its charge is measured alone.
vsupply supply 0 {vdd}
rsupply supply vdda 50
vsupply_aux supply_aux 0 {vdd}
rsupply_aux supply_aux vdda_aux 50
vvmc vmc_source 0 {vmc}
rvmc vmc_source vmc 50
vvmc_aux vmc_source_aux 0 {vmc}
rvmc_aux vmc_source_aux vmc_aux 50

* sample clock
vsample sample_source 0 pulse(0 {vdd} 1u 1n 1n 832n 5u)
rsample sample_source sample 50

* main pair: differential sine, -0.5 dBFS
vinp_source inp_source 0 sin({vmc} 0.47202 96.875k 0 0 0)
vinn_source inn_source 0 sin({vmc} -0.47202 96.875k 0 0 0)
rinp inp_source inp 1k
rinn inn_source inn 1k
xswitch_p inp topp sample 0 vmc vdda 0 bootstrap_switch
xswitch_n inn topn sample 0 vmc vdda 0 bootstrap_switch
* top-plate loads: 1.1 pF of MIM (16.1 units of 68 fF), 25 fF of comparator and wiring
xdac_p topp 0 cap_cmim w=27u l=27u
xdac_n topn 0 cap_cmim w=27u l=27u
xwire_p topp 0 cparasitic c=25f
xwire_n topn 0 cparasitic c=25f

* Ron: input staircase 0 to 1 V in 1/15 V steps, one level a conversion
* Levels change in the middle of each hold; a 10 uA pulse into VOUT from
* 400 to 700 ns into each track gives Ron from the change of VOUT - VIN.
vron_source ron_source 0 pwl(0 0
+ 3.5u 0 3.501u 0.066667 8.5u 0.066667 8.501u 0.133333 13.5u 0.133333 13.501u 0.2
+ 18.5u 0.2 18.501u 0.266667 23.5u 0.266667 23.501u 0.333333 28.5u 0.333333 28.501u 0.4
+ 33.5u 0.4 33.501u 0.466667 38.5u 0.466667 38.501u 0.533333 43.5u 0.533333 43.501u 0.6
+ 48.5u 0.6 48.501u 0.666667 53.5u 0.666667 53.501u 0.733333 58.5u 0.733333 58.501u 0.8
+ 63.5u 0.8 63.501u 0.866667 68.5u 0.866667 68.501u 0.933333 73.5u 0.933333 73.501u 1.0)
rron ron_source ron_in 1k
xron_switch ron_in ron_out sample 0 vmc_aux vdda_aux 0 bootstrap_switch
xron_dac ron_out 0 cap_cmim w=27u l=27u
iron_test 0 ron_out pulse(0 10u 1.4005u 10n 10n 290n 5u)

* feedthrough: full-scale differential step in the middle of hold
* Up at 3.3335 us (hold of conversion 0), down at 8.3335 us (conversion 1).
vfeedp_source feedp_source 0 pulse(0 1 3.333u 1n 1n 4.999u 10u)
vfeedn_source feedn_source 0 pulse(1 0 3.333u 1n 1n 4.999u 10u)
rfeedp feedp_source feedp 1k
rfeedn feedn_source feedn 1k
xfeed_p feedp feed_topp sample 0 vmc_aux vdda_aux 0 bootstrap_switch
xfeed_n feedn feed_topn sample 0 vmc_aux vdda_aux 0 bootstrap_switch
xfeed_dac_p feed_topp 0 cap_cmim w=27u l=27u
xfeed_dac_n feed_topn 0 cap_cmim w=27u l=27u
xfeed_wire_p feed_topp 0 cparasitic c=25f
xfeed_wire_n feed_topn 0 cparasitic c=25f

* VOUT load: the switch in hold, VOUT ramped 0.45 to 0.55 V in 50 ns at 3 us
vload_sample load_sample_source 0 0
rload_sample load_sample_source load_sample 50
vload_in load_in_source 0 {vmc}
rload_in load_in_source load_in 1k
vload_drive load_out 0 pwl(0 0.45 3u 0.45 3.05u 0.55)
xload_switch load_in load_out load_sample 0 vmc_aux vdda_aux 0 bootstrap_switch

* device voltages: pins at their extremes
* Eight conversions, repeated, with (P, N) at (0.5, 0.5), (0, 1), (1, 0),
* (0, VDDA), (VDDA, 0), (0, 1), (-0.05, 1) and (1, -0.05). Levels change in
* the middle of each hold, so each hold also sees a held plate against the
* next level. The order never holds -0.05 V against a pin at VDDA.
vstress_p_source stress_p_source 0 pwl(0 0.5 3.5u 0.5 3.501u 0 8.5u 0 8.501u 1 13.5u 1 13.501u 0
+ 18.5u 0 18.501u {vdd} 23.5u {vdd} 23.501u 0 28.5u 0 28.501u -0.05 33.5u -0.05 33.501u 1
+ 38.5u 1 38.501u 0.5 43.5u 0.5 43.501u 0 48.5u 0 48.501u 1 53.5u 1 53.501u 0
+ 58.5u 0 58.501u {vdd} 63.5u {vdd} 63.501u 0 68.5u 0 68.501u -0.05 73.5u -0.05 73.501u 1)
vstress_n_source stress_n_source 0 pwl(0 0.5 3.5u 0.5 3.501u 1 8.5u 1 8.501u 0 13.5u 0 13.501u {vdd}
+ 18.5u {vdd} 18.501u 0 23.5u 0 23.501u 1 28.5u 1 28.501u 1 33.5u 1 33.501u -0.05
+ 38.5u -0.05 38.501u 0.5 43.5u 0.5 43.501u 1 48.5u 1 48.501u 0 53.5u 0 53.501u {vdd}
+ 58.5u {vdd} 58.501u 0 63.5u 0 63.501u 1 68.5u 1 68.501u 1 73.5u 1 73.501u -0.05)
rstress_p stress_p_source stress_inp 1k
rstress_n stress_n_source stress_inn 1k
xstress_p stress_inp stress_topp sample 0 vmc_aux vdda_aux 0 bootstrap_switch
xstress_n stress_inn stress_topn sample 0 vmc_aux vdda_aux 0 bootstrap_switch
xstress_dac_p stress_topp 0 cap_cmim w=27u l=27u
xstress_dac_n stress_topn 0 cap_cmim w=27u l=27u
xstress_wire_p stress_topp 0 cparasitic c=25f
xstress_wire_n stress_topn 0 cparasitic c=25f

* operating point of the floating top plates
* 100 GOhm to VMC gives the operating point a solution; over a hold it moves
* a held value by under 20 uV.
vtop_level top_level 0 {vmc}
rtop_p topp top_level 100G
rtop_n topn top_level 100G
rron_top ron_out top_level 100G
rfeed_top_p feed_topp top_level 100G
rfeed_top_n feed_topn top_level 100G
rstress_top_p stress_topp top_level 100G
rstress_top_n stress_topn top_level 100G

.option method=gear reltol=1e-5
.save v(topp) v(topn) v(ron_in) v(ron_out) v(feed_topp) v(feed_topn)
.save v(supply) i(vsupply) i(vvmc) i(vload_drive)
* every device terminal of the main and stress pairs
.save v(vdda) v(vmc) v(inp) v(inn) v(sample)
.save v(xswitch_p.sample_b) v(xswitch_p.sample_true) v(xswitch_p.ground_enable) v(xswitch_p.ground_middle) v(xswitch_p.gate) v(xswitch_p.ct) v(xswitch_p.cb) v(xswitch_p.top_control) v(xswitch_p.keeper_middle) v(xswitch_p.follow_middle) v(xswitch_p.switch_middle) v(xswitch_p.clamp_middle) v(xswitch_p.clamp_enable) v(xswitch_p.enable_middle) v(xswitch_p.enable_supply)
.save v(xswitch_n.sample_b) v(xswitch_n.sample_true) v(xswitch_n.ground_enable) v(xswitch_n.ground_middle) v(xswitch_n.gate) v(xswitch_n.ct) v(xswitch_n.cb) v(xswitch_n.top_control) v(xswitch_n.keeper_middle) v(xswitch_n.follow_middle) v(xswitch_n.switch_middle) v(xswitch_n.clamp_middle) v(xswitch_n.clamp_enable) v(xswitch_n.enable_middle) v(xswitch_n.enable_supply)
.save v(vdda_aux) v(vmc_aux) v(stress_inp) v(stress_inn) v(stress_topp) v(stress_topn)
.save v(xstress_p.sample_b) v(xstress_p.sample_true) v(xstress_p.ground_enable) v(xstress_p.ground_middle) v(xstress_p.gate) v(xstress_p.ct) v(xstress_p.cb) v(xstress_p.top_control) v(xstress_p.keeper_middle) v(xstress_p.follow_middle) v(xstress_p.switch_middle) v(xstress_p.clamp_middle) v(xstress_p.clamp_enable) v(xstress_p.enable_middle) v(xstress_p.enable_supply)
.save v(xstress_n.sample_b) v(xstress_n.sample_true) v(xstress_n.ground_enable) v(xstress_n.ground_middle) v(xstress_n.gate) v(xstress_n.ct) v(xstress_n.cb) v(xstress_n.top_control) v(xstress_n.keeper_middle) v(xstress_n.follow_middle) v(xstress_n.switch_middle) v(xstress_n.clamp_middle) v(xstress_n.clamp_enable) v(xstress_n.enable_middle) v(xstress_n.enable_supply)
.tran 5n 81u

.control
run
wrdata track.txt v(topp) v(topn)
wrdata ron.txt v(ron_in) v(ron_out)
wrdata feed.txt v(feed_topp) v(feed_topn)
wrdata supply.txt v(supply) i(vsupply)
wrdata vmc.txt i(vvmc)
wrdata load.txt i(vload_drive)
* Named columns on one time scale, for the stress file only
set wr_singlescale
set wr_vecnames
wrdata stress.txt v(vdda) v(vmc) v(inp) v(inn) v(sample) v(topp) v(topn)
+ v(xswitch_p.sample_b) v(xswitch_p.sample_true) v(xswitch_p.ground_enable) v(xswitch_p.ground_middle) v(xswitch_p.gate) v(xswitch_p.ct) v(xswitch_p.cb) v(xswitch_p.top_control) v(xswitch_p.keeper_middle) v(xswitch_p.follow_middle) v(xswitch_p.switch_middle) v(xswitch_p.clamp_middle) v(xswitch_p.clamp_enable) v(xswitch_p.enable_middle) v(xswitch_p.enable_supply)
+ v(xswitch_n.sample_b) v(xswitch_n.sample_true) v(xswitch_n.ground_enable) v(xswitch_n.ground_middle) v(xswitch_n.gate) v(xswitch_n.ct) v(xswitch_n.cb) v(xswitch_n.top_control) v(xswitch_n.keeper_middle) v(xswitch_n.follow_middle) v(xswitch_n.switch_middle) v(xswitch_n.clamp_middle) v(xswitch_n.clamp_enable) v(xswitch_n.enable_middle) v(xswitch_n.enable_supply)
+ v(vdda_aux) v(vmc_aux) v(stress_inp) v(stress_inn) v(stress_topp) v(stress_topn)
+ v(xstress_p.sample_b) v(xstress_p.sample_true) v(xstress_p.ground_enable) v(xstress_p.ground_middle) v(xstress_p.gate) v(xstress_p.ct) v(xstress_p.cb) v(xstress_p.top_control) v(xstress_p.keeper_middle) v(xstress_p.follow_middle) v(xstress_p.switch_middle) v(xstress_p.clamp_middle) v(xstress_p.clamp_enable) v(xstress_p.enable_middle) v(xstress_p.enable_supply)
+ v(xstress_n.sample_b) v(xstress_n.sample_true) v(xstress_n.ground_enable) v(xstress_n.ground_middle) v(xstress_n.gate) v(xstress_n.ct) v(xstress_n.cb) v(xstress_n.top_control) v(xstress_n.keeper_middle) v(xstress_n.follow_middle) v(xstress_n.switch_middle) v(xstress_n.clamp_middle) v(xstress_n.clamp_enable) v(xstress_n.enable_middle) v(xstress_n.enable_supply)
.endc
.end
