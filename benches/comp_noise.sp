comparator input-referred noise bench
* ----------------------------------------------------------------------------
* comp_noise.sp
* Comparator input-referred noise at its own firing point
* ----------------------------------------------------------------------------
* Two copies of the comparator share the deck. xfire runs a transient at the
* corner: from two comparisons of 1 mV it takes the integration time T_int
* (local clock rise to the first latch output at a tenth of VDDA) and the
* preamplifier drain voltage at that moment. xdut is then frozen at
* mid-integration, drains held half-way between VDDA and the firing voltage
* with the tail on, and .noise integrates the input-referred density of the
* differential drain current from 1 Hz to 1/(2 T_int). The integrating
* capacitors see the short-circuit drain noise current, so the held drains
* give the same input-referred density as the integrator. The latch noise,
* divided by the preamplifier gain, is not included.

.param period={1/fclk}
.param start=20n
.param change={start-period/4}
.param small=1m

* ---- Firing point: transient copy ------------------------------------------

vvdda_fire vdda_fire_source 0 {vdd}
rvdda_fire vdda_fire_source vdda_fire 50
vvddd_fire vddd_fire_source 0 {vddd}
rvddd_fire vddd_fire_source vddd_fire 50

* clock, 50% of the first rise at start
vclock_fire clock_fire_source 0 pulse(0 {vdd} {start-0.5n} 1n 1n {period/2-1n} {period})
rclock_fire clock_fire_source cmpclk_fire 50

* +1 mV, then -1 mV, then +1 mV about VMC, each set in the reset phase before
vfire_p fire_p_source 0 pwl(0 {vmc+small/2}
+ {change+1*period} {vmc+small/2} {change+1*period+1n} {vmc-small/2}
+ {change+2*period} {vmc-small/2} {change+2*period+1n} {vmc+small/2})
vfire_n fire_n_source 0 pwl(0 {vmc-small/2}
+ {change+1*period} {vmc-small/2} {change+1*period+1n} {vmc+small/2}
+ {change+2*period} {vmc+small/2} {change+2*period+1n} {vmc-small/2})
rfire_p fire_p_source fire_topp 1k
rfire_n fire_n_source fire_topn 1k

* C-DAC top plates, 1.1 pF each
xctop_fire_p fire_topp 0 cap_cmim w=27u l=27u
xctop_fire_n fire_topn 0 cap_cmim w=27u l=27u

xfire fire_topp fire_topn cmpclk_fire fire_outp fire_outn vdda_fire 0 comparator

* logic inputs
xload_fire_p fire_load_p fire_outp vddd_fire 0 sg13g2_inv_1
xload_fire_n fire_load_n fire_outn vddd_fire 0 sg13g2_inv_1

* ---- Noise: frozen copy ------------------------------------------------------

vvdda vdda_source 0 {vdd}
rvdda vdda_source vdda 50

* clock held high: evaluate
vclock clock_source 0 {vdd}
rclock clock_source cmpclk 50

* inputs at the common mode; the source resistors are noiseless so that the
* figure is the comparator's own
vinput_p input_p_source 0 dc {vmc} ac 1
vinput_n input_n_source 0 dc {vmc}
rinput_p input_p_source topp 1k noisy=0
rinput_n input_n_source topn 1k noisy=0

xdut topp topn cmpclk outp outn vdda 0 comparator

* drains held, drain currents sensed at 1 V/uA; the transient sets the level
vhold_p xdut.drain_p 0 dc {vdd}
vhold_n xdut.drain_n 0 dc {vdd}
hsense_p sense_p 0 vhold_p 1meg
hsense_n sense_n 0 vhold_n 1meg

* defined SR latch states
.ic v(fire_outp)=0 v(fire_outn)={vdd} v(outp)=0 v(outn)={vdd}

.option method=gear reltol=1e-4
.tran 0.05n {start+3*period}

.control
save v(cmpclk_fire) v(xfire.clock) v(xfire.drain_p) v(xfire.drain_n)
+ v(xfire.latch_p) v(xfire.latch_n) v(vdda_fire_source)
run
let supply = v(vdda_fire_source)[0]
let half = supply/2
let fire = supply/10

* integration time and firing voltage, comparisons 1 and 2
let integration = 1
let fire_sum = 0
let n = 2
while n < 4
  meas tran t_clock when v(xfire.clock)=$&half rise=$&n
  meas tran t_fall when v(cmpclk_fire)=$&half fall=$&n
  let t_fire_p = t_fall
  let t_fire_n = t_fall
  meas tran t_fire_p when v(xfire.latch_p)=$&fire td=$&t_clock rise=1
  meas tran t_fire_n when v(xfire.latch_n)=$&fire td=$&t_clock rise=1
  let t_fire = min(t_fire_p, t_fire_n)
  if t_fire ge t_fall
    echo "comp_noise: the latch did not fire in comparison $&n"
    quit 1
  end
  meas tran drain_p_fire find v(xfire.drain_p) at=$&t_fire
  meas tran drain_n_fire find v(xfire.drain_n) at=$&t_fire
  let integration = min(integration, t_fire - t_clock)
  let fire_sum = fire_sum + (drain_p_fire + drain_n_fire)/2
  let n = n + 1
end
let preamp_fire_v = fire_sum/2
let hold = (supply + preamp_fire_v)/2
let bandwidth = 1/(2*integration)
let integration_ns = integration*1e9
echo "integration_ns = $&integration_ns"
echo "preamp_fire_v = $&preamp_fire_v"

* frozen copy at mid-integration
alter vhold_p dc = $&hold
alter vhold_n dc = $&hold
save all
noise v(sense_p, sense_n) vinput_p dec 20 1 $&bandwidth
setplot noise2
let vn_rms_mv = inoise_total*1e3
echo "vn_rms_mv = $&vn_rms_mv"
.endc
.end
