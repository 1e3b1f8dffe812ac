* ----------------------------------------------------------------------------
* comparator.spice
* Integrating preamplifier, StrongARM latch and SR latch
* ----------------------------------------------------------------------------
* CMPCLK high evaluates, low resets; OUTP goes high when INP > INN and the SR
* latch holds the decision through the reset phase. In reset (and power-down,
* CMPCLK low) the preamplifier drains sit at VDDA, the latch outputs at VSSA,
* and only leakage flows.
.subckt comparator INP INN CMPCLK OUTP OUTN VDDA VSSA

* clock buffer
xmclock_bar_n clock_bar CMPCLK VSSA VSSA sg13_lv_nmos w=0.15u l=0.13u ng=1   $ minimum, drives one inverter and the stack equaliser
xmclock_bar_p clock_bar CMPCLK VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u ng=1    $ on in power-down, so minimum length
xmclock_n clock clock_bar VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1         $ drives the tail and precharge gates
xmclock_p clock clock_bar VDDA VDDA sg13_lv_pmos w=0.4u l=0.2u ng=1          $ off in power-down: 0.2u leaks a quarter of 0.13u

* integrating preamplifier
* The always-on long tail device sets the integration current and keeps the
* input pair in weak inversion; the minimum-length switch below it blocks the
* path in reset, where a long device would leak ten times more.
xmtail_bias tail VDDA tail_switch VSSA sg13_lv_nmos w=0.15u l=1u ng=1        $ 3 to 8 uA total over the corners
xmtail_switch tail_switch clock VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1   $ minimum length for low leakage
xminput_p drain_p INP tail VSSA sg13_lv_nmos w=2u l=0.2u ng=1                $ weak inversion; input load 2.5 to 5 fF
xminput_n drain_n INN tail VSSA sg13_lv_nmos w=2u l=0.2u ng=1                $ weak inversion; input load 2.5 to 5 fF
xmprecharge_p drain_p clock VDDA VDDA sg13_lv_pmos w=0.3u l=0.2u ng=1        $ recharges 20 fF well within the reset phase
xmprecharge_n drain_n clock VDDA VDDA sg13_lv_pmos w=0.3u l=0.2u ng=1        $ recharges 20 fF well within the reset phase
xcintegrate_p drain_p VSSA cap_cmim w=3u l=3u                                $ 13.5 fF: sets noise and energy
xcintegrate_n drain_n VSSA cap_cmim w=3u l=3u                                $ 13.5 fF: sets noise and energy

* latch
* Each input PMOS conducts once its preamplifier drain has fallen a threshold
* below VDDA, as the reset NMOS on the same drain lets go of the latch output.
* On a large input the losing side's input PMOS never conducts, so its stack
* node ends the decision low while the other sits at VDDA. No other device
* drives the stack nodes in reset, and the cross PMOS's subthreshold current
* alone does not bring them together within the reset phase at ss_cold
* (design review, finding R26). The equalising NMOS joins them in reset, so
* that every evaluation starts from equal stacks whatever the last decision.
xmlatch_input_p stack_p drain_p VDDA VDDA sg13_lv_pmos w=0.6u l=0.2u ng=1    $ off in reset: 0.2u for low leakage
xmlatch_input_n stack_n drain_n VDDA VDDA sg13_lv_pmos w=0.6u l=0.2u ng=1    $ off in reset: 0.2u for low leakage
xmcross_pmos_p latch_p latch_n stack_p VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1 $ regeneration
xmcross_pmos_n latch_n latch_p stack_n VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1 $ regeneration
xmcross_nmos_p latch_p latch_n VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1    $ regeneration
xmcross_nmos_n latch_n latch_p VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1    $ regeneration
xmreset_p latch_p drain_p VSSA VSSA sg13_lv_nmos w=0.15u l=0.13u ng=1        $ weakest device, so the latch fires early
xmreset_n latch_n drain_n VSSA VSSA sg13_lv_nmos w=0.15u l=0.13u ng=1        $ weakest device, so the latch fires early
xmstack_equal stack_p clock_bar stack_n VSSA sg13_lv_nmos w=0.15u l=0.13u ng=1 $ on in reset: clears the last decision from the stacks

* SR latch
* Two NOR gates: latch_p high sets OUTP, latch_n high resets it, and both low
* in reset hold the decision.
xmset_pull_down_a OUTP latch_n VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1    $ drives one inverter and the other gate
xmset_pull_down_b OUTP OUTN VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1       $ drives one inverter and the other gate
xmset_pull_up_a hold_p latch_n VDDA VDDA sg13_lv_pmos w=0.6u l=0.2u ng=1     $ series pair; 0.2u for low leakage
xmset_pull_up_b OUTP OUTN hold_p VDDA sg13_lv_pmos w=0.6u l=0.2u ng=1        $ series pair; 0.2u for low leakage
xmreset_pull_down_a OUTN latch_p VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1  $ drives one inverter and the other gate
xmreset_pull_down_b OUTN OUTP VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1     $ drives one inverter and the other gate
xmreset_pull_up_a hold_n latch_p VDDA VDDA sg13_lv_pmos w=0.6u l=0.2u ng=1   $ series pair; 0.2u for low leakage
xmreset_pull_up_b OUTN OUTP hold_n VDDA sg13_lv_pmos w=0.6u l=0.2u ng=1      $ series pair; 0.2u for low leakage

* wire loads
xcp_clock clock VSSA cparasitic c=1f
xcp_clock_bar clock_bar VSSA cparasitic c=1.5f $ also runs to the stack equaliser
xcp_tail tail VSSA cparasitic c=0.5f
xcp_tail_switch tail_switch VSSA cparasitic c=0.5f
xcp_drain_p drain_p VSSA cparasitic c=1f
xcp_drain_n drain_n VSSA cparasitic c=1f
xcp_stack_p stack_p VSSA cparasitic c=0.5f
xcp_stack_n stack_n VSSA cparasitic c=0.5f
xcp_latch_p latch_p VSSA cparasitic c=1f
xcp_latch_n latch_n VSSA cparasitic c=1f
xcp_hold_p hold_p VSSA cparasitic c=0.5f
xcp_hold_n hold_n VSSA cparasitic c=0.5f
xcp_outp OUTP VSSA cparasitic c=2f
xcp_outn OUTN VSSA cparasitic c=2f
.ends comparator
