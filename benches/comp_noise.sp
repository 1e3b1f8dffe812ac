comparator input-referred noise bench
* ----------------------------------------------------------------------------
* comp_noise.sp
* Comparator input-referred noise, frozen at mid-integration
* ----------------------------------------------------------------------------
* Method: preamplifier drains held at the half-way voltage with the tail on, the differential drain current sensed, and the input-referred density integrated from 1 Hz to 1/(2 T_int).
* The integrating capacitors see the short-circuit drain noise current, so the
* held drains give the same input-referred density as the integrator. The
* integration time T_int (local clock rise to the first latch output at a
* tenth of VDDA) and the drain voltage at that moment come from
* comparator_transient at each corner, chosen below by the corner's supply.
* The latch noise, divided by the preamplifier gain, is not included.

* integration time and firing voltage from comparator_transient
* (integration_ns, preamp_fire_v): ss_cold 7.5 ns 0.53 V, tt 4.3 ns 0.61 V,
* ff_hot 3.1 ns 0.68 V
.param tint={vdd < 1.14 ? 7.5n : vdd < 1.26 ? 4.3n : 3.1n}
.param fire={vdd < 1.14 ? 0.53 : vdd < 1.26 ? 0.61 : 0.68}
.param hold={(vdd+fire)/2}
.param bandwidth={1/(2*tint)}

* supplies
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

* comparator
xdut topp topn cmpclk outp outn vdda 0 comparator

* drains held at the half-way voltage, drain currents sensed at 1 V/uA
vhold_p xdut.drain_p 0 dc {hold}
vhold_n xdut.drain_n 0 dc {hold}
hsense_p sense_p 0 vhold_p 1meg
hsense_n sense_n 0 vhold_n 1meg

* defined SR latch state
.nodeset v(outp)=0 v(outn)={vdd}

.noise v(sense_p, sense_n) vinput_p dec 20 1 {bandwidth}

.control
run
setplot noise2
let vn_rms_mv = inoise_total*1e3
echo "vn_rms_mv = $&vn_rms_mv"
.endc
.end
