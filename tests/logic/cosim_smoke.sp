* ----------------------------------------------------------------------------
* cosim_smoke.sp
* Smoke test of the sar_ctrl d_cosim wrapper
* ----------------------------------------------------------------------------
*
* Run from the repository root after make -f rtl/rtl.mk rtl-cosim:
*   ngspice -b tests/logic/cosim_smoke.sp
* The deck checks the wrapper's bit order and the bridges only. The DAC and
* comparator are behavioural stand-ins, no part of the converter.

* Conditions
.param vddd = 1.2
.param fclk = 2.4e6
.param threshold = {vddd / 2}
.param edge = 100p
.param bridge_delay = 10p

* Input codes of the three conversions
.param code1 = 357
.param code2 = 700
.param code3 = 42
.csparam code1 = {code1}
.csparam code2 = {code2}
.csparam code3 = {code3}
.csparam fclk = {fclk}
.csparam threshold = {threshold}

* Quiet batch output
.options noinit

* Clock and power-down, released at 1.1 us
vclk clk 0 pulse(0 {vddd} {0.5 / fclk} {edge} {edge} {0.5 / fclk - edge} {1 / fclk})
vpd pd 0 pwl(0 {vddd} 1.1u {vddd} {1.1u + edge} 0)

* Input at the centre of each code, 1 mV a LSB, stepped mid-conversion
vinput input 0 pwl(0 {(code1 - 511.5) * 1m} 5u {(code1 - 511.5) * 1m}
+ {5u + edge} {(code2 - 511.5) * 1m} 10u {(code2 - 511.5) * 1m}
+ {10u + edge} {(code3 - 511.5) * 1m})

* Track and hold, switched by SAMPLE
strack input held sample 0 switch_model
chold held 0 1p
.model switch_model sw vt = {threshold} vh = 0.1 ron = 100 roff = 1t

* Ideal DAC residue in LSB, from the bottom-plate lines
bresidue residue 0 v = 1000 * v(held) + (
+   256 * (v(up8) - v(dn8)) + 128 * (v(up7) - v(dn7))
+ +  64 * (v(up6) - v(dn6)) +  32 * (v(up5) - v(dn5))
+ +  16 * (v(up4) - v(dn4)) +   8 * (v(up3) - v(dn3))
+ +   4 * (v(up2) - v(dn2)) +   2 * (v(up1) - v(dn1))
+ +   v(dmn) - v(dmp)) / {vddd}

* Comparator stand-in: decides while CMPCLK is high, holds while it is low
bdecision decision 0 v = {vddd} * (0.5 + 0.5 * tanh(10 * v(residue)))
slatch decision comp cmpclk 0 switch_model
ccomp comp 0 10f

* Bridges into the logic
abridge_in [comp pd clk] [comp_d pd_d clk_d] bridge_in
.model bridge_in adc_bridge in_low = {threshold} in_high = {threshold}
+ rise_delay = {bridge_delay} fall_delay = {bridge_delay}

* Logic, bit order as in rtl/sar_ctrl_cosim.sv
alogic [comp_d pd_d clk_d]
+ [sample_d cmpclk_d
+  up8_d up7_d up6_d up5_d up4_d up3_d up2_d up1_d
+  dn8_d dn7_d dn6_d dn5_d dn4_d dn3_d dn2_d dn1_d
+  dmp_d dmn_d
+  dout9_d dout8_d dout7_d dout6_d dout5_d dout4_d dout3_d dout2_d dout1_d dout0_d
+  drdy_d] sar_ctrl_logic
.model sar_ctrl_logic d_cosim simulation = "build/rtl/sar_ctrl_cosim.so"
+ delay = {bridge_delay}

* Bridges out of the logic
abridge_out
+ [sample_d cmpclk_d
+  up8_d up7_d up6_d up5_d up4_d up3_d up2_d up1_d
+  dn8_d dn7_d dn6_d dn5_d dn4_d dn3_d dn2_d dn1_d
+  dmp_d dmn_d
+  dout9_d dout8_d dout7_d dout6_d dout5_d dout4_d dout3_d dout2_d dout1_d dout0_d
+  drdy_d]
+ [sample cmpclk
+  up8 up7 up6 up5 up4 up3 up2 up1
+  dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1
+  dmp dmn
+  dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0
+  drdy] bridge_out
.model bridge_out dac_bridge out_low = 0 out_high = {vddd} out_undef = {threshold}
+ t_rise = {edge} t_fall = {edge}

* DOUT as a number
bcode code 0 v = (512 * v(dout9) + 256 * v(dout8) + 128 * v(dout7)
+ + 64 * v(dout6) + 32 * v(dout5) + 16 * v(dout4) + 8 * v(dout3)
+ + 4 * v(dout2) + 2 * v(dout1) + v(dout0)) / {vddd}

.control
tran 1n 17.6u

* Wake and first two sampling phases
meas tran wake_time trig v(pd) val = $&threshold fall = 1 targ v(sample) val = $&threshold rise = 1
meas tran sample_width trig v(sample) val = $&threshold rise = 1 targ v(sample) val = $&threshold fall = 1
meas tran sample_width_2 trig v(sample) val = $&threshold rise = 2 targ v(sample) val = $&threshold fall = 2

* DOUT half a period after each DRDY rise
meas tran drdy_1 when v(drdy) = $&threshold rise = 1
meas tran drdy_2 when v(drdy) = $&threshold rise = 2
meas tran drdy_3 when v(drdy) = $&threshold rise = 3
let read_1 = drdy_1 + 200n
let read_2 = drdy_2 + 200n
let read_3 = drdy_3 + 200n
meas tran dout_1 find v(code) at = $&read_1
meas tran dout_2 find v(code) at = $&read_2
meas tran dout_3 find v(code) at = $&read_3

let period = 1 / fclk
let wake_periods = wake_time / period
let sample_periods = sample_width / period
let sample_periods_2 = sample_width_2 / period
let code_1 = floor(dout_1 + 0.5)
let code_2 = floor(dout_2 + 0.5)
let code_3 = floor(dout_3 + 0.5)
echo
echo "wake_time_periods = $&wake_periods"
echo "sample_width_periods = $&sample_periods (first), $&sample_periods_2 (second)"
let failures = (code_1 ne code1) + (code_2 ne code2) + (code_3 ne code3)
let failures = failures + (abs(sample_periods - 2) gt 0.001)
let failures = failures + (abs(sample_periods_2 - 2) gt 0.001)
let failures = failures + (wake_periods gt 3.5)
echo "conversion 1: input code = $&code1, DOUT = $&code_1"
echo "conversion 2: input code = $&code2, DOUT = $&code_2"
echo "conversion 3: input code = $&code3, DOUT = $&code_3"
echo "smoke_failures = $&failures"
.endc

.end
