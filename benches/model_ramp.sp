Sampling switch pair tracking a slow ramp, for the model
* ----------------------------------------------------------------------------
* model_ramp.sp
* Held top plates of a switch pair on a ramp
* ----------------------------------------------------------------------------
*
* benches/model_switch.py prepends the corner header and the cells and runs
* this deck in its own folder. Its timing constants repeat those below.
*
* Clock: one conversion is 12 clock periods; SAMPLE is high for two of them.
* The buffer input rises at 1 us and falls 2/fclk later, so conversion k
* samples at about 1.8335 + 5 k us at 2.4 MHz.
*
* The pins ramp by 0.1 V a conversion (20 kV/s at 2.4 MHz), so conversion
* k samples k/10 V on the P pin and 1 - k/10 V on the N pin, 0 to 1 V in
* eleven conversions. The ramp starts below 0 V so that its slope is the
* same at every sample. SAMPLE comes from a kit
* buffer on VDDD as in the converter, loaded by the 10 fF of wire and the
* two LSB resets' gates (about 2 fF).

.param conversion={12/fclk}
.param first_sample={1u+2/fclk}
.param conversions=11
.param ramp_rate={0.1/conversion}
.param ramp_end={first_sample+conversions*conversion}

* supplies and VMC
vsupply supply 0 {vdd}
rsupply supply vdda 50
vdigital digital 0 {vddd}
rdigital digital vddd 50
vvmc vmc_source 0 {vmc}
rvmc vmc_source vmc 50

* sample clock through the kit buffer
vsample sample_source 0 pulse(0 {vddd} 1u 1n 1n {2/fclk-1n} {conversion})
rsample sample_source sample_logic 50
xdrive sample sample_logic vddd 0 sg13g2_buf_2
xsample_wire sample 0 cparasitic c=12f

* pins through 1 kOhm
vinp inp_source 0 pwl(0 {-first_sample*ramp_rate} {ramp_end} {conversions/10})
vinn inn_source 0 pwl(0 {1+first_sample*ramp_rate} {ramp_end} {1-conversions/10})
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
.tran 100n {first_sample+(conversions-1)*conversion+0.3u}

.control
run
set wr_singlescale
set wr_vecnames
wrdata track.txt v(sample) v(inp_source) v(inn_source) v(inp) v(inn) v(topp) v(topn)
.endc
.end
