bogbean-sar trim bench: bridge steps across the MSB-unit boundary at one Cc code
* ----------------------------------------------------------------------------
* trim.sp
* Bridge steps at one trim code, one mismatch sample
* ----------------------------------------------------------------------------
*
* benches/trim_run.py runs this deck once for each trim code, each run its
* own ngspice process with the sample's seed, so that a timestep stop at one
* code reruns that code alone. Each run follows the same sequence: the sampling switches track VMC for
* 500 ns and open, the 1 Cu bit steps up on both sides, then the whole LSB
* segment and the P dummy step down. The runner turns the two steps into
* DNL_b and keeps the code with the least |DNL_b|. The top plates carry
* the sampling switches and the comparator, held in reset, as in the
* converter.

.param tedge=1n

* Supplies and references through 50 Ohm
vdda  vdda_s  0 {vdd}
rdda  vdda_s  vdda  50
vrp   vrefp_s 0 {vrefp}
rrp   vrefp_s vrefp 50
vrn   vrefn_s 0 {vrefn}
rrn   vrefn_s vrefn 50
vmcs  vmc_s   0 {vmc}
rmc   vmc_s   vmc   50

* Controls in place of the logic
* SAMPLE starts low so that the boost capacitors charge before tracking,
* and PD holds VL at VMC until SAMPLE takes over.
vsamp samp_s 0 pwl(0 0 100n 0 {100n+tedge} {vdd} 600n {vdd} {600n+tedge} 0)
rsamp samp_s sample 50
vup   up_s   0 pwl(0 0 650n 0 {650n+tedge} {vdd})
rup   up_s   up5 50
vdn   dn_s   0 pwl(0 0 800n 0 {800n+tedge} {vdd})
rdn   dn_s   dnl 50
vpd   pd_s 0 pwl(0 {vdd} 100n {vdd} {100n+tedge} 0)
rpd   pd_s pd 50
vzero zero 0 0
vcmp  cmpclk_s 0 0
rcmp  cmpclk_s cmpclk 50

* Trim word, set by the runner for each run
.param trimcode=8
vt3 t3_s 0 {vdd*floor(trimcode/8)}
rt3 t3_s trim3 50
vt2 t2_s 0 {vdd*(floor(trimcode/4)-2*floor(trimcode/8))}
rt2 t2_s trim2 50
vt1 t1_s 0 {vdd*(floor(trimcode/2)-2*floor(trimcode/4))}
rt1 t1_s trim1 50
vt0 t0_s 0 {vdd*(trimcode-2*floor(trimcode/2))}
rt0 t0_s trim0 50

* Sampling switches, both inputs at VMC through 1 kOhm
rinp vmc_s vinp 1k
rinn vmc_s vinn 1k
xswp vinp topp sample 0 vmc vdda 0 bootstrap_switch
xswn vinn topn sample 0 vmc vdda 0 bootstrap_switch

* Comparator in reset, loaded as the logic loads it
vddd  vddd_s 0 {vddd}
rddd  vddd_s vddd 50
xcmp topp topn cmpclk outp outn vdda 0 comparator
xbuf_comp comp outp vddd 0 sg13g2_buf_1
xbuf_dump comp_unused outn vddd 0 sg13g2_buf_1

* Route loads, the top level's estimates (design review, finding R21)
xroute_topp topp 0 cparasitic c=4f
xroute_topn topn 0 cparasitic c=4f
xroute_vlp  vlp  0 cparasitic c=2f
xroute_vln  vln  0 cparasitic c=2f
xroute_bp8  bp8  0 cparasitic c=3f
xroute_bp7  bp7  0 cparasitic c=3f
xroute_bp6  bp6  0 cparasitic c=3f
xroute_bp5  bp5  0 cparasitic c=3f
xroute_bp4  bp4  0 cparasitic c=3f
xroute_bp3  bp3  0 cparasitic c=3f
xroute_bp2  bp2  0 cparasitic c=3f
xroute_bp1  bp1  0 cparasitic c=3f
xroute_bpd  bpd  0 cparasitic c=3f
xroute_bn8  bn8  0 cparasitic c=3f
xroute_bn7  bn7  0 cparasitic c=3f
xroute_bn6  bn6  0 cparasitic c=3f
xroute_bn5  bn5  0 cparasitic c=3f
xroute_bn4  bn4  0 cparasitic c=3f
xroute_bn3  bn3  0 cparasitic c=3f
xroute_bn2  bn2  0 cparasitic c=3f
xroute_bn1  bn1  0 cparasitic c=3f
xroute_bnd  bnd  0 cparasitic c=3f

* Array and its switches
xdac topp topn vlp vln
+ bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bpd
+ bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bnd
+ ctp3 ctp2 ctp1 ctp0 ctn3 ctn2 ctn1 ctn0 0 cdac_array

* MSB bits idle at VMC; bit 5 (1 Cu) steps up
xbpp8 bp8 zero zero vrefp vrefn vmc vdda 0 bp_switch wrefp=0.6u  wrefn=0.3u  wmc=2u
xbpn8 bn8 zero zero vrefp vrefn vmc vdda 0 bp_switch wrefp=0.6u  wrefn=0.3u  wmc=2u
xbpp7 bp7 zero zero vrefp vrefn vmc vdda 0 bp_switch wrefp=0.3u  wrefn=0.15u wmc=1u
xbpn7 bn7 zero zero vrefp vrefn vmc vdda 0 bp_switch wrefp=0.3u  wrefn=0.15u wmc=1u
xbpp6 bp6 zero zero vrefp vrefn vmc vdda 0 bp_switch wrefp=0.15u wrefn=0.15u wmc=0.8u
xbpn6 bn6 zero zero vrefp vrefn vmc vdda 0 bp_switch wrefp=0.15u wrefn=0.15u wmc=0.8u
xbpp5 bp5 up5  zero vrefp vrefn vmc vdda 0 bp_switch wrefp=0.15u wrefn=0.15u wmc=0.5u
xbpn5 bn5 zero up5  vrefp vrefn vmc vdda 0 bp_switch wrefp=0.15u wrefn=0.15u wmc=0.5u

* LSB segment steps down
xbpp4 bp4 zero dnl  vrefp vrefn vmc vdda 0 bp_switch wrefp=0.15u wrefn=0.15u wmc=1.2u
xbpn4 bn4 dnl  zero vrefp vrefn vmc vdda 0 bp_switch wrefp=0.15u wrefn=0.15u wmc=1.2u
xbpp3 bp3 zero dnl  vrefp vrefn vmc vdda 0 bp_switch wrefp=0.15u wrefn=0.15u wmc=0.6u
xbpn3 bn3 dnl  zero vrefp vrefn vmc vdda 0 bp_switch wrefp=0.15u wrefn=0.15u wmc=0.6u
xbpp2 bp2 zero dnl  vrefp vrefn vmc vdda 0 bp_switch wrefp=0.15u wrefn=0.15u wmc=0.3u
xbpn2 bn2 dnl  zero vrefp vrefn vmc vdda 0 bp_switch wrefp=0.15u wrefn=0.15u wmc=0.3u
xbpp1 bp1 zero dnl  vrefp vrefn vmc vdda 0 bp_switch wrefp=0.15u wrefn=0.15u wmc=0.3u
xbpn1 bn1 dnl  zero vrefp vrefn vmc vdda 0 bp_switch wrefp=0.15u wrefn=0.15u wmc=0.3u
xdmp  bpd dnl  vrefn vmc vdda 0 dummy_switch
xdmn  bnd zero vrefn vmc vdda 0 dummy_switch

* LSB-node resets and trim
xrstp vlp sample pd vmc vdda 0 lsb_reset
xrstn vln sample pd vmc vdda 0 lsb_reset
xtrp ctp3 ctp2 ctp1 ctp0 vlp trim3 trim2 trim1 trim0 vdda 0 trim_switch
xtrn ctn3 ctn2 ctn1 ctn0 vln trim3 trim2 trim1 trim0 vdda 0 trim_switch

* The operating point failed at some trim codes even with 1 TOhm from every
* node to ground, so the run starts from the initial conditions instead:
* the floating nodes at VMC, the SR latch in one state, everything else at
* ground, and 600 ns of PD and sampling bring every node to its start.
.ic v(outp)=0 v(outn)={vdd} v(topp)={vmc} v(topn)={vmc} v(vlp)={vmc} v(vln)={vmc}
.option method=gear reltol=1e-4 rshunt=1e12
.save v(topp) v(topn)
* The step is capped at 20 ns, not at the 1 ns print step: between edges the
* plates stand still, and the cap alone set two thirds of the time points.
* The steps moved by under 0.5 uV of 60 mV with it (ss_cold, trim code 10).
.tran 1n 950n 0 20n uic

.control
run
let vdiff = v(topp) - v(topn)
meas tran vd0 find vdiff at=645n
meas tran vd1 find vdiff at=795n
meas tran vd2 find vdiff at=945n
let step_msb = vd1 - vd0
let step_lsb = vd1 - vd2
echo "bridge_steps $&step_msb $&step_lsb"
.endc
.end
