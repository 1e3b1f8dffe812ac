Sampling switch pair holding its plates for one conversion, for the model
* ----------------------------------------------------------------------------
* model_hold.sp
* Droop of a held pair of top plates
* ----------------------------------------------------------------------------
*
* benches/model_switch.py prepends the corner header and the cells, sets
* the two parameter lines below, and runs this deck once for each level and
* pin motion, each in its own folder. Its timing constants repeat those
* below. Four pairs in one deck failed to find an operating point, and the
* transient operating point that follows cost more than four decks.
*
* One sampling phase: the SAMPLE buffer's input rises at 1 us and falls
* 2/fclk later, at about 1.8335 us, and the plates are then held for 4.3 us,
* past the last comparison. The bottom plates stay at ground, so each plate
* stands at its sampled level for the whole hold; in the converter it moves
* towards VMC from the first DAC step on.
*
* The P pin samples {pin_level} and the N pin 2 VMC - {pin_level}. With
* moving=0 the pins stay there; with moving=1 they carry a full-scale sine
* (0.5 V a pin, 96.0 kHz) phased to pass those levels at the sampling
* instant on a rising P pin, so that they move on through the hold as a
* sine would.

.param pin_level=0
.param moving=0

.param conversion={12/fclk}
.param first_sample={1u+2/fclk}
.param signal_frequency={12/(25*conversion)}
.param swing=0.5
* one turn in radians, and the sine's phase at t = 0 in degrees
.param turn={2*3.14159265358979}
.param phase={(asin(max(-1, min(1, (pin_level-vmc)/swing)))/turn-signal_frequency*first_sample)*360}

* supplies and VMC
vsupply supply 0 {vdd}
rsupply supply vdda 50
vdigital digital 0 {vddd}
rdigital digital vddd 50
vvmc vmc_source 0 {vmc}
rvmc vmc_source vmc 50

* one sampling phase through the kit buffer
vsample sample_source 0 pulse(0 {vddd} 1u 1n 1n {2/fclk-1n} 1)
rsample sample_source sample_logic 50
xdrive sample sample_logic vddd 0 sg13g2_buf_2
xsample_wire sample 0 cparasitic c=12f

* pins through 1 kOhm
vinp inp_source 0 sin({vmc+(1-moving)*(pin_level-vmc)} {moving*swing} {signal_frequency} 0 0 {phase})
vinn inn_source 0 sin({vmc-(1-moving)*(pin_level-vmc)} {-moving*swing} {signal_frequency} 0 0 {phase})
rinp inp_source inp 1k
rinn inn_source inn 1k
xswitch_p inp topp sample 0 vmc vdda 0 bootstrap_switch
xswitch_n inn topn sample 0 vmc vdda 0 bootstrap_switch

* top-plate loads: 1.1 pF of MIM (16.1 units of 68 fF), 25 fF of comparator and wiring
xdac_p topp 0 cap_cmim w=27u l=27u
xdac_n topn 0 cap_cmim w=27u l=27u
xwire_p topp 0 cparasitic c=25f
xwire_n topn 0 cparasitic c=25f

* The floating top plates reach the operating point through rshunt: 1 TOhm
* to ground moves a plate held at 1 V by 4 uV over a 4.2 us hold, as in the
* converter's decks, whose tolerances the fallbacks of benches/converter.py
* expect.
.option method=gear reltol=1e-4 rshunt=1e12
.save v(sample) v(inp_source) v(inn_source) v(inp) v(inn) v(topp) v(topn)
.tran 100n {first_sample+4.3u}

.control
run
set wr_singlescale
set wr_vecnames
wrdata hold.txt v(sample) v(inp_source) v(inn_source) v(inp) v(inn) v(topp) v(topn)
.endc
.end
