bogbean-sar bottom-plate switch bench: return charge, settling and leakage
* ----------------------------------------------------------------------------
* bp_switch.sp
* Bit-8 and dummy switches: shoot-through, settling, leakage
* ----------------------------------------------------------------------------
*
* Each switch has its own supply and references, so that every charge and
* leakage current below belongs to one cell. The dummy's 1 Cu shares the top
* plate of bit 8 here, where in the array it sits on VL.

.param period={1/fclk}
.param tedge=1n
.param tstart=150n

* Controls change at tstart + k periods
.param t1={tstart+period}
.param t2={tstart+2*period}
.param t3={tstart+3*period}
.param t4={tstart+4*period}
.param t5={tstart+5*period}
.param t6={tstart+6*period}
.param tstop={tstart+8*period}

* End of the run, read back to detect a timestep stop
vstop stop 0 {tstop}
rstop stop 0 1meg

* ---- Supplies and references, 50 Ohm ---------------------------------------

vbit_dd   bit_dd_s   0 {vdd}
rbit_dd   bit_dd_s   bit_dd   50
vbit_rp   bit_rp_s   0 {vrefp}
rbit_rp   bit_rp_s   bit_rp   50
vbit_rn   bit_rn_s   0 {vrefn}
rbit_rn   bit_rn_s   bit_rn   50
vbit_mc   bit_mc_s   0 {vmc}
rbit_mc   bit_mc_s   bit_mc   50

vdum_dd   dum_dd_s   0 {vdd}
rdum_dd   dum_dd_s   dum_dd   50
vdum_rn   dum_rn_s   0 {vrefn}
rdum_rn   dum_rn_s   dum_rn   50
vdum_mc   dum_mc_s   0 {vmc}
rdum_mc   dum_mc_s   dum_mc   50

vtop_dd   top_dd_s   0 {vdd}
rtop_dd   top_dd_s   top_dd   50

* ---- Controls, 50 Ohm and 1 ns edges ----------------------------------------

* Bit 8 to VREFP, back to VMC, to VREFN, back to VMC; then the dummy to VREFN
* and back.
vup   up_s   0 pwl(0 0 {t1} 0 {t1+tedge} {vdd} {t2} {vdd} {t2+tedge} 0)
rup   up_s   up   50
vdown down_s 0 pwl(0 0 {t3} 0 {t3+tedge} {vdd} {t4} {vdd} {t4+tedge} 0)
rdown down_s down 50
vdum  dum_s  0 pwl(0 0 {t5} 0 {t5+tedge} {vdd} {t6} {vdd} {t6+tedge} 0)
rdum  dum_s  dum  50

* Sampling switch tracks from 100 ns, after its boost capacitor has charged
vsample sample_s 0 pwl(0 0 100n 0 {100n+tedge} {vdd})
rsample sample_s sample 50

* ---- Top plate held at VMC by the sampling switch ---------------------------

vin  in_s 0 {vmc}
rin  in_s in  1k
vtop_mc top_mc_s 0 {vmc}
rtop_mc top_mc_s top_mc 50
xsample in top sample 0 top_mc top_dd 0 bootstrap_switch
xpar_top top 0 cparasitic c=10f

* ---- Bit 8 with its 8 Cu ----------------------------------------------------

xbit bot up down bit_rp bit_rn bit_mc bit_dd 0 bp_switch wrefp=0.6u wrefn=0.3u wmc=2u
xc8_0 top bot cap_cmim w=6.7u l=6.7u
xc8_1 top bot cap_cmim w=6.7u l=6.7u
xc8_2 top bot cap_cmim w=6.7u l=6.7u
xc8_3 top bot cap_cmim w=6.7u l=6.7u
xc8_4 top bot cap_cmim w=6.7u l=6.7u
xc8_5 top bot cap_cmim w=6.7u l=6.7u
xc8_6 top bot cap_cmim w=6.7u l=6.7u
xc8_7 top bot cap_cmim w=6.7u l=6.7u
xpar_bot bot 0 cparasitic c=10f

* ---- Dummy with its 1 Cu ----------------------------------------------------

xdummy dbot dum dum_rn dum_mc dum_dd 0 dummy_switch
xcd top dbot cap_cmim w=6.7u l=6.7u
xpar_dbot dbot 0 cparasitic c=3f

* The held top plate has no DC path but leakage; 1 TOhm from every node to
* ground gives the operating point a solution.
.option method=gear reltol=1e-4 rshunt=1e12
.save v(stop) v(up) v(down) v(dum) v(bit_dd_s) v(bot)
+ i(vbit_dd) i(vbit_rp) i(vbit_rn) i(vbit_mc) i(vdum_dd) i(vdum_rn) i(vdum_mc)
.tran 0.2n {tstop}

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
let half = v(bit_dd_s)[0]/2

* ---- Leakage with every control low, from the operating point ------------

meas tran bit_dd_a avg i(vbit_dd) from=20n to=90n
meas tran bit_rp_a avg i(vbit_rp) from=20n to=90n
meas tran bit_rn_a avg i(vbit_rn) from=20n to=90n
meas tran bit_mc_a avg i(vbit_mc) from=20n to=90n
meas tran dum_dd_a avg i(vdum_dd) from=20n to=90n
meas tran dum_rn_a avg i(vdum_rn) from=20n to=90n
meas tran dum_mc_a avg i(vdum_mc) from=20n to=90n
let bit_leak_na = (abs(bit_dd_a) + abs(bit_rp_a) + abs(bit_rn_a) + abs(bit_mc_a))*1e9
let dummy_leak_na = (abs(dum_dd_a) + abs(dum_rn_a) + abs(dum_mc_a))*1e9

* ---- Control edges at half supply -----------------------------------------

meas tran t_up_rise when v(up)=$&half rise=1
meas tran t_up_fall when v(up)=$&half fall=1
meas tran t_down_rise when v(down)=$&half rise=1
meas tran t_down_fall when v(down)=$&half fall=1
meas tran t_dum_rise when v(dum)=$&half rise=1
meas tran t_dum_fall when v(dum)=$&half fall=1

* ---- Driver energy from VDDA, one round trip away from VMC and back -------

let from = t_up_rise - 5n
let to = t_down_rise - 5n
meas tran q_bit_up integ i(vbit_dd) from=$&from to=$&to
let from = t_down_rise - 5n
let to = t_down_fall + (t_down_fall - t_down_rise) - 5n
meas tran q_bit_down integ i(vbit_dd) from=$&from to=$&to
let from = t_dum_rise - 5n
let to = t_dum_fall + (t_dum_fall - t_dum_rise) - 5n
meas tran q_dum integ i(vdum_dd) from=$&from to=$&to
let supply = 2*half
let bit_drive_fj = -(q_bit_up + q_bit_down)/2*supply*1e15
let dummy_drive_fj = -q_dum*supply*1e15

* ---- Shoot-through charge on each return to VMC ---------------------------

* Shoot-through is the current that VMC delivers while the reference
* absorbs it (VREFN), or that the reference delivers while VMC absorbs it
* (VREFP), so the smaller of the two is integrated. The capacitor's own charge
* and the gate coupling of the opening reference switch flow through one
* source only and drop out. The off-state leakage after the return is taken
* off.
let from_bit_mc = -i(vbit_mc)*(i(vbit_mc) lt 0)
let into_bit_mc = i(vbit_mc)*(i(vbit_mc) gt 0)
let into_bit_rn = i(vbit_rn)*(i(vbit_rn) gt 0)
let from_bit_rp = -i(vbit_rp)*(i(vbit_rp) lt 0)
let from_dum_mc = -i(vdum_mc)*(i(vdum_mc) lt 0)
let into_dum_rn = i(vdum_rn)*(i(vdum_rn) gt 0)
let short_refp = from_bit_rp*(from_bit_rp le into_bit_mc) + into_bit_mc*(into_bit_mc lt from_bit_rp)
let short_refn = into_bit_rn*(into_bit_rn le from_bit_mc) + from_bit_mc*(from_bit_mc lt into_bit_rn)
let short_dummy = into_dum_rn*(into_dum_rn le from_dum_mc) + from_dum_mc*(from_dum_mc lt into_dum_rn)
let window = 63n
let from = t_up_fall - 3n
let to = from + window
let rest_from = t_up_fall + 100n
let rest_to = t_up_fall + 300n
meas tran q_refp integ short_refp from=$&from to=$&to
meas tran i_refp avg short_refp from=$&rest_from to=$&rest_to
let from = t_down_fall - 3n
let to = from + window
let rest_from = t_down_fall + 100n
let rest_to = t_down_fall + 300n
meas tran q_refn integ short_refn from=$&from to=$&to
meas tran i_refn avg short_refn from=$&rest_from to=$&rest_to
let from = t_dum_fall - 3n
let to = from + window
let rest_from = t_dum_fall + 100n
let rest_to = t_dum_fall + 300n
meas tran q_dummy integ short_dummy from=$&from to=$&to
meas tran i_dummy avg short_dummy from=$&rest_from to=$&rest_to
let refp_return_fc = (q_refp - i_refp*window)*1e15
let bit_refn_return_fc = (q_refn - i_refn*window)*1e15
let dummy_return_fc = (q_dummy - i_dummy*window)*1e15
let refn_return_fc = max(bit_refn_return_fc, dummy_return_fc)

* ---- Settling of the 8 Cu bottom plate to 0.1/256 of each step ----------

let edges = vector(5)
let edges[0] = t_up_rise
let edges[1] = t_up_fall
let edges[2] = t_down_rise
let edges[3] = t_down_fall
let edges[4] = t_down_fall + (t_down_fall - t_down_rise)
let settle = vector(4)
let index = vector(length(time))
let k = 0
while k < 4
  let start = edges[k]
  let finish = edges[k+1] - 2n
  meas tran before find v(bot) at=$&start
  meas tran final find v(bot) at=$&finish
  let band = abs(final - before)/2560
  let error = abs(v(bot) - final)
  let outside = (error gt band) * (time gt start) * (time lt finish)
  let last = vecmax(index*outside)
  let error_last = error[last]
  let error_next = error[last+1]
  let time_last = time[last]
  let time_next = time[last+1]
  let crossing = time_last + (time_next - time_last)*(error_last - band)/(error_last - error_next)
  let settle[k] = (crossing - start)*1e9
  let k = k + 1
end
let settle_up_ns = settle[0]
let settle_refp_return_ns = settle[1]
let settle_down_ns = settle[2]
let settle_refn_return_ns = settle[3]
let settle_ns = vecmax(settle)

echo "refn_return_fc = $&refn_return_fc"
echo "refp_return_fc = $&refp_return_fc"
echo "bit_refn_return_fc = $&bit_refn_return_fc"
echo "dummy_return_fc = $&dummy_return_fc"
echo "settle_ns = $&settle_ns"
echo "settle_up_ns = $&settle_up_ns"
echo "settle_refp_return_ns = $&settle_refp_return_ns"
echo "settle_down_ns = $&settle_down_ns"
echo "settle_refn_return_ns = $&settle_refn_return_ns"
echo "bit_leak_na = $&bit_leak_na"
echo "dummy_leak_na = $&dummy_leak_na"
echo "bit_drive_fj = $&bit_drive_fj"
echo "dummy_drive_fj = $&dummy_drive_fj"
echo "fallback_runs = $fallback_runs"
.endc
.end
