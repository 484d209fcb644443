* Integrator pole error with and without CLS

* Set the timeline in whole cycles
.param period=390.625n warm=16 hold=102
.param set_a={warm} hold_a={set_a+1}
.param set_b={hold_a+hold} hold_b={set_b+1}
.param set_c={hold_b+hold} hold_c={set_c+2}
.param set_d={hold_c+hold} hold_d={set_d+4}
.param cycles={hold_d+hold}
.param x_at=100n q_at={period/2+20n}

* Tighten the solver, because at the default tolerance the held states wander by tens
* of uV a cycle, as much as the decay that is measured.
.option reltol=3e-4

* Supplies, references and bias currents
vsupply vdd 0 {vdd}
vcommon common 0 {vdd/2}
vreferencep referencep 0 {vdd/2+0.4}
vreferencen referencen 0 {vdd/2-0.4}
ibias_on vdd ibias_on 10u
ibias_off vdd ibias_off 10u
ibias_next_on vdd ibias_next_on 6u
ibias_next_off vdd ibias_next_off 6u
ibias_clock_on vdd ibias_clock_on 5u
ibias_clock_off vdd ibias_clock_off 5u

* Clock, high in phase 1 from half a period on
vclock clock 0 pulse(0 {vdd} {period/2} 1n 1n {period/2-1n} {period})

* Decision, changed early in phase 1 and held through phase 2
vdecision decision 0 pwl(0 {vdd}
+ {set_a*period+q_at} {vdd} {set_a*period+q_at+1n} 0
+ {hold_a*period+q_at} 0 {hold_a*period+q_at+1n} {vdd}
+ {set_c*period+q_at} {vdd} {set_c*period+q_at+1n} 0
+ {hold_c*period+q_at} 0 {hold_c*period+q_at+1n} {vdd})

* Differential input, changed in phase 2 before the cycle that samples it
* Every hold sees x = +FS with dp, which moves no net charge, so both signs of a state
* see the same switch pattern and share its drift.
vinputp inputp 0 pwl(0 {vdd/2+0.4}
+ {set_a*period+x_at} {vdd/2+0.4} {set_a*period+x_at+1n} {vdd/2-0.2}
+ {hold_a*period+x_at} {vdd/2-0.2} {hold_a*period+x_at+1n} {vdd/2+0.4}
+ {set_b*period+x_at} {vdd/2+0.4} {set_b*period+x_at+1n} {vdd/2}
+ {hold_b*period+x_at} {vdd/2} {hold_b*period+x_at+1n} {vdd/2+0.4}
+ {set_c*period+x_at} {vdd/2+0.4} {set_c*period+x_at+1n} {vdd/2+0.22}
+ {(set_c+1)*period+x_at} {vdd/2+0.22} {(set_c+1)*period+x_at+1n} {vdd/2+0.28}
+ {hold_c*period+x_at} {vdd/2+0.28} {hold_c*period+x_at+1n} {vdd/2+0.4}
+ {set_d*period+x_at} {vdd/2+0.4} {set_d*period+x_at+1n} {vdd/2-0.15}
+ {hold_d*period+x_at} {vdd/2-0.15} {hold_d*period+x_at+1n} {vdd/2+0.4})
vinputn inputn 0 pwl(0 {vdd/2-0.4}
+ {set_a*period+x_at} {vdd/2-0.4} {set_a*period+x_at+1n} {vdd/2+0.2}
+ {hold_a*period+x_at} {vdd/2+0.2} {hold_a*period+x_at+1n} {vdd/2-0.4}
+ {set_b*period+x_at} {vdd/2-0.4} {set_b*period+x_at+1n} {vdd/2}
+ {hold_b*period+x_at} {vdd/2} {hold_b*period+x_at+1n} {vdd/2-0.4}
+ {set_c*period+x_at} {vdd/2-0.4} {set_c*period+x_at+1n} {vdd/2-0.22}
+ {(set_c+1)*period+x_at} {vdd/2-0.22} {(set_c+1)*period+x_at+1n} {vdd/2-0.28}
+ {hold_c*period+x_at} {vdd/2-0.28} {hold_c*period+x_at+1n} {vdd/2-0.4}
+ {set_d*period+x_at} {vdd/2-0.4} {set_d*period+x_at+1n} {vdd/2+0.15}
+ {hold_d*period+x_at} {vdd/2+0.15} {hold_d*period+x_at+1n} {vdd/2-0.4})

* Clock generator and integrators with CLS
rcommon_on common vcm_on 50
rreferencep_on referencep vrefp_on 50
rreferencen_on referencen vrefn_on 50
rclock_on clock clk_on 100
rdecision_on decision q_on 100
rdc_test_on 0 dc_test_on 100
rcls_on 0 cls_on 100
rinputp_on inputp inp_on 100
rinputn_on inputn inn_on 100
xclock_on clk_on cls_on dc_test_on q_on ibias_clock_on p1_on p1b_on p1d_on p1db_on p2_on p2b_on p2d_on p2db_on
+ trk_on trkb_on ser_on serb_on dp_on dpb_on dn_on dnb_on smp_on smpb_on tst_on tstb_on cmp_on vdd 0 clockgen
xdut_on inp_on inn_on vcm_on vcm_on y1p_on y1n_on vrefp_on vrefn_on vcm_on ibias_on
+ p1_on p1b_on p1d_on p1db_on p2_on p2b_on p2d_on p2db_on trk_on trkb_on ser_on serb_on
+ dp_on dpb_on dn_on dnb_on smp_on smpb_on tst_on tstb_on vdd 0 integrator
xnext_on y1p_on y1n_on vcm_on vcm_on y2p_on y2n_on vrefp_on vrefn_on vcm_on ibias_next_on
+ p1_on p1b_on p1d_on p1db_on p2_on p2b_on p2d_on p2db_on trk_on trkb_on ser_on serb_on
+ dp_on dpb_on dn_on dnb_on p1d_on p1db_on 0 vdd vdd 0 integrator
ccomparator_on_p y2p_on 0 10f
ccomparator_on_n y2n_on 0 10f
ccomparator_on_clk cmp_on 0 10f

* Clock generator and integrators without CLS
rcommon_off common vcm_off 50
rreferencep_off referencep vrefp_off 50
rreferencen_off referencen vrefn_off 50
rclock_off clock clk_off 100
rdecision_off decision q_off 100
rdc_test_off 0 dc_test_off 100
rcls_off vdd cls_off 100
rinputp_off inputp inp_off 100
rinputn_off inputn inn_off 100
xclock_off clk_off cls_off dc_test_off q_off ibias_clock_off p1_off p1b_off p1d_off p1db_off p2_off p2b_off p2d_off p2db_off
+ trk_off trkb_off ser_off serb_off dp_off dpb_off dn_off dnb_off smp_off smpb_off tst_off tstb_off cmp_off vdd 0 clockgen
xdut_off inp_off inn_off vcm_off vcm_off y1p_off y1n_off vrefp_off vrefn_off vcm_off ibias_off
+ p1_off p1b_off p1d_off p1db_off p2_off p2b_off p2d_off p2db_off trk_off trkb_off ser_off serb_off
+ dp_off dpb_off dn_off dnb_off smp_off smpb_off tst_off tstb_off vdd 0 integrator
xnext_off y1p_off y1n_off vcm_off vcm_off y2p_off y2n_off vrefp_off vrefn_off vcm_off ibias_next_off
+ p1_off p1b_off p1d_off p1db_off p2_off p2b_off p2d_off p2db_off trk_off trkb_off ser_off serb_off
+ dp_off dpb_off dn_off dnb_off p1d_off p1db_off 0 vdd vdd 0 integrator
ccomparator_off_p y2p_off 0 10f
ccomparator_off_n y2n_off 0 10f
ccomparator_off_clk cmp_off 0 10f

* Start every integrator empty
* The summing nodes and outputs have no DC path, so the operating point needs them held.
.ic v(xdut_on.sump)={vdd/2} v(xdut_on.sumn)={vdd/2} v(y1p_on)={vdd/2} v(y1n_on)={vdd/2}
.ic v(xdut_on.vop)={vdd/2} v(xdut_on.von)={vdd/2} v(xdut_on.shift_p)={vdd/2} v(xdut_on.shift_n)={vdd/2}
.ic v(xnext_on.sump)={vdd/2} v(xnext_on.sumn)={vdd/2} v(y2p_on)={vdd/2} v(y2n_on)={vdd/2}
.ic v(xnext_on.vop)={vdd/2} v(xnext_on.von)={vdd/2} v(xnext_on.shift_p)={vdd/2} v(xnext_on.shift_n)={vdd/2}
.ic v(xdut_off.sump)={vdd/2} v(xdut_off.sumn)={vdd/2} v(y1p_off)={vdd/2} v(y1n_off)={vdd/2}
.ic v(xdut_off.vop)={vdd/2} v(xdut_off.von)={vdd/2} v(xdut_off.shift_p)={vdd/2} v(xdut_off.shift_n)={vdd/2}
.ic v(xnext_off.sump)={vdd/2} v(xnext_off.sumn)={vdd/2} v(y2p_off)={vdd/2} v(y2n_off)={vdd/2}
.ic v(xnext_off.vop)={vdd/2} v(xnext_off.von)={vdd/2} v(xnext_off.shift_p)={vdd/2} v(xnext_off.shift_n)={vdd/2}

* Pass the timeline to the script
.csparam period={period}
.csparam warm={warm}
.csparam decay={hold-2}
.csparam hold_a={hold_a}
.csparam hold_b={hold_b}
.csparam hold_c={hold_c}
.csparam hold_d={hold_d}
.csparam set_c={set_c}
.csparam cycles={cycles}
.csparam tstop={(cycles+0.6)*period}
.csparam half={vdd/2}

.control
save v(p1_on) v(p2_on) v(trk_on) v(vcm_on) v(y1p_on) v(y1n_on) v(xdut_on.vop) v(xdut_on.von)
+ v(xnext_on.top_p) v(xnext_on.half_a_p) v(xnext_on.top_n) v(xnext_on.half_a_n) v(y1p_off) v(y1n_off)
echo "integrator: running the transient"
tran 1n $&tstop 0 20n

* Find the subphase ends of one cycle
echo "integrator: clock timing"
let failed = 0
let start = (warm + 0.5)*period - 5n
let p1_rise = -1
let p1_fall = -1
let p2_rise = -1
let p2_fall = -1
let p1_rise_next = -1
let trk_fall_1 = -1
let trk_rise_2 = -1
let trk_fall_2 = -1
meas tran p1_rise when v(p1_on)=$&half rise=1 td=$&start > /dev/null
meas tran p1_fall when v(p1_on)=$&half fall=1 td=$&start > /dev/null
meas tran p2_rise when v(p2_on)=$&half rise=1 td=$&start > /dev/null
let after = p1_rise + 10n
meas tran trk_fall_1 when v(trk_on)=$&half fall=1 td=$&after > /dev/null
meas tran trk_rise_2 when v(trk_on)=$&half rise=1 td=$&p1_fall > /dev/null
let after = trk_rise_2 + 10n
meas tran trk_fall_2 when v(trk_on)=$&half fall=1 td=$&after > /dev/null
meas tran p2_fall when v(p2_on)=$&half fall=1 td=$&p2_rise > /dev/null
meas tran p1_rise_next when v(p1_on)=$&half rise=1 td=$&p2_fall > /dev/null
let earliest = min(min(min(p1_rise, p1_fall), min(p2_rise, p2_fall)), min(min(p1_rise_next, trk_fall_1), min(trk_rise_2, trk_fall_2)))
if earliest < 0
  echo "Error: a clock edge of the set with CLS was not found"
  let failed = 1
end
let cycle_start = (warm + 0.5)*period
let end_p1e = trk_fall_1 - cycle_start - 1n
let end_p1l = p1_fall - cycle_start - 1n
let end_p2e = trk_fall_2 - cycle_start - 1n
let end_p2l = p2_fall - cycle_start - 1n
let open_p1 = p1_fall - cycle_start - 0.3n
let gap_ns = min(p2_rise - p1_fall, p1_rise_next - p2_fall)*1e9
let te_ns = (trk_fall_2 - trk_rise_2)*1e9

* Sample each hold after its first cycle and again after the decay, at the end of phase 1
echo "integrator: pole error from the held states"
let y_on = v(y1p_on) - v(y1n_on)
let y_off = v(y1p_off) - v(y1n_off)
let t = (hold_a + 1.5)*period + end_p1l
meas tran on_a1 find y_on at=$&t > /dev/null
meas tran off_a1 find y_off at=$&t > /dev/null
let t = (hold_a + decay + 1.5)*period + end_p1l
meas tran on_a2 find y_on at=$&t > /dev/null
meas tran off_a2 find y_off at=$&t > /dev/null
let t = (hold_b + 1.5)*period + end_p1l
meas tran on_b1 find y_on at=$&t > /dev/null
meas tran off_b1 find y_off at=$&t > /dev/null
let t = (hold_b + decay + 1.5)*period + end_p1l
meas tran on_b2 find y_on at=$&t > /dev/null
meas tran off_b2 find y_off at=$&t > /dev/null
let t = (hold_c + 1.5)*period + end_p1l
meas tran on_c1 find y_on at=$&t > /dev/null
meas tran off_c1 find y_off at=$&t > /dev/null
let t = (hold_c + decay + 1.5)*period + end_p1l
meas tran on_c2 find y_on at=$&t > /dev/null
meas tran off_c2 find y_off at=$&t > /dev/null
let t = (hold_d + 1.5)*period + end_p1l
meas tran on_d1 find y_on at=$&t > /dev/null
meas tran off_d1 find y_off at=$&t > /dev/null
let t = (hold_d + decay + 1.5)*period + end_p1l
meas tran on_d2 find y_on at=$&t > /dev/null
meas tran off_d2 find y_off at=$&t > /dev/null

* Take the pole error from the decay of the positive less the negative state
let alpha_on_small = 1 - ((on_a2 - on_b2)/(on_a1 - on_b1))^(1/decay)
let alpha_on_large = 1 - ((on_c2 - on_d2)/(on_c1 - on_d1))^(1/decay)
let alpha_off_small = 1 - ((off_a2 - off_b2)/(off_a1 - off_b1))^(1/decay)
let alpha_off_large = 1 - ((off_c2 - off_d2)/(off_c1 - off_d1))^(1/decay)
let state_small = (on_a1 - on_b1)/4
let state_large = (on_c1 - on_d1)/4
echo "integrator: held states $&state_small and $&state_large V per side"
let moved_a = (on_a2 - on_a1)*1e6
let moved_b = (on_b2 - on_b1)*1e6
let moved_c = (on_c2 - on_c1)*1e6
let moved_d = (on_d2 - on_d1)*1e6
echo "integrator: with CLS the holds moved $&moved_a, $&moved_b, $&moved_c and $&moved_d uV"
echo "integrator: pole error with CLS $&alpha_on_small and $&alpha_on_large, without $&alpha_off_small and $&alpha_off_large"
let alpha_on = max(alpha_on_small, alpha_on_large)
let alpha_off = max(alpha_off_small, alpha_off_large)
if min(alpha_on_small, alpha_on_large) <= 0
  echo "Error: a held state grew with CLS, so it has no pole error"
  let failed = 1
end
if min(alpha_off_small, alpha_off_large) <= 0
  echo "Error: a held state grew without CLS, so it has no pole error"
  let failed = 1
end
let gain_on = -20*log10(abs(alpha_on))
let gain_off = -20*log10(abs(alpha_off))

* Take the OTA output at the end of every subphase after the warm-up
echo "integrator: OTA output at the subphase ends"
let vo_p = v(xdut_on.vop) - v(vcm_on)
let vo_n = v(xdut_on.von) - v(vcm_on)
let vo_p1e = 0
let vo_p1l = 0
let vo_p2e = 0
let vo_p2l = 0
let sample_error = 0
let y_next = v(xnext_on.half_a_p) - v(xnext_on.top_p) - v(xnext_on.half_a_n) + v(xnext_on.top_n)
let k = warm
while k < cycles
  let cycle_start = (k + 0.5)*period
  let t = cycle_start + end_p1e
  meas tran a find vo_p at=$&t > /dev/null
  meas tran b find vo_n at=$&t > /dev/null
  let vo_p1e = max(vo_p1e, max(abs(a), abs(b)))
  let t = cycle_start + end_p1l
  meas tran a find vo_p at=$&t > /dev/null
  meas tran b find vo_n at=$&t > /dev/null
  let vo_p1l = max(vo_p1l, max(abs(a), abs(b)))
  let t = cycle_start + end_p2e
  meas tran a find vo_p at=$&t > /dev/null
  meas tran b find vo_n at=$&t > /dev/null
  let vo_p2e = max(vo_p2e, max(abs(a), abs(b)))
  let t = cycle_start + end_p2l
  meas tran a find vo_p at=$&t > /dev/null
  meas tran b find vo_n at=$&t > /dev/null
  let vo_p2l = max(vo_p2l, max(abs(a), abs(b)))
  let t = cycle_start - period + end_p2l
  meas tran y_before find y_on at=$&t > /dev/null
  let t = cycle_start + open_p1
  meas tran y_taken find y_next at=$&t > /dev/null
  let sample_error = max(sample_error, abs(y_taken - y_before)/2)
  let k = k + 1
end

* Compare the estimate of the 0.34 V per side step with its settled value
let cycle_start = (set_c + 1.5)*period
let t = cycle_start + end_p2e
meas tran y_estimate find y_on at=$&t > /dev/null
let t = cycle_start + end_p2l
meas tran y_settled find y_on at=$&t > /dev/null
let t = cycle_start - period + end_p2l
meas tran y_previous find y_on at=$&t > /dev/null
let step_mv = (y_settled - y_previous)/2*1e3
echo "integrator: step of $&step_mv mV per side"

let step_error_mv = abs(y_settled - y_estimate)/2*1e3
let vo_p1e_mv = vo_p1e*1e3
let vo_p1l_mv = vo_p1l*1e3
let vo_p2e_mv = vo_p2e*1e3
let vo_p2l_mv = vo_p2l*1e3
let sample_error_mv = sample_error*1e3
let gain_db = gain_on
let gain_cls_off_db = gain_off
if failed = 0
  echo "gain_db = $&gain_db"
  echo "gain_cls_off_db = $&gain_cls_off_db"
  echo "vo_p1e_mv = $&vo_p1e_mv"
  echo "vo_p1l_mv = $&vo_p1l_mv"
  echo "vo_p2e_mv = $&vo_p2e_mv"
  echo "vo_p2l_mv = $&vo_p2l_mv"
  echo "step_error_mv = $&step_error_mv"
  echo "sample_error_mv = $&sample_error_mv"
  echo "te_ns = $&te_ns"
  echo "gap_ns = $&gap_ns"
end
rusage time
.endc
.end
