bogbean-sar LSB-node reset bench: VL at the end of sampling, trim plates, leakage
* ----------------------------------------------------------------------------
* lsb_reset.sp
* LSB-node settling after the worst conversion history
* ----------------------------------------------------------------------------
*
* Two conversions with every bit of one side at VREFP and of the other at
* VREFN (and the LSB dummy of the VREFN side) throw VL furthest from VMC;
* the second reverses the first. VL is read at the end of each following
* sampling phase. The two sides take the extreme trim words, so that VLP
* carries the most capacitance and every Ct of VLN is open.

.param period={1/fclk}
.param tedge=1n
.param trimp=15
.param trimn=0

* Sampling starts
.param s0=100n
.param s1={s0+12*period}
.param s2={s0+24*period}
.param tstop={s2+2*period+50n}

* ---- Supplies and references, 50 Ohm ---------------------------------------

* The resets and each trim bank have their own supply, and the resets their
* own VMC, for the power-down figures.
vdda   vdda_s   0 {vdd}
rdda   vdda_s   vdda   50
vddr   vddr_s   0 {vdd}
rddr   vddr_s   vddr   50
vddtp  vddtp_s  0 {vdd}
rddtp  vddtp_s  vddtp  50
vddtn  vddtn_s  0 {vdd}
rddtn  vddtn_s  vddtn  50
vddd   vddd_s   0 {vddd}
rddd   vddd_s   vddd   50
vrp    vrefp_s  0 {vrefp}
rrp    vrefp_s  vrefp  50
vrn    vrefn_s  0 {vrefn}
rrn    vrefn_s  vrefn  50
vmcs   vmc_s    0 {vmc}
rmc    vmc_s    vmc    50
vmcr   vmcr_s   0 {vmc}
rmcr   vmcr_s   vmcr   50

* ---- Controls, 50 Ohm and 1 ns edges ----------------------------------------

* Power-down until just before the first sampling phase
vpd     pd_s     0 pwl(0 {vdd} 90n {vdd} {90n+tedge} 0)
rpd     pd_s     pd     50
vsample sample_s 0 pwl(0 0 {s0} 0 {s0+tedge} {vdd}
+ {s0+2*period} {vdd} {s0+2*period+tedge} 0 {s1} 0 {s1+tedge} {vdd}
+ {s1+2*period} {vdd} {s1+2*period+tedge} 0 {s2} 0 {s2+tedge} {vdd}
+ {s2+2*period} {vdd} {s2+2*period+tedge} 0)
rsample sample_s sample 50
vcmpclk cmpclk_s 0 0
rcmpclk cmpclk_s cmpclk 50

* Bit k switches 11-k periods after its sampling phase starts
* First conversion: UP high (P side to VREFP, N side to VREFN)
vup8 up8_s 0 pwl(0 0 {s0+3*period} 0 {s0+3*period+tedge} {vdd} {s1} {vdd} {s1+tedge} 0)
vup7 up7_s 0 pwl(0 0 {s0+4*period} 0 {s0+4*period+tedge} {vdd} {s1} {vdd} {s1+tedge} 0)
vup6 up6_s 0 pwl(0 0 {s0+5*period} 0 {s0+5*period+tedge} {vdd} {s1} {vdd} {s1+tedge} 0)
vup5 up5_s 0 pwl(0 0 {s0+6*period} 0 {s0+6*period+tedge} {vdd} {s1} {vdd} {s1+tedge} 0)
vup4 up4_s 0 pwl(0 0 {s0+7*period} 0 {s0+7*period+tedge} {vdd} {s1} {vdd} {s1+tedge} 0)
vup3 up3_s 0 pwl(0 0 {s0+8*period} 0 {s0+8*period+tedge} {vdd} {s1} {vdd} {s1+tedge} 0)
vup2 up2_s 0 pwl(0 0 {s0+9*period} 0 {s0+9*period+tedge} {vdd} {s1} {vdd} {s1+tedge} 0)
vup1 up1_s 0 pwl(0 0 {s0+10*period} 0 {s0+10*period+tedge} {vdd} {s1} {vdd} {s1+tedge} 0)
vdmn dmn_s 0 pwl(0 0 {s0+11*period} 0 {s0+11*period+tedge} {vdd} {s1} {vdd} {s1+tedge} 0)
rup8 up8_s up8 50
rup7 up7_s up7 50
rup6 up6_s up6 50
rup5 up5_s up5 50
rup4 up4_s up4 50
rup3 up3_s up3 50
rup2 up2_s up2 50
rup1 up1_s up1 50
rdmn dmn_s dmn 50

* Second conversion: DN high (P side to VREFN, N side to VREFP)
vdn8 dn8_s 0 pwl(0 0 {s1+3*period} 0 {s1+3*period+tedge} {vdd} {s2} {vdd} {s2+tedge} 0)
vdn7 dn7_s 0 pwl(0 0 {s1+4*period} 0 {s1+4*period+tedge} {vdd} {s2} {vdd} {s2+tedge} 0)
vdn6 dn6_s 0 pwl(0 0 {s1+5*period} 0 {s1+5*period+tedge} {vdd} {s2} {vdd} {s2+tedge} 0)
vdn5 dn5_s 0 pwl(0 0 {s1+6*period} 0 {s1+6*period+tedge} {vdd} {s2} {vdd} {s2+tedge} 0)
vdn4 dn4_s 0 pwl(0 0 {s1+7*period} 0 {s1+7*period+tedge} {vdd} {s2} {vdd} {s2+tedge} 0)
vdn3 dn3_s 0 pwl(0 0 {s1+8*period} 0 {s1+8*period+tedge} {vdd} {s2} {vdd} {s2+tedge} 0)
vdn2 dn2_s 0 pwl(0 0 {s1+9*period} 0 {s1+9*period+tedge} {vdd} {s2} {vdd} {s2+tedge} 0)
vdn1 dn1_s 0 pwl(0 0 {s1+10*period} 0 {s1+10*period+tedge} {vdd} {s2} {vdd} {s2+tedge} 0)
vdmp dmp_s 0 pwl(0 0 {s1+11*period} 0 {s1+11*period+tedge} {vdd} {s2} {vdd} {s2+tedge} 0)
rdn8 dn8_s dn8 50
rdn7 dn7_s dn7 50
rdn6 dn6_s dn6 50
rdn5 dn5_s dn5 50
rdn4 dn4_s dn4 50
rdn3 dn3_s dn3 50
rdn2 dn2_s dn2 50
rdn1 dn1_s dn1 50
rdmp dmp_s dmp 50

* Trim words, static
vtp3 tp3_s 0 {vdd*floor(trimp/8)}
vtp2 tp2_s 0 {vdd*(floor(trimp/4)-2*floor(trimp/8))}
vtp1 tp1_s 0 {vdd*(floor(trimp/2)-2*floor(trimp/4))}
vtp0 tp0_s 0 {vdd*(trimp-2*floor(trimp/2))}
vtn3 tn3_s 0 {vdd*floor(trimn/8)}
vtn2 tn2_s 0 {vdd*(floor(trimn/4)-2*floor(trimn/8))}
vtn1 tn1_s 0 {vdd*(floor(trimn/2)-2*floor(trimn/4))}
vtn0 tn0_s 0 {vdd*(trimn-2*floor(trimn/2))}
rtp3 tp3_s tp3 50
rtp2 tp2_s tp2 50
rtp1 tp1_s tp1 50
rtp0 tp0_s tp0 50
rtn3 tn3_s tn3 50
rtn2 tn2_s tn2 50
rtn1 tn1_s tn1 50
rtn0 tn0_s tn0 50

* ---- Inputs at VMC through 1 kOhm ----------------------------------------------

vin  in_s 0 {vmc}
rinp in_s inp 1k
rinn in_s inn 1k

* ---- Sampling switches, array and comparator ----------------------------------

xsw_p inp topp sample 0 vmc vdda 0 bootstrap_switch
xsw_n inn topn sample 0 vmc vdda 0 bootstrap_switch
xpar_sample sample 0 cparasitic c=10f

xdac topp topn vlp vln
+ bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bpd
+ bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bnd
+ ctp3 ctp2 ctp1 ctp0 ctn3 ctn2 ctn1 ctn0 0 cdac_array

xcmp topp topn cmpclk outp outn vdda 0 comparator
xbuf_comp comp outp vddd 0 sg13g2_buf_1
xbuf_dump comp_unused outn vddd 0 sg13g2_buf_1

* ---- Bottom-plate switches as the top level wires them -----------------------

xbp_p8 bp8 up8 dn8 vrefp vrefn vmc vdda 0 bp_switch wrefp=0.6u  wrefn=0.3u  wmc=2u
xbp_n8 bn8 dn8 up8 vrefp vrefn vmc vdda 0 bp_switch wrefp=0.6u  wrefn=0.3u  wmc=2u
xbp_p7 bp7 up7 dn7 vrefp vrefn vmc vdda 0 bp_switch wrefp=0.3u  wrefn=0.15u wmc=1u
xbp_n7 bn7 dn7 up7 vrefp vrefn vmc vdda 0 bp_switch wrefp=0.3u  wrefn=0.15u wmc=1u
xbp_p6 bp6 up6 dn6 vrefp vrefn vmc vdda 0 bp_switch wrefp=0.15u wrefn=0.15u wmc=0.8u
xbp_n6 bn6 dn6 up6 vrefp vrefn vmc vdda 0 bp_switch wrefp=0.15u wrefn=0.15u wmc=0.8u
xbp_p5 bp5 up5 dn5 vrefp vrefn vmc vdda 0 bp_switch wrefp=0.15u wrefn=0.15u wmc=0.5u
xbp_n5 bn5 dn5 up5 vrefp vrefn vmc vdda 0 bp_switch wrefp=0.15u wrefn=0.15u wmc=0.5u
xbp_p4 bp4 up4 dn4 vrefp vrefn vmc vdda 0 bp_switch wrefp=0.15u wrefn=0.15u wmc=1.2u
xbp_n4 bn4 dn4 up4 vrefp vrefn vmc vdda 0 bp_switch wrefp=0.15u wrefn=0.15u wmc=1.2u
xbp_p3 bp3 up3 dn3 vrefp vrefn vmc vdda 0 bp_switch wrefp=0.15u wrefn=0.15u wmc=0.6u
xbp_n3 bn3 dn3 up3 vrefp vrefn vmc vdda 0 bp_switch wrefp=0.15u wrefn=0.15u wmc=0.6u
xbp_p2 bp2 up2 dn2 vrefp vrefn vmc vdda 0 bp_switch wrefp=0.15u wrefn=0.15u wmc=0.3u
xbp_n2 bn2 dn2 up2 vrefp vrefn vmc vdda 0 bp_switch wrefp=0.15u wrefn=0.15u wmc=0.3u
xbp_p1 bp1 up1 dn1 vrefp vrefn vmc vdda 0 bp_switch wrefp=0.15u wrefn=0.15u wmc=0.3u
xbp_n1 bn1 dn1 up1 vrefp vrefn vmc vdda 0 bp_switch wrefp=0.15u wrefn=0.15u wmc=0.3u
xdm_p bpd dmp vrefn vmc vdda 0 dummy_switch
xdm_n bnd dmn vrefn vmc vdda 0 dummy_switch

* ---- LSB-node resets and trim banks -------------------------------------------

xrst_p vlp sample pd vmcr vddr 0 lsb_reset
xrst_n vln sample pd vmcr vddr 0 lsb_reset
xtrim_p ctp3 ctp2 ctp1 ctp0 vlp tp3 tp2 tp1 tp0 vddtp 0 trim_switch
xtrim_n ctn3 ctn2 ctn1 ctn0 vln tn3 tn2 tn1 tn0 vddtn 0 trim_switch

* The comparator's SR latch has no reset: start it at OUTP low, as noise
* would put it in one state or the other.
.ic v(outp)=0 v(outn)={vdd}

* The held top plates have no DC path but leakage; 1 TOhm from every node to
* ground gives the operating point a solution.
.option method=gear reltol=1e-4 abstol=1e-13 chgtol=1e-16 rshunt=1e12
.save v(stop) v(sample) v(vddr_s) v(vmc) v(vlp) v(vln) v(ctn3) v(ctn2) v(ctn1) v(ctn0)
+ i(vddr) i(vmcr) i(vddtp) i(vddtn)
.tran 1n {tstop}

* End of the run, read back to detect a timestep stop
vstop stop 0 {tstop}
rstop stop 0 1meg

.control
set fallback_runs = 0
run

* A gear run that stops with "timestep too small" is run once more with the
* trapezoidal method; such stops come and go with any change of tolerance.
if time[length(time)-1] lt v(stop)[0]*0.999
  set fallback_runs = 1
  option method=trap
  run
end
let half = v(vddr_s)[0]/2

* ---- Power-down leakage from the operating point -----------------------------

meas tran reset_dd avg i(vddr) from=20n to=80n
meas tran reset_mc avg i(vmcr) from=20n to=80n
meas tran trim_p_dd avg i(vddtp) from=20n to=80n
meas tran trim_n_dd avg i(vddtn) from=20n to=80n
let reset_leak_na = (abs(reset_dd) + abs(reset_mc))/2*1e9
let trim_p_leak_na = abs(trim_p_dd)*1e9
let trim_n_leak_na = abs(trim_n_dd)*1e9

* ---- VL at the end of the two sampling phases -----------------------------

* Ca over the whole capacitance on TOP (15 Cu, Ca and about 20 fF of
* switch, comparator and wiring) refers VL to the top plate; one LSB is
* 2 V/1024 differential.
let to_top = 0.071
let lsb = 2/1024
let error_p = v(vlp) - v(vmc)
let error_n = v(vln) - v(vmc)
let error_diff = v(vlp) - v(vln)
let index = vector(length(time))
let worst_p = 0
let worst_n = 0
let worst_diff = 0
let step = 0
let tau = 0
let phase = 2
while phase < 4
  meas tran t_start when v(sample)=$&half rise=$&phase
  meas tran t_end when v(sample)=$&half fall=$&phase
  let t_read = t_end - 0.5n
  meas tran read_p find error_p at=$&t_read
  meas tran read_n find error_n at=$&t_read
  meas tran read_diff find error_diff at=$&t_read
  let worst_p = max(worst_p, abs(read_p))
  let worst_n = max(worst_n, abs(read_n))
  let worst_diff = max(worst_diff, abs(read_diff))

* VL step as the reset and the sampling switch open
  let t_open = t_end + 30n
  meas tran open_p find error_p at=$&t_open
  meas tran open_n find error_n at=$&t_open
  let step = max(step, max(abs(open_p - read_p), abs(open_n - read_n)))

* Tail time constant, from the last exits of |error| from four and from
* two times its final value (at least 0.1 mV)
  let inside = (time gt t_start) * (time lt t_read)
  let low_p = max(1e-4, 2*abs(read_p))
  let low_n = max(1e-4, 2*abs(read_n))
  let exit_high_p = vecmax(index*inside*(abs(error_p) gt 4*low_p))
  let exit_low_p = vecmax(index*inside*(abs(error_p) gt low_p))
  let exit_high_n = vecmax(index*inside*(abs(error_n) gt 4*low_n))
  let exit_low_n = vecmax(index*inside*(abs(error_n) gt low_n))
  let tau_p = (time[exit_low_p] - time[exit_high_p])/ln(4)
  let tau_n = (time[exit_low_n] - time[exit_high_n])/ln(4)
  let tau = max(tau, max(tau_p, tau_n))
  let phase = phase + 1
end
let vl_p_error_mv = worst_p*1e3
let vl_n_error_mv = worst_n*1e3
let vl_diff_error_mv = worst_diff*1e3
let vl_error_mv = max(vl_diff_error_mv, max(vl_p_error_mv, vl_n_error_mv))
let vl_error_lsb = vl_error_mv*1e-3*to_top/lsb
let vl_tau_ns = tau*1e9
let vl_open_step_mv = step*1e3

* ---- Open trim plates against VLN, and VLN's range ------------------------

* Each open plate is read at the end of every clock period, once the DAC has
* settled; the largest lag while VL moves is printed beside it.
meas tran t_first when v(sample)=$&half rise=1
meas tran t_second when v(sample)=$&half rise=2
let clock = (t_second - t_first)/12
let after = time gt t_first
let follow = 0
let k = 1
while k < 26
  let t_check = t_first + k*clock - 5n
  meas tran ct3 find v(ctn3) at=$&t_check
  meas tran ct2 find v(ctn2) at=$&t_check
  meas tran ct1 find v(ctn1) at=$&t_check
  meas tran ct0 find v(ctn0) at=$&t_check
  meas tran vl_check find v(vln) at=$&t_check
  let follow = max(follow, max(max(abs(ct3 - vl_check), abs(ct2 - vl_check)), max(abs(ct1 - vl_check), abs(ct0 - vl_check))))
  let k = k + 1
end
let ct_follow_mv = follow*1e3
let lag_3 = vecmax(abs(v(ctn3) - v(vln))*after)
let lag_2 = vecmax(abs(v(ctn2) - v(vln))*after)
let lag_1 = vecmax(abs(v(ctn1) - v(vln))*after)
let lag_0 = vecmax(abs(v(ctn0) - v(vln))*after)
let ct_lag_mv = max(max(lag_3, lag_2), max(lag_1, lag_0))*1e3
let vln_max_v = vecmax(v(vln)*after)
let vln_min_v = -vecmax(-v(vln)*after - 10*(1 - after))

echo "vl_error_mv = $&vl_error_mv"
echo "vl_error_lsb = $&vl_error_lsb"
echo "vl_p_error_mv = $&vl_p_error_mv"
echo "vl_n_error_mv = $&vl_n_error_mv"
echo "vl_diff_error_mv = $&vl_diff_error_mv"
echo "vl_tau_ns = $&vl_tau_ns"
echo "vl_open_step_mv = $&vl_open_step_mv"
echo "ct_follow_mv = $&ct_follow_mv"
echo "ct_lag_mv = $&ct_lag_mv"
echo "vln_min_v = $&vln_min_v"
echo "vln_max_v = $&vln_max_v"
echo "reset_leak_na = $&reset_leak_na"
echo "trim_p_leak_na = $&trim_p_leak_na"
echo "trim_n_leak_na = $&trim_n_leak_na"
echo "fallback_runs = $fallback_runs"
.endc
.end
