* ----------------------------------------------------------------------------
* bootstrap_switch.spice
* Bootstrapped NMOS sampling switch with feedthrough dummy
* ----------------------------------------------------------------------------
*
* Track (SAMPLE high): the boost capacitor, charged to VDDA, sits between
* VIN (bottom plate cb) and the switch gate (top plate ct, joined to gate
* through xtop_gate), so the switch sees a gate-source voltage near VDDA at
* every input level.
* Hold (SAMPLE low, also power-down): the gate and cb are at VSSA and ct
* recharges to VDDA. Every node is driven and only leakage flows, about
* 2 nA at ff_hot, most of it gate tunneling.
*
* Turn-off order. The gate must fall before cb is pulled down: while
* xbottom_input is still on, any current into cb is drawn from VIN through
* its 1 kOhm source and sampled onto VOUT, and it depends on VIN. So
* xbottom_ground, xcharge and xtop_gate are weak, and the gate discharges
* through the strong xgate_cascode and xdrive_n.
*
* Voltage stress. In steady state no device sees more than VDDA between
* gate, drain and source. The gate and ct reach VDDA + VIN: the switch and
* xbottom_input see it from gate to bulk only across an inverted channel at
* VIN; the drain junction of xgate_cascode and the n-well of xcharge and
* xtop_gate (at ct) see it as a reverse-biased junction to the substrate.
* Within 0.3 ns after SAMPLE falls, xgate_cascode (drain-source) briefly
* sees up to 1.65 V, xcharge (gate-source) and xtop_gate (source-drain) up
* to VDDA + 0.2 V, and xtop_start and xbottom_ground up to VDDA + 0.13 V.

.subckt bootstrap_switch VIN VINX VOUT SAMPLE VDDA VSSA

* control buffer
* sample_b high in hold: bottom plate to ground, start device off
xbuffer_n sample_b SAMPLE VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1 $ drives about 3 fF
xbuffer_p sample_b SAMPLE VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u ng=1 $ twice the NMOS, balanced edges
* sample_t high in track; in hold it sinks the gate charge through the cascode
xdrive_n sample_t sample_b VSSA VSSA sg13_lv_nmos w=1u l=0.13u ng=1 $ gate falls in 0.15 ns
xdrive_p sample_t sample_b VDDA VDDA sg13_lv_pmos w=0.6u l=0.5u ng=1 $ only lifts sample_t at track start; long L leaks less

* sampling switch
* ng=2 puts VOUT on the shared middle drain, halving its junction
xswitch VOUT gate VIN VSSA sg13_lv_nmos w=3u l=0.13u ng=2 $ Ron 530 Ohm at ss_cold; shortest L leaks least
* feedthrough dummy, always off, same geometry as the switch
xdummy VOUT VSSA VINX VSSA sg13_lv_nmos w=3u l=0.13u ng=2 $ matches the switch's off coupling

* boost capacitor
xboost ct cb cap_cmim w=10u l=10u $ 150 fF, about 20 times the gate node load

* recharge in hold
* gate at VSSA in hold turns it on; in track gate = ct turns it off
xcharge VDDA gate ct ct sg13_lv_pmos w=0.15u l=2u ng=1 $ weak: recharges ct in 0.1 us, drains little at turn-off
xbottom_ground cb sample_b VSSA VSSA sg13_lv_nmos w=0.15u l=0.5u ng=1 $ weak: draws little from VIN before the gate falls

* bootstrap in track
xtop_gate gate top_control ct ct sg13_lv_pmos w=0.3u l=0.3u ng=1 $ charges the gate in 2 ns, drags ct little at turn-off
xbottom_input cb gate VIN VSSA sg13_lv_nmos w=1u l=0.13u ng=1 $ carries the gate charge from VIN
* The start device is a PMOS on sample_b: it pulls top_control to cb and,
* unlike an NMOS, passes the full input range without a second device.
* Below |Vtp| top_control rests near |Vtp|, which still keeps xtop_gate
* within VDDA.
xtop_start top_control sample_b cb VDDA sg13_lv_pmos w=0.5u l=0.3u ng=1 $ opens xtop_gate at track start; long L leaks less
xtop_off top_control sample_t VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u ng=1 $ closes xtop_gate in hold

* gate discharge in hold
* The cascode keeps the boosted gate off xdrive_n; in track its source is
* at VDDA, so it sees only VIN from drain to source.
xgate_cascode gate VDDA sample_t VSSA sg13_lv_nmos w=1u l=0.13u ng=1 $ with xdrive_n, gate falls in 0.15 ns

* wire loads
xwire_gate gate VSSA cparasitic c=2f
xwire_ct ct VSSA cparasitic c=2f
xwire_cb cb VSSA cparasitic c=2f
xwire_control top_control VSSA cparasitic c=0.5f
xwire_sample_b sample_b VSSA cparasitic c=1f
xwire_sample_t sample_t VSSA cparasitic c=1f
xwire_out VOUT VSSA cparasitic c=0.5f

.ends bootstrap_switch
