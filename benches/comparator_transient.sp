comparator transient bench
* ----------------------------------------------------------------------------
* comparator_transient.sp
* Comparator decision time, energy and correctness
* ----------------------------------------------------------------------------
* Eight comparisons at 0.5 V common mode, each input step made in the middle
* of the reset phase before it: -0.5 V, +1 mV, -1 mV, +0.5 V, +1 mV, -0.5 V,
* -1 mV, +1 mV. Numbered from 0, comparisons 1, 2 and 7 toggle the outputs on
* a 1 mV input and give the decision time; 4 and 6 repeat the previous
* decision on 1 mV.
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* timing
.param period={1/fclk}
.param start=20n
.param change={start-period/4}
.param small=1m
.param large=0.5

* supplies
vvdda vdda_source 0 {vdd}
rvdda vdda_source vdda 50
vvddd vddd_source 0 {vddd}
rvddd vddd_source vddd 50

* clock, 50% of the first rise at start
vclock clock_source 0 pulse(0 {vdd} {start-0.5n} 1n 1n {period/2-1n} {period})
rclock clock_source cmpclk 50

* differential input
vinput_p input_p_source 0 pwl(0 {vmc-large/2}
+ {change+1*period} {vmc-large/2} {change+1*period+1n} {vmc+small/2}
+ {change+2*period} {vmc+small/2} {change+2*period+1n} {vmc-small/2}
+ {change+3*period} {vmc-small/2} {change+3*period+1n} {vmc+large/2}
+ {change+4*period} {vmc+large/2} {change+4*period+1n} {vmc+small/2}
+ {change+5*period} {vmc+small/2} {change+5*period+1n} {vmc-large/2}
+ {change+6*period} {vmc-large/2} {change+6*period+1n} {vmc-small/2}
+ {change+7*period} {vmc-small/2} {change+7*period+1n} {vmc+small/2})
vinput_n input_n_source 0 pwl(0 {vmc+large/2}
+ {change+1*period} {vmc+large/2} {change+1*period+1n} {vmc-small/2}
+ {change+2*period} {vmc-small/2} {change+2*period+1n} {vmc+small/2}
+ {change+3*period} {vmc+small/2} {change+3*period+1n} {vmc-large/2}
+ {change+4*period} {vmc-large/2} {change+4*period+1n} {vmc-small/2}
+ {change+5*period} {vmc-small/2} {change+5*period+1n} {vmc+large/2}
+ {change+6*period} {vmc+large/2} {change+6*period+1n} {vmc+small/2}
+ {change+7*period} {vmc+small/2} {change+7*period+1n} {vmc-small/2})
rinput_p input_p_source topp 1k
rinput_n input_n_source topn 1k

* C-DAC top plates, 1.1 pF each
xctop_p topp 0 cap_cmim w=27u l=27u
xctop_n topn 0 cap_cmim w=27u l=27u

* comparator
xdut topp topn cmpclk outp outn vdda 0 comparator

* logic inputs
xload_p outp_load outp vddd 0 sg13g2_inv_1
xload_n outn_load outn vddd 0 sg13g2_inv_1

* defined SR latch start
.ic v(outp)=0 v(outn)={vdd}

.option method=gear reltol=1e-4
.tran 0.1n {start+8*period}

.control
save v(cmpclk) v(outp) v(outn) v(xdut.clock) v(xdut.drain_p) v(xdut.drain_n) v(xdut.latch_p) v(xdut.latch_n) i(vvdda) v(vdda_source)
run
let supply = v(vdda_source)[0]
let half = supply/2
let fire = supply/10

* clock edges and the decision read at each falling edge
let expected = 0*vector(8)
let expected[1] = 1
let expected[3] = 1
let expected[4] = 1
let expected[7] = 1
let rises = vector(8)
let falls = vector(8)
let correct = 1
let k = 0
while k < 8
  let n = k + 1
  meas tran t_rise when v(cmpclk)=$&half rise=$&n
  meas tran t_fall when v(cmpclk)=$&half fall=$&n
  let rises[k] = t_rise
  let falls[k] = t_fall
  meas tran outp_read find v(outp) at=$&t_fall
  meas tran outn_read find v(outn) at=$&t_fall
  let right = ((outp_read gt half) eq expected[k]) and ((outn_read lt half) eq expected[k])
  let correct = correct and right
  let k = k + 1
end

* decision time of the toggling 1 mV comparisons
let toggles = vector(3)
let toggles[0] = 1
let toggles[1] = 2
let toggles[2] = 7
let decision = 0
let integration = 1
let fire_sum = 0
let j = 0
while j < 3
  let k = toggles[j]
  let t_start = rises[k]
  let t_end = falls[k]
  let t_outp = t_end
  let t_outn = t_end
  meas tran t_outp when v(outp)=$&half td=$&t_start cross=1
  meas tran t_outn when v(outn)=$&half td=$&t_start cross=1
  let t_done = max(t_outp, t_outn)
  if t_done gt t_end
    let t_done = t_end
  end
  let decision = max(decision, t_done - t_start)
* integration: local clock rise to the first latch output at a tenth of VDDA
  let t_local = t_start - 2n
  meas tran t_clock when v(xdut.clock)=$&half td=$&t_local rise=1
  let t_fire_p = t_end
  let t_fire_n = t_end
  meas tran t_fire_p when v(xdut.latch_p)=$&fire td=$&t_start rise=1
  meas tran t_fire_n when v(xdut.latch_n)=$&fire td=$&t_start rise=1
  let t_fire = min(t_fire_p, t_fire_n)
  meas tran drain_p_fire find v(xdut.drain_p) at=$&t_fire
  meas tran drain_n_fire find v(xdut.drain_n) at=$&t_fire
  let integration = min(integration, t_fire - t_clock)
  let fire_sum = fire_sum + (drain_p_fire + drain_n_fire)/2
  let j = j + 1
end

* energy of comparisons 1 to 6, full periods
let t_from = rises[1] - 5n
let t_to = rises[7] - 5n
meas tran charge integ i(vvdda) from=$&t_from to=$&t_to
let decision_ns = decision*1e9
let energy_fj = -charge*supply/6*1e15
let integration_ns = integration*1e9
let preamp_fire_v = fire_sum/3
echo "decision_ns = $&decision_ns"
echo "energy_fj = $&energy_fj"
echo "correct = $&correct"
echo "integration_ns = $&integration_ns"
echo "preamp_fire_v = $&preamp_fire_v"
.endc
.end
