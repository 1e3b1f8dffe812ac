Comparator systematic offset, memory and preamplifier gain on floating top plates
* ----------------------------------------------------------------------------
* model_offset.sp
* Comparator threshold and memory on floating plates
* ----------------------------------------------------------------------------
*
* signoff runs this deck as the comparator_memory bench; benches/model_switch.py
* prepends the corner header and the cells and runs it in its own folder.
*
* The comparator sits on two floating top plates as in the converter: 1.1 pF
* of MIM a side, whose bottom plate a PWL source drives through 50 Ohm as the
* DAC does, and 33 fF to ground. A kit transmission gate sets both plates to
* VMC and opens before the first comparison; from then on every input is a
* charge step through the MIM, and kickback charge stays on the plates. CMPCLK
* comes from a kit buffer on VDDD with 5 fF of wire, and a kit buffer loads
* each output. Four comparisons at 0.5 V common mode: -0.5 V, {after_low},
* +0.5 V and {after_high}, so that comparisons 1 and 3 test an input after a
* low and after a high decision. Each large input returns to zero 20 ns after
* its decision, and each test input is stepped in the middle of the reset
* phase before its comparison.
*
* Inputs are the differential plate voltage (topp - topn) that the steps
* command: the plate level once the transmission gates have opened, plus
* the source step times the plate share, the plates' measured response to a
* test step. A threshold so read holds any kickback charge that the previous
* decision leaves on the plates.
*
* The first run sets the test inputs to +1 mV and -1 mV at the sources and
* prints the plate share, the preamplifier gain at the latch's firing moment
* (the change of drain_n - drain_p between the two, taken when the first
* latch output rises through VDDA/10, over the change of the input) and the
* drains' mean level then, and the energy a comparison: the VDDA charge over
* the four periods times VDDA, over four. Nine more runs bisect each test
* input from +-2.56 mV at the sources, which leaves a bracket of 10 uV there,
* and print its middle on the plates as the offset after a low and after a
* high decision: the input at which OUTP turns high. The memory is the
* threshold after a high decision less the threshold after a low one.
*
* The latch resolves inputs of a few uV from numerical error: with a 1 ns
* step cap and a relative tolerance of 1e-4 the thresholds of the earlier
* deck, inputs through 1 kOhm, moved by 0.4 mV. With 1e-5 and the same cap,
* this deck at ss_cold gave the thresholds of a 0.1 ns cap within 30 uV and
* its gain within 0.5 %, with and without the latch's stack equaliser. A
* timestep stop here is not rerun, as the fallbacks of benches/converter.py
* expect the tolerance of 1e-4.

.param period={1/fclk}
.param start={period/2}
.param open={period/8}
.param change={start-period/4}
.param back=20n
.param large=0.52
.param after_low=0
.param after_high=0

* supplies
vvdda vdda_source 0 {vdd}
rvdda vdda_source vdda 50
vvddd vddd_source 0 {vddd}
rvddd vddd_source vddd 50
vvmc vmc_source 0 {vmc}
rvmc vmc_source vmc 50
vwell well 0 {vdd}

* clock through the kit buffer, 50 % of the first rise at start
vclock clock_source 0 pulse(0 {vddd} {start-0.5n} 1n 1n {period/2-1n} {period})
rclock clock_source cmpclk_logic 50
xdrive_cmpclk cmpclk cmpclk_logic vddd 0 sg13g2_buf_1
xwire_cmpclk cmpclk 0 cparasitic c=5f

* plate set: kit transmission gates to VMC, open from open on; their
* well has its own source, out of the VDDA charge
vset set 0 pwl(0 {vdd} {open} {vdd} {open+1n} 0)
vset_bar set_bar 0 pwl(0 0 {open} 0 {open+1n} {vdd})
xset_nmos_p topp set vmc 0 sg13_lv_nmos w=1u l=0.13u ng=1
xset_pmos_p topp set_bar vmc well sg13_lv_pmos w=1u l=0.13u ng=1
xset_nmos_n topn set vmc 0 sg13_lv_nmos w=1u l=0.13u ng=1
xset_pmos_n topn set_bar vmc well sg13_lv_pmos w=1u l=0.13u ng=1

* bottom plates: each input a charge step through the MIM; large gives
* about 0.5 V at the plates
vbottom_p bottom_p_source 0 pwl(0 {vmc}
+ {change} {vmc} {change+1n} {vmc-large/2}
+ {start+period/2+back} {vmc-large/2} {start+period/2+back+1n} {vmc}
+ {change+1*period} {vmc} {change+1*period+1n} {vmc+after_low/2}
+ {change+2*period} {vmc+after_low/2} {change+2*period+1n} {vmc+large/2}
+ {start+2.5*period+back} {vmc+large/2} {start+2.5*period+back+1n} {vmc}
+ {change+3*period} {vmc} {change+3*period+1n} {vmc+after_high/2})
vbottom_n bottom_n_source 0 pwl(0 {vmc}
+ {change} {vmc} {change+1n} {vmc+large/2}
+ {start+period/2+back} {vmc+large/2} {start+period/2+back+1n} {vmc}
+ {change+1*period} {vmc} {change+1*period+1n} {vmc-after_low/2}
+ {change+2*period} {vmc-after_low/2} {change+2*period+1n} {vmc-large/2}
+ {start+2.5*period+back} {vmc-large/2} {start+2.5*period+back+1n} {vmc}
+ {change+3*period} {vmc} {change+3*period+1n} {vmc-after_high/2})
rbottom_p bottom_p_source bottom_p 50
rbottom_n bottom_n_source bottom_n 50

* C-DAC top plates: 1.1 pF of MIM and 33 fF to ground each
xcarray_p topp bottom_p cap_cmim w=27u l=27u
xcarray_n topn bottom_n cap_cmim w=27u l=27u
xcplate_p topp 0 cparasitic c=33f
xcplate_n topn 0 cparasitic c=33f

* comparator
xdut topp topn cmpclk outp outn vdda 0 comparator

* logic inputs, as in the converter
xload_p outp_load outp vddd 0 sg13g2_buf_1
xload_n outn_load outn vddd 0 sg13g2_buf_1

* defined SR latch start
.ic v(outp)=0 v(outn)={vdd}

.option method=gear reltol=1e-5 rshunt=1e12
.tran 1n {start+4*period}

.control
save v(cmpclk) v(outp) v(xdut.clock) v(xdut.drain_p) v(xdut.drain_n)
+ v(xdut.latch_p) v(xdut.latch_n) v(vdda_source) v(topp) v(topn) i(vvdda)

* gain run: +1 mV after a low decision, -1 mV after a high one
alterparam after_low = 1e-3
alterparam after_high = -1e-3
reset
run
let supply = v(vdda_source)[0]
let half = supply/2
let fire = supply/10
meas tran t_first when v(cmpclk)=$&half rise=1
meas tran t_second when v(cmpclk)=$&half rise=2
let period = t_second - t_first
let plate = v(topp) - v(topn)
* plate level once the gate has opened, before the first step
let t_zero = t_first - period/4 - 2n
meas tran plate_zero find plate at=$&t_zero
* plate share: response to the test steps, read 2 ns before and 10 ns after
let share_sum = 0
let sign = 1
let n = 1
while n < 4
  let t_before = t_first - period/4 + n*period - 2n
  let t_after = t_first - period/4 + n*period + 11n
  meas tran plate_before find plate at=$&t_before
  meas tran plate_after find plate at=$&t_after
  let share_sum = share_sum + sign*(plate_after - plate_before)
  let sign = -sign
  let n = n + 2
end
let plate_share = share_sum/2e-3
* the higher of the two latch outputs, whose rise through VDDA/10 is the firing moment
let latch_first = (v(xdut.latch_p) + v(xdut.latch_n) + abs(v(xdut.latch_p) - v(xdut.latch_n)))/2
let swing_sum = 0
let level_sum = 0
let integration = 1
let sign = 1
let n = 2
while n < 5
  meas tran t_rise when v(cmpclk)=$&half rise=$&n
  let t_local = t_rise - 2n
  meas tran t_clock when v(xdut.clock)=$&half td=$&t_local rise=1
  meas tran t_fire when latch_first=$&fire td=$&t_rise rise=1
  meas tran drain_p_fire find v(xdut.drain_p) at=$&t_fire
  meas tran drain_n_fire find v(xdut.drain_n) at=$&t_fire
  let swing_sum = swing_sum + sign*(drain_n_fire - drain_p_fire)
  let level_sum = level_sum + (drain_p_fire + drain_n_fire)/2
  let integration = min(integration, t_fire - t_clock)
  let sign = -sign
  let n = n + 2
end
* energy of the four comparisons, full periods from 20 ns before the first
let t_from = t_first - 20n
let t_to = t_from + 4*period
meas tran charge integ i(vvdda) from=$&t_from to=$&t_to
let energy_fj = -charge*supply/4*1e15
let preamp_gain = swing_sum/(2e-3*plate_share)
let fire_level_v = level_sum/2
let integration_s = integration
echo "plate_share = $&plate_share"
echo "plate_zero_v = $&plate_zero"
echo "preamp_gain = $&preamp_gain"
echo "fire_level_v = $&fire_level_v"
echo "integration_s = $&integration_s"
echo "energy_fj = $&energy_fj"
set share_value = "$&plate_share"
set zero_value = "$&plate_zero"
destroy all

* bisection at the sources; the brackets are kept as strings, which outlive
* each run's plot
set low_bottom = -2.56e-3
set low_top = 2.56e-3
set high_bottom = -2.56e-3
set high_top = 2.56e-3
repeat 9
  let test_low = ($low_bottom + $low_top)/2
  let test_high = ($high_bottom + $high_top)/2
  alterparam after_low = $&test_low
  alterparam after_high = $&test_high
  reset
  run
  let half = v(vdda_source)[0]/2
* decisions of comparisons 1 and 3, read at the falling clock edges
  meas tran t_fall_low when v(cmpclk)=$&half fall=2
  meas tran t_fall_high when v(cmpclk)=$&half fall=4
  meas tran out_low find v(outp) at=$&t_fall_low
  meas tran out_high find v(outp) at=$&t_fall_high
  if out_low gt half
    set low_top = "$&test_low"
  else
    set low_bottom = "$&test_low"
  end
  if out_high gt half
    set high_top = "$&test_high"
  else
    set high_bottom = "$&test_high"
  end
  destroy all
end
* thresholds on the plates
let source_low = ($low_bottom + $low_top)/2
let source_high = ($high_bottom + $high_top)/2
let offset_after_low_v = $zero_value + $share_value*source_low
let offset_after_high_v = $zero_value + $share_value*source_high
let bracket_v = $share_value*($low_top - $low_bottom)
let memory_signed_mv = (offset_after_high_v - offset_after_low_v)*1e3
let memory_mv = abs(memory_signed_mv)
echo "offset_after_low_v = $&offset_after_low_v"
echo "offset_after_high_v = $&offset_after_high_v"
echo "bracket_v = $&bracket_v"
echo "memory_mv = $&memory_mv"
echo "memory_signed_mv = $&memory_signed_mv"
* a threshold outside the first bracket ends at one of its ends
if abs(source_low) gt 2.55e-3
  echo "error: the threshold after a low decision lies outside +-2.56 mV"
end
if abs(source_high) gt 2.55e-3
  echo "error: the threshold after a high decision lies outside +-2.56 mV"
end
.endc
.end
