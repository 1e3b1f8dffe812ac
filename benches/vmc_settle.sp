bogbean-sar VMC-gate settling bench: residue after the bit-8 step, each VMC gate 4 sigma slow
* ----------------------------------------------------------------------------
* vmc_settle.sp
* VMC-gate residue with a floating top plate
* ----------------------------------------------------------------------------
*
* The P side of the DAC as in the converter: the array, its eight bit
* switches and its dummy switch, the sampling switch in hold, the comparator
* in reset and the LSB-node reset. The N side's bottom plates and VLN are
* held at VMC by the bench. The P side tracks VMC, the sampling switch and
* the LSB reset open, and one period later bit 8 steps from VMC to VREFP; a
* second conversion steps it to VREFN. The moving top plate kicks every other
* bottom plate through its capacitors, and each VMC gate must pull its plate
* back within the half period (design review, finding R19).
*
* The residue of a cell is its bottom plate's distance from the internal VMC
* node half a period after the bit-8 control edge, referred to the input:
* 32 LSB/V per MSB unit and 2 LSB/V per LSB-segment unit, one side. Bit 8 is
* read against the internal reference node that it steps to.
*
* The kit's MOS cells take no threshold shift, so a VMC gate is made 4 sigma
* slow by lowering its cell's VDDA by 4 sigma of the VMC NMOS threshold: the
* gate then rises that much less above VMC. A_VT is the kit's
* sg13g2_lv_nmos_delvto_mm (sg13g2_moslv_mismatch.lib), 3.9 mV um.

.param period={1/fclk}
.param tedge=1n
.param avt=3.9m
.param lmc=0.13

* Sequence: tracking from 100 ns, bit-8 edges one period after each end of
* sampling, as the logic switches bit 8 after the first comparison
.param s1={100n+2*period}
.param e1={s1+period}
.param r1={e1+period}
.param s2={r1+2*period}
.param e2={s2+period}
.param tstop={e2+period}

* Slow cell of the run: 0 none, 1 to 8 that bit, 9 the dummy
.param slow=0

* VMC gate widths of the P side, the top level's
.param wmc_8=2u
.param wmc_7=1u
.param wmc_6=0.8u
.param wmc_5=0.5u
.param wmc_4=1.2u
.param wmc_3=0.6u
.param wmc_2=0.3u
.param wmc_1=0.3u
.param wmc_d=0.3u

* End of the run, read back to detect a timestep stop, and the clock
* period, read back for the measures
vstop stop 0 {tstop}
rstop stop 0 1meg
vperiod clock_period 0 {period}
rperiod clock_period 0 1meg

* ---- Supplies and references, 50 Ohm ---------------------------------------

vdda  vdda_s  0 {vdd}
rdda  vdda_s  vdda  50
vddd  vddd_s  0 {vddd}
rddd  vddd_s  vddd  50
vrp   vrefp_s 0 {vrefp}
rrp   vrefp_s vrefp 50
vrn   vrefn_s 0 {vrefn}
rrn   vrefn_s vrefn 50
vmcs  vmc_s   0 {vmc}
rmc   vmc_s   vmc   50

* Each switch cell's own VDDA, 4 sigma low in its slow run
vdd_8 dd_8_s 0 {vdd - (slow == 8 ? 4*avt/sqrt(wmc_8*1e6*lmc) : 0)}
vdd_7 dd_7_s 0 {vdd - (slow == 7 ? 4*avt/sqrt(wmc_7*1e6*lmc) : 0)}
vdd_6 dd_6_s 0 {vdd - (slow == 6 ? 4*avt/sqrt(wmc_6*1e6*lmc) : 0)}
vdd_5 dd_5_s 0 {vdd - (slow == 5 ? 4*avt/sqrt(wmc_5*1e6*lmc) : 0)}
vdd_4 dd_4_s 0 {vdd - (slow == 4 ? 4*avt/sqrt(wmc_4*1e6*lmc) : 0)}
vdd_3 dd_3_s 0 {vdd - (slow == 3 ? 4*avt/sqrt(wmc_3*1e6*lmc) : 0)}
vdd_2 dd_2_s 0 {vdd - (slow == 2 ? 4*avt/sqrt(wmc_2*1e6*lmc) : 0)}
vdd_1 dd_1_s 0 {vdd - (slow == 1 ? 4*avt/sqrt(wmc_1*1e6*lmc) : 0)}
vdd_d dd_d_s 0 {vdd - (slow == 9 ? 4*avt/sqrt(wmc_d*1e6*lmc) : 0)}
rdd_8 dd_8_s dd_8 50
rdd_7 dd_7_s dd_7 50
rdd_6 dd_6_s dd_6 50
rdd_5 dd_5_s dd_5 50
rdd_4 dd_4_s dd_4 50
rdd_3 dd_3_s dd_3 50
rdd_2 dd_2_s dd_2 50
rdd_1 dd_1_s dd_1 50
rdd_d dd_d_s dd_d 50

* ---- Controls, 50 Ohm and 1 ns edges ----------------------------------------

* PD holds VL at VMC until SAMPLE takes over; the boost capacitors charge
* in hold before the first tracking phase.
vpd   pd_s 0 pwl(0 {vdd} 100n {vdd} {100n+tedge} 0)
rpd   pd_s pd 50
vsamp samp_s 0 pwl(0 0 100n 0 {100n+tedge} {vdd} {s1} {vdd} {s1+tedge} 0
+ {r1} 0 {r1+tedge} {vdd} {s2} {vdd} {s2+tedge} 0)
rsamp samp_s sample 50
vup   up_s 0 pwl(0 0 {e1} 0 {e1+tedge} {vdd} {r1} {vdd} {r1+tedge} 0)
rup   up_s up8 50
vdn   dn_s 0 pwl(0 0 {e2} 0 {e2+tedge} {vdd})
rdn   dn_s dn8 50
vlow  low_s 0 0
rlow  low_s low 50
vcmp  cmpclk_s 0 0
rcmp  cmpclk_s cmpclk 50
xpar_sample sample 0 cparasitic c=10f

* Trim word 8, the typical balance
vt3 t3_s 0 {vdd}
rt3 t3_s trim3 50
vt0 t0_s 0 0
rt2 t0_s trim2 50
rt1 t0_s trim1 50
rt0 t0_s trim0 50

* ---- Sampling switches and comparator ---------------------------------------

* Both inputs at VMC through 1 kOhm
rinp vmc_s vinp 1k
rinn vmc_s vinn 1k
xsw_p vinp topp sample pd vmc vdda 0 bootstrap_switch
xsw_n vinn topn sample pd vmc vdda 0 bootstrap_switch

* In reset, loaded as the logic loads it
xcmp topp topn cmpclk outp outn vdda 0 comparator
xbuf_comp comp outp vddd 0 sg13g2_buf_1
xbuf_dump comp_unused outn vddd 0 sg13g2_buf_1

* ---- Array ------------------------------------------------------------------

xdac topp topn vlp vln
+ bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bpd
+ bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bnd
+ ctp3 ctp2 ctp1 ctp0 ctn3 ctn2 ctn1 ctn0 0 cdac_array

* ---- P side switches, the top level's widths --------------------------------

xbp_p8 bp8 up8 dn8 vrefp vrefn vmc dd_8 0 bp_switch wrefp=0.6u  wrefn=0.3u  wmc={wmc_8}
xbp_p7 bp7 low low vrefp vrefn vmc dd_7 0 bp_switch wrefp=0.3u  wrefn=0.15u wmc={wmc_7}
xbp_p6 bp6 low low vrefp vrefn vmc dd_6 0 bp_switch wrefp=0.15u wrefn=0.15u wmc={wmc_6}
xbp_p5 bp5 low low vrefp vrefn vmc dd_5 0 bp_switch wrefp=0.15u wrefn=0.15u wmc={wmc_5}
xbp_p4 bp4 low low vrefp vrefn vmc dd_4 0 bp_switch wrefp=0.15u wrefn=0.15u wmc={wmc_4}
xbp_p3 bp3 low low vrefp vrefn vmc dd_3 0 bp_switch wrefp=0.15u wrefn=0.15u wmc={wmc_3}
xbp_p2 bp2 low low vrefp vrefn vmc dd_2 0 bp_switch wrefp=0.15u wrefn=0.15u wmc={wmc_2}
xbp_p1 bp1 low low vrefp vrefn vmc dd_1 0 bp_switch wrefp=0.15u wrefn=0.15u wmc={wmc_1}
xdm_p  bpd low vrefn vmc dd_d 0 dummy_switch wmc={wmc_d}

* ---- LSB-node reset and trim of the P side ---------------------------------

xrst_p vlp sample pd vmc vdda 0 lsb_reset
xtrim_p ctp3 ctp2 ctp1 ctp0 vlp trim3 trim2 trim1 trim0 vdda 0 trim_switch

* ---- N side held by the bench ----------------------------------------------

* Bottom plates and VLN at VMC through 50 Ohm each; trim plates as at code
* 8, the closed Ct on VSSA and the open ones on VL.
vmcn vmcn_s 0 {vmc}
rbn8 vmcn_s bn8 50
rbn7 vmcn_s bn7 50
rbn6 vmcn_s bn6 50
rbn5 vmcn_s bn5 50
rbn4 vmcn_s bn4 50
rbn3 vmcn_s bn3 50
rbn2 vmcn_s bn2 50
rbn1 vmcn_s bn1 50
rbnd vmcn_s bnd 50
rvln vmcn_s vln 50
rctn3 ctn3 0 50
rctn2 ctn2 vln 50
rctn1 ctn1 vln 50
rctn0 ctn0 vln 50

* The comparator's SR latch has no reset: start it at OUTP low.
.ic v(outp)=0 v(outn)={vdd}

* The held top plates have no DC path but leakage; 1 TOhm from every node to
* ground gives the operating point a solution.
.option method=gear reltol=1e-4 rshunt=1e12
.save v(stop) v(clock_period) v(up8) v(dn8) v(vdda_s) v(vmc) v(vrefp) v(vrefn) v(topp) v(vlp)
+ v(bp8) v(bp7) v(bp6) v(bp5) v(bp4) v(bp3) v(bp2) v(bp1) v(bpd)
+ i(vdda) i(vrp) i(vrn) i(vmcs) i(vdd_8) i(vdd_7) i(vdd_6) i(vdd_5) i(vdd_4)
+ i(vdd_3) i(vdd_2) i(vdd_1) i(vdd_d)
.tran 2n {tstop}

.control
set fallback_runs = 0
set worst_lsb = 0
set worst_case = none
set check_cells = 0
set check_top = 0

* Run 0 is nominal; run k makes the VMC gate of bit k slow, run 9 the dummy's.
* The worst case line names the cell as 0 for bit 8 to 7 for bit 1 and 8
* for the dummy, and the direction as 0 for the step to VREFP and 1 for the
* step to VREFN.
let run_index = 0
foreach case nominal_lsb slow_bit1_lsb slow_bit2_lsb slow_bit3_lsb slow_bit4_lsb slow_bit5_lsb slow_bit6_lsb slow_bit7_lsb slow_bit8_lsb slow_dummy_lsb
  alterparam slow=$&run_index
  reset
  option method=gear
  run

* A gear run that stops with "timestep too small" is run once more with the
* trapezoidal method; such stops come and go with any change of tolerance.
  if time[length(time)-1] lt v(stop)[0]*0.999
    let fallback_count = $fallback_runs + 1
    set fallback_runs = "$&fallback_count"
    option method=trap
    run
  end
  let half = v(vdda_s)[0]/2
  let period = v(clock_period)[0]

* ---- Power-down state leakage, nominal run ---------------------------------

* Every bit at VMC, the reference gates open and PD high, from the
* operating point: the sum of the bench's supplies and references.
  if run_index eq 0
    meas tran leak_dda avg i(vdda) from=20n to=90n
    meas tran leak_rp avg i(vrp) from=20n to=90n
    meas tran leak_rn avg i(vrn) from=20n to=90n
    meas tran leak_mc avg i(vmcs) from=20n to=90n
    let cells = i(vdd_8) + i(vdd_7) + i(vdd_6) + i(vdd_5) + i(vdd_4) + i(vdd_3) + i(vdd_2) + i(vdd_1) + i(vdd_d)
    meas tran leak_cells avg cells from=20n to=90n
    let pd_leak_na = (abs(leak_dda) + abs(leak_rp) + abs(leak_rn) + abs(leak_mc) + abs(leak_cells))*1e9
    let cells_leak_na = abs(leak_cells)*1e9
    echo "pd_leak_na = $&pd_leak_na"
    echo "cells_leak_na = $&cells_leak_na"
  end

* ---- Residue half a period after each bit-8 edge --------------------------

  let weights = vector(9)
  let weights[0] = 256
  let weights[1] = 128
  let weights[2] = 64
  let weights[3] = 32
  let weights[4] = 16
  let weights[5] = 8
  let weights[6] = 4
  let weights[7] = 2
  let weights[8] = 2
  let case_worst = 0
  let direction = 0
  while direction < 2
    if direction eq 0
      meas tran t_edge when v(up8)=$&half rise=1
      let target = v(vrefp)
    else
      meas tran t_edge when v(dn8)=$&half rise=1
      let target = v(vrefn)
    end
    let t_read = t_edge + 0.5*period
    let t_late = t_edge + period - 10n
    let t_before = t_edge - 5n
    let error = vector(9)
    let drift = vector(9)
    let k = 0
    foreach node bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bpd
      if k eq 0
        let offset = v($node) - target
      else
        let offset = v($node) - v(vmc)
      end
      meas tran read find offset at=$&t_read
      meas tran late find offset at=$&t_late
      let error[k] = abs(read)*weights[k]
      let drift[k] = (read - late)*weights[k]
      let k = k + 1
    end
    let this_worst = vecmax(error)
    let case_worst = max(case_worst, this_worst)

* Check of the weights: the top plate's own move from the read to the late
* time against the sum of the cells' weighted moves, both in LSB. The top
* plate's scale is bit 8's step of 256 LSB/V over the top plate's step.
    meas tran top_before find v(topp) at=$&t_before
    meas tran top_read find v(topp) at=$&t_read
    meas tran top_late find v(topp) at=$&t_late
    meas tran bit_before find v(bp8) at=$&t_before
    meas tran bit_late find v(bp8) at=$&t_late
    let scale = 256*(bit_late - bit_before)/(top_late - top_before)
    let top_move = (top_read - top_late)*scale
    let cells_move = mean(drift)*length(drift)

    let prior = $worst_lsb
    if this_worst gt prior
      set worst_lsb = "$&this_worst"
      let worst_cell = vecmax((error eq this_worst)*vector(9))
      set worst_case = "residue_$case, cell $&worst_cell, direction $&direction"
      set check_cells = "$&cells_move"
      set check_top = "$&top_move"
    end
    let direction = direction + 1
  end
  echo "residue_$case = $&case_worst"
  wrdata vmc_settle_$case v(topp) v(vlp) v(vmc) v(bp8) v(bp7) v(bp6) v(bp5) v(bp4) v(bp3) v(bp2) v(bp1) v(bpd)
  let run_index = run_index + 1
end

let residue_lsb = $worst_lsb
let check_cells_lsb = $check_cells
let check_top_lsb = $check_top
echo "residue_lsb = $&residue_lsb"
echo "worst case: $worst_case"
echo "check_cells_lsb = $&check_cells_lsb"
echo "check_top_lsb = $&check_top_lsb"
echo "fallback_runs = $fallback_runs"
.endc
.end
