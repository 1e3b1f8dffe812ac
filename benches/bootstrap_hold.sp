Bootstrapped switch pair hold leakage with the top plates near VMC
* ----------------------------------------------------------------------------
* bootstrap_hold.sp
* Hold droop of the switch pair near full scale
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

* supplies and VMC
vsupply supply 0 {vdd}
rsupply supply vdda 50
vvmc vmc_source 0 {vmc}
rvmc vmc_source vmc 50

* sample clock
vsample sample_source 0 pulse(0 {vdd} 1u 1n 1n 832n 5u)
rsample sample_source sample 50

* pins
vinp_source inp_source 0 pwl(0 1 5.9u 1 5.901u 0 10.9u 0 10.901u 0.95 15.9u 0.95 15.901u 0.05)
vinn_source inn_source 0 pwl(0 0 5.9u 0 5.901u 1 10.9u 1 10.901u 0.05 15.9u 0.05 15.901u 0.95)
rinp inp_source inp 1k
rinn inn_source inn 1k
xswitch_p inp topp sample vmc vdda 0 bootstrap_switch
xswitch_n inn topn sample vmc vdda 0 bootstrap_switch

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
xearly_p inp_early topp_early sample vmc_early vdda_early 0 bootstrap_switch
xearly_n inn_early topn_early sample vmc_early vdda_early 0 bootstrap_switch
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

* operating point of the floating top plates
* 100 GOhm to VMC gives the operating point a solution; near VMC it moves a
* held value by well under 1 uV in a hold.
vtop_level top_level 0 {vmc}
rtop_p topp top_level 100G
rtop_n topn top_level 100G
rtop_early_p topp_early top_level 100G
rtop_early_n topn_early top_level 100G

.option method=gear reltol=1e-5
.save v(topp) v(topn) i(vvmc) v(topp_early) v(topn_early)
.tran 5n 21u

.control
run
set wr_singlescale
wrdata hold.txt v(topp) v(topn) i(vvmc) v(topp_early) v(topn_early)
.endc
.end
