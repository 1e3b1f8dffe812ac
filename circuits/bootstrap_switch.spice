* ----------------------------------------------------------------------------
* bootstrap_switch.spice
* Bootstrapped NMOS T-switch, middle node at VMC in hold
* ----------------------------------------------------------------------------
*
* Track (SAMPLE high): the boost capacitor, charged to VDDA in hold, sits
* between cb (held at VIN by xbottom_input) and ct, and xtop_gate joins ct
* to the switch gate, so the switch sees nearly VDDA from gate to source at
* every input level.
*
* The switch is a T: xswitch_input and xswitch_output in series share the
* gate, and in hold their middle node sits at VMC. xswitch_output then has
* the held plate, near VMC during a conversion, on one side and VMC on the
* other, so it is off with a negative gate-source voltage and its leak does
* not depend on the pin. The input device's leak runs between the pin and
* VMC, not onto the plate. A step on the pin does not reach the plate
* through the held middle node, so the T needs no cross-coupled dummy; a
* dummy on VOUT would only add its leak and its junction. Until the first
* DAC step the plate stands at the pin level, and a plate near VSSA then
* still draws xswitch_output's leak from VMC, which is why the output
* device is the smaller of the two.
*
* The gate is never pulled to ground from the boosted level, because any
* path from VIN + VDDA to ground puts more than VDDA across one device.
* Instead top_control, gate and the devices between ct and cb form a latch
* that floats on the boost capacitor. At turn-off sample_b kicks
* top_control up through xkick, the latch flips and xgate_bottom drops the
* gate onto cb, which opens the switch at the same instant, to 20 ps, at
* every input level. xanchor keeps cb still while the gate charge lands on it,
* and xcompensate takes that charge back. A few ns later ground_enable has
* risen and xbottom_ground lowers cb, ct, gate and top_control together to
* the hold state. In hold and power-down the gate and cb are at VSSA, ct
* and top_control at VDDA; xcontrol_set forces that state whenever sample_b
* is high, also from power-up. At turn-on sample_b kicks top_control down
* while cb is still held, and the latch flips back.
*
* Middle clamp. The gate is still at the sampled level while the island
* drops, so a clamp on ground_enable alone would turn xswitch_output on
* from a middle node at VMC whenever VIN is above VMC. clamp_enable
* therefore rises only once cb, and with it the gate, has fallen under
* about 0.4 V, and xclamp_release opens the clamp as soon as sample_b
* falls, before the gate rises at turn-on.
*
* Power-down. SAMPLE is low, so the cell rests in the hold state, but PD
* opens the middle clamp: xenable_supply cuts the detector's pull-up and
* xenable_off holds clamp_enable at VSSA, so that no on device joins the
* pin to VMC or a supply (design review, finding R18). switch_middle then
* drifts to the pin through the input device's leak, within microseconds
* to a pin near VSSA and over milliseconds to a pin above about 0.1 V, and
* the held plate follows switch_middle through the output device's leak.
* Both stay within the pin range and VMC, so the T's devices see no more
* than in track or hold, and xclamp, between switch_middle and
* clamp_middle at VMC with its gate at VSSA, sees at most VMC + 0.05 V. A
* pin at -0.05 V still turns xclamp on by up to 0.05 V; a minimum device,
* which leaks least on this kit, then passes under 1 nA at ff, 1.32 V,
* 70 C. The clamp is opened at clamp_enable and not by a device in series
* with switch_middle, because such a device, its gate at VDDA, would see
* VDDA plus the turn-off step below a pin at -0.05 V. When PD falls,
* clamp_enable rises at once, as cb is at VSSA in hold, so switch_middle
* is back at VMC long before the first sampling phase.
*
* Voltage stress. Apart from xfollow's gate at VDDA, the latch devices keep
* every terminal between cb and ct, which differ by the boost voltage, under
* VDDA, in steady state and in both transitions. xbottom_ground drops the island slowly enough that
* top_control follows ct through xcontrol_hold and, above VDDA, xfollow.
* The switch, xbottom_input, xgate_bottom and the keepers see up to
* VIN + VDDA from gate to substrate, but across an inverted channel at VIN
* or cb; the n-wells on ct and the drains on gate and ct stand up to 2.64 V
* as reverse-biased junctions to the substrate. A pin at -0.05 V puts
* VDDA + 0.05 V on the devices between VDDA and a node that follows it.
* The middle node stays within the pin range and VMC. The devices on cb
* see at most cb, which stays within the pin range but for the turn-off
* step of a few tens of mV.

.subckt bootstrap_switch VIN VOUT SAMPLE PD VMC VDDA VSSA

* control buffers
xbuffer_n sample_b SAMPLE VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 $ fall kicks top_control down at turn-on
xbuffer_p sample_b SAMPLE VDDA VDDA sg13_lv_pmos w=1.6u l=0.13u ng=1 $ fast rise into xkick sets the turn-off instant
xtrue_n sample_true sample_b VSSA VSSA sg13_lv_nmos w=0.4u l=0.13u ng=1 $ falls with the latch flip, for xcompensate
xtrue_p sample_true sample_b VDDA VDDA sg13_lv_pmos w=0.8u l=0.2u ng=1 $ holds sample_true against the cb step; long L leaks less
* ground_enable rises over a few ns after turn-off and falls at once at turn-on
xdelay_n ground_enable sample_true VSSA VSSA sg13_lv_nmos w=0.15u l=0.13u ng=1 $ minimum: leaks least off
xdelay_p ground_enable sample_true VDDA VDDA sg13_lv_pmos w=0.15u l=0.5u ng=1 $ weak with xdelay_load, rise of about 2 ns
xdelay_load ground_enable VSSA cap_cmim w=3u l=3u $ 14 fF, sets the rise and damps coupling

* sampling switch
* 1/12 + 1/4 = 1/3: the pair has the Ron of one 3 um device,
* with the smaller one on VOUT, where its junction, overlap, charge
* injection and early-hold leak count. ng=2 puts the middle diffusion on
* switch_middle and on VOUT, halving their junctions.
xswitch_input switch_middle gate VIN VSSA sg13_lv_nmos w=12u l=0.13u ng=2 $ Ron of the pair 0.5 kOhm at ss_cold
xswitch_output VOUT gate switch_middle VSSA sg13_lv_nmos w=4u l=0.13u ng=2 $ shortest L leaks least
* The channel charge of both devices lands on switch_middle at turn-off;
* xmiddle_load keeps that step small, so xswitch_output stays off.
xmiddle_load switch_middle VSSA cap_cmim w=11.3u l=11.3u $ 200 fF, a step of 40 to 75 mV
* middle clamp to VMC in hold
xclamp switch_middle clamp_enable clamp_middle VSSA sg13_lv_nmos w=0.15u l=0.13u ng=1 $ carries only nA of leak
xclamp_release clamp_middle sample_b VMC VSSA sg13_lv_nmos w=0.15u l=0.13u ng=1 $ open before the gate rises
xenable_up clamp_enable cb enable_supply ground_enable sg13_lv_pmos w=0.15u l=1u ng=1 $ weak, so the pull-down sets the trip near 0.4 V
xenable_upper clamp_enable cb enable_middle VSSA sg13_lv_nmos w=0.15u l=0.13u ng=1 $ holds the clamp off while the island is high
xenable_lower enable_middle cb VSSA VSSA sg13_lv_nmos w=0.15u l=0.13u ng=1 $ stacked: leaks little with VDDA across it in hold
* power-down opens the clamp
xenable_supply enable_supply PD ground_enable ground_enable sg13_lv_pmos w=0.15u l=0.5u ng=1 $ off in power-down: long channel leaks least
xenable_off clamp_enable PD VSSA VSSA sg13_lv_nmos w=0.15u l=0.13u ng=1 $ minimum: leaks least off

* boost capacitor and its bottom plate
xboost ct cb cap_cmim w=16.3u l=16.3u $ 410 fF, about eight times the load on ct and the gate
xcharge VDDA gate ct ct sg13_lv_pmos w=0.15u l=1u ng=1 $ recharges ct in hold; on the gate so it is off in track
xbottom_input cb gate VIN VSSA sg13_lv_nmos w=0.15u l=2u ng=1 $ weak: cb follows VIN in ns, draws little at turn-off
* xanchor holds cb while the gate discharges onto it; xcompensate is
* driven by the falling sample_true and removes the same charge, so cb
* ends near VIN and the switch is off with no charge drawn from VIN.
xanchor cb VSSA cap_cmim w=13.7u l=13.7u $ 290 fF, the gate charge moves cb by under 0.15 V
xcompensate cb sample_true cap_cmim w=4.8u l=4.8u $ 38 fF; 38 fF times VDDA is about the gate charge
* ground path of the island
xbottom_cascode cb VDDA ground_middle VSSA sg13_lv_nmos w=0.15u l=0.13u ng=1 $ keeps cb above VDDA off xbottom_ground
xbottom_ground ground_middle ground_enable VSSA VSSA sg13_lv_nmos w=0.15u l=0.3u ng=1 $ slow island drop; small gate leaks little

* floating latch
xtop_gate gate top_control ct ct sg13_lv_pmos w=0.45u l=0.3u ng=1 $ charges the gate in about 1 ns; long L leaks less in hold
xgate_bottom gate top_control cb VSSA sg13_lv_nmos w=1.2u l=0.13u ng=1 $ gate onto cb in 0.1 ns at turn-off with the T's larger gate
xcontrol_hold top_control gate ct ct sg13_lv_pmos w=0.15u l=0.5u ng=1 $ weak, so the turn-on kick wins
* Above VDDA, xfollow pulls top_control down with ct while the island
* drops; at turn-on top_control is at VDDA and xfollow is off.
xfollow_top follow_middle gate ct ct sg13_lv_pmos w=0.3u l=0.13u ng=1 $ off in track with the gate at ct
xfollow top_control VDDA follow_middle ct sg13_lv_pmos w=0.3u l=0.13u ng=1 $ top_control within 0.1 V of ct during the drop
* keeper: two in series so that the turn-off kick beats it
xkeeper_upper top_control gate keeper_middle VSSA sg13_lv_nmos w=0.15u l=0.13u ng=1 $ holds top_control at cb in track
xkeeper_lower keeper_middle ct cb VSSA sg13_lv_nmos w=0.15u l=0.13u ng=1 $ gate on ct ties keeper_middle to cb
xkick top_control sample_b cap_cmim w=5u l=5u $ 38 fF, kicks top_control by 0.87 VDDA
xcontrol_set VDDA sample_b top_control VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1 $ hold state from sample_b alone

* wire loads
xwire_gate gate VSSA cparasitic c=2f
xwire_ct ct VSSA cparasitic c=2f
xwire_cb cb VSSA cparasitic c=3f
xwire_control top_control VSSA cparasitic c=0.5f
xwire_keeper keeper_middle VSSA cparasitic c=0.5f
xwire_follow follow_middle VSSA cparasitic c=0.5f
xwire_ground ground_middle VSSA cparasitic c=0.5f
xwire_sample_b sample_b VSSA cparasitic c=1.5f
xwire_sample_true sample_true VSSA cparasitic c=1f
xwire_enable ground_enable VSSA cparasitic c=0.5f
xwire_out VOUT VSSA cparasitic c=0.5f
xwire_middle switch_middle VSSA cparasitic c=1f
xwire_clamp clamp_middle VSSA cparasitic c=0.3f
xwire_clamp_enable clamp_enable VSSA cparasitic c=0.5f
xwire_enable_middle enable_middle VSSA cparasitic c=1f
xwire_enable_supply enable_supply VSSA cparasitic c=0.3f

.ends bootstrap_switch
