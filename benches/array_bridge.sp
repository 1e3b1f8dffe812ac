bogbean-sar array bench: bridge DNL of the drawn C-DAC array at trim codes 7 and 8
* ----------------------------------------------------------------------------
* array_bridge.sp
* Bridge DNL of the extracted array alone
* ----------------------------------------------------------------------------
*
* Each code runs the step of the trim bench on the array alone: sample VMC
* onto both top plates and both VL nodes, release, step the 1 Cu bit up on
* both sides, then the whole LSB segment and the P dummy down. Bottom plates
* and trim pins are driven from sources through 50 Ohm. A closed trim bit
* holds its Ct at VSSA; an open one returns its Ct to VL through a
* transmission gate, as the trim switch does. The post script turns the
* steps into DNL_b and reads the array's extracted loads.

.param tedge=1n
.param trimcode=8

* Supplies and references through 50 Ohm
vdda  vdda_s  0 {vdd}
rdda  vdda_s  vdda  50
vrp   vrefp_s 0 {vrefp}
rrp   vrefp_s vrefp 50
vrn   vrefn_s 0 {vrefn}
rrn   vrefn_s vrefn 50
vmcs  vmc_s   0 {vmc}
rmc   vmc_s   vmc   50

* Sampling and reset controls, released at 50 ns
vsamp   samp_s   0 pwl(0 {vdd} 50n {vdd} {50n+tedge} 0)
rsamp   samp_s   sample 50
vsampb  sampb_s  0 pwl(0 0 50n 0 {50n+tedge} {vdd})
rsampb  sampb_s  sample_b 50

* Top plates: the T-switch's output device, whose middle node sits at VMC
* in hold, and the comparator input device in reset as load
xsw_topp topp sample vmc 0 sg13_lv_nmos w=4u l=0.13u ng=2
xsw_topn topn sample vmc 0 sg13_lv_nmos w=4u l=0.13u ng=2
xcmp_p   vdda topp vdda 0 sg13_lv_nmos w=2u l=0.2u
xcmp_n   vdda topn vdda 0 sg13_lv_nmos w=2u l=0.2u

* LSB-segment nodes reset to VMC by the reset switch's own devices
xrst_vlp_n vlp sample   vmc 0    sg13_lv_nmos w=2u l=0.13u
xrst_vlp_p vlp sample_b vmc vdda sg13_lv_pmos w=2u l=0.13u
xrst_vln_n vln sample   vmc 0    sg13_lv_nmos w=2u l=0.13u
xrst_vln_p vln sample_b vmc vdda sg13_lv_pmos w=2u l=0.13u

* Bottom plates: 1 Cu up at 100 ns, LSB segment and P dummy down at 250 ns
vbp8 bp8_s 0 {vmc}
rbp8 bp8_s bp8 50
vbp7 bp7_s 0 {vmc}
rbp7 bp7_s bp7 50
vbp6 bp6_s 0 {vmc}
rbp6 bp6_s bp6 50
vbp5 bp5_s 0 pwl(0 {vmc} 100n {vmc} {100n+tedge} {vrefp})
rbp5 bp5_s bp5 50
vbp4 bp4_s 0 pwl(0 {vmc} 250n {vmc} {250n+tedge} {vrefn})
rbp4 bp4_s bp4 50
vbp3 bp3_s 0 pwl(0 {vmc} 250n {vmc} {250n+tedge} {vrefn})
rbp3 bp3_s bp3 50
vbp2 bp2_s 0 pwl(0 {vmc} 250n {vmc} {250n+tedge} {vrefn})
rbp2 bp2_s bp2 50
vbp1 bp1_s 0 pwl(0 {vmc} 250n {vmc} {250n+tedge} {vrefn})
rbp1 bp1_s bp1 50
vbpd bpd_s 0 pwl(0 {vmc} 250n {vmc} {250n+tedge} {vrefn})
rbpd bpd_s bpd 50

vbn8 bn8_s 0 {vmc}
rbn8 bn8_s bn8 50
vbn7 bn7_s 0 {vmc}
rbn7 bn7_s bn7 50
vbn6 bn6_s 0 {vmc}
rbn6 bn6_s bn6 50
vbn5 bn5_s 0 pwl(0 {vmc} 100n {vmc} {100n+tedge} {vrefn})
rbn5 bn5_s bn5 50
vbn4 bn4_s 0 pwl(0 {vmc} 250n {vmc} {250n+tedge} {vrefp})
rbn4 bn4_s bn4 50
vbn3 bn3_s 0 pwl(0 {vmc} 250n {vmc} {250n+tedge} {vrefp})
rbn3 bn3_s bn3 50
vbn2 bn2_s 0 pwl(0 {vmc} 250n {vmc} {250n+tedge} {vrefp})
rbn2 bn2_s bn2 50
vbn1 bn1_s 0 pwl(0 {vmc} 250n {vmc} {250n+tedge} {vrefp})
rbn1 bn1_s bn1 50
vbnd bnd_s 0 {vmc}
rbnd bnd_s bnd 50

* Trim bits: closed holds Ct at VSSA through 50 Ohm, open returns it to VL
.param bit3={floor(trimcode/8)}
.param bit2={floor(trimcode/4)-2*floor(trimcode/8)}
.param bit1={floor(trimcode/2)-2*floor(trimcode/4)}
.param bit0={trimcode-2*floor(trimcode/2)}
.subckt trim_bit ct vl vdda closed=0
vclose close_s 0 {closed*vdd}
rclose close_s close 50
vopen  open_s  0 {(1-closed)*vdd}
ropen  open_s  open 50
vopenb openb_s 0 {closed*vdd}
ropenb openb_s open_b 50
xground ct close 0 0 sg13_lv_nmos w=0.15u l=0.13u
xreturn_n ct open   vl 0    sg13_lv_nmos w=0.15u l=0.13u
xreturn_p ct open_b vl vdda sg13_lv_pmos w=0.15u l=0.13u
.ends trim_bit
xtrp3 ctp3 vlp vdda trim_bit closed={bit3}
xtrp2 ctp2 vlp vdda trim_bit closed={bit2}
xtrp1 ctp1 vlp vdda trim_bit closed={bit1}
xtrp0 ctp0 vlp vdda trim_bit closed={bit0}
xtrn3 ctn3 vln vdda trim_bit closed={bit3}
xtrn2 ctn2 vln vdda trim_bit closed={bit2}
xtrn1 ctn1 vln vdda trim_bit closed={bit1}
xtrn0 ctn0 vln vdda trim_bit closed={bit0}

* Array
xdac topp topn vlp vln
+ bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bpd
+ bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bnd
+ ctp3 ctp2 ctp1 ctp0 ctn3 ctn2 ctn1 ctn0 0 cdac_array

.option method=gear reltol=1e-4
.save v(topp) v(topn)
.tran 1n 400n

.control
foreach code 7 8
  alterparam trimcode = $code
  reset
  run
  let vdiff = v(topp) - v(topn)
  meas tran vd0 find vdiff at=95n
  meas tran vd1 find vdiff at=245n
  meas tran vd2 find vdiff at=395n
  let step_msb = vd1 - vd0
  let step_lsb = vd1 - vd2
  echo "trim_step $code $&step_msb $&step_lsb"
end
.endc
.end
