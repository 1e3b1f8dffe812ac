Comparator systematic offset and preamplifier gain, for the model
* ----------------------------------------------------------------------------
* model_offset.sp
* Comparator decision threshold by bisection
* ----------------------------------------------------------------------------
*
* benches/model_switch.py prepends the corner header and the cells and runs
* this deck in its own folder.
*
* The comparator is loaded as in the converter: 1.1 pF of top plate on each
* input, CMPCLK from a kit buffer on VDDD with 5 fF of wire, and a kit
* buffer on each output. Four comparisons at 0.5 V common mode, each input
* set in the middle of the reset phase before it: -0.5 V, {after_low},
* +0.5 V and {after_high}, so that comparisons 1 and 3 test an input after
* a low and after a high decision.
*
* The first run sets the test inputs to +1 mV and -1 mV and prints the
* preamplifier gain at the latch's firing moment: the change of the
* differential drain voltage (drain_n - drain_p) between the two, taken
* when the first latch output rises through VDDA/10, over the 2 mV between
* the inputs, and the drains' mean level at that moment. Seven more runs
* bisect each test input from +-1.28 mV, which leaves a bracket of 20 uV,
* and print its middle as the offset after a low and after a high
* decision: the differential input (INP - INN) at which OUTP turns high.
*
* The latch resolves inputs of a few uV from numerical error: with a 1 ns
* step cap and a relative tolerance of 1e-4 the thresholds moved by 0.4 mV,
* while 1e-5 with the same cap gave the thresholds of a 0.1 ns cap and its
* gain within 0.3 %. A timestep stop here is not rerun, as the fallbacks of
* benches/converter.py expect the tolerance of 1e-4.

.param period={1/fclk}
.param start=20n
.param change={start-period/4}
.param small=1m
.param large=0.5
.param after_low=0
.param after_high=0

* supplies
vvdda vdda_source 0 {vdd}
rvdda vdda_source vdda 50
vvddd vddd_source 0 {vddd}
rvddd vddd_source vddd 50

* clock through the kit buffer, 50 % of the first rise at start
vclock clock_source 0 pulse(0 {vddd} {start-0.5n} 1n 1n {period/2-1n} {period})
rclock clock_source cmpclk_logic 50
xdrive_cmpclk cmpclk cmpclk_logic vddd 0 sg13g2_buf_1
xwire_cmpclk cmpclk 0 cparasitic c=5f

* differential input
vinput_p input_p_source 0 pwl(0 {vmc-large/2}
+ {change+1*period} {vmc-large/2} {change+1*period+1n} {vmc+after_low/2}
+ {change+2*period} {vmc+after_low/2} {change+2*period+1n} {vmc+large/2}
+ {change+3*period} {vmc+large/2} {change+3*period+1n} {vmc+after_high/2})
vinput_n input_n_source 0 pwl(0 {vmc+large/2}
+ {change+1*period} {vmc+large/2} {change+1*period+1n} {vmc-after_low/2}
+ {change+2*period} {vmc-after_low/2} {change+2*period+1n} {vmc-large/2}
+ {change+3*period} {vmc-large/2} {change+3*period+1n} {vmc-after_high/2})
rinput_p input_p_source topp 1k
rinput_n input_n_source topn 1k

* C-DAC top plates, 1.1 pF each
xctop_p topp 0 cap_cmim w=27u l=27u
xctop_n topn 0 cap_cmim w=27u l=27u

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
+ v(xdut.latch_p) v(xdut.latch_n) v(vdda_source)

* gain run: +1 mV after a low decision, -1 mV after a high one
alterparam after_low = 1e-3
alterparam after_high = -1e-3
reset
run
let supply = v(vdda_source)[0]
let half = supply/2
let fire = supply/10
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
let preamp_gain = swing_sum/2e-3
let fire_level_v = level_sum/2
let integration_s = integration
echo "preamp_gain = $&preamp_gain"
echo "fire_level_v = $&fire_level_v"
echo "integration_s = $&integration_s"
destroy all

* bisection; the brackets are kept as strings, which outlive each run's plot
set low_bottom = -1.28e-3
set low_top = 1.28e-3
set high_bottom = -1.28e-3
set high_top = 1.28e-3
repeat 7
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
let offset_after_low_v = ($low_bottom + $low_top)/2
let offset_after_high_v = ($high_bottom + $high_top)/2
let bracket_v = $low_top - $low_bottom
echo "offset_after_low_v = $&offset_after_low_v"
echo "offset_after_high_v = $&offset_after_high_v"
echo "bracket_v = $&bracket_v"
* a threshold outside the first bracket ends at one of its ends
if abs(offset_after_low_v) gt 1.27e-3
  echo "error: the threshold after a low decision lies outside +-1.28 mV"
end
if abs(offset_after_high_v) gt 1.27e-3
  echo "error: the threshold after a high decision lies outside +-1.28 mV"
end
.endc
.end
