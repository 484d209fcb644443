Integrator pole error with and without CLS
* Three integrators under test: CLS on at held states of 0.55 V and 0.1 V per side, and
* CLS off at 0.55 V (trk tied high and ser low, as the clock generator decodes cls_off).
* The two with CLS are each loaded by a whole second integrator wired as in the modulator.
* The decision q is low through the supply ramp and the two set cycles and high after
* them, so every integrator under test then holds its state with zero net charge (x = +FS
* with dp). The pole error comes from the difference of the positive and the negative
* decay, which cancels the drift from charge injection.
* The DAC acts while the supply ramps (phase 2 is static then), which adds +0.4 V to
* every differential state, so the set cycles aim 0.4 V short.
.param period=390.625n ramp=8 first=3 decay=12
.param second={first+decay+5}
.param tstop={(ramp+second+decay+1.25)*period+10n}

* Tighten the solver, because a pole error near 1e-4 a cycle moves the held state by a
* fraction of a millivolt over the decay. The default reltol of 1e-3 read 9 dB low at tt.
.options klu reltol=2e-4

* supply, references and bias ramp up together
vsup vdd 0 pwl(0 0 {ramp*period} {vdd})
vcm_src vcm_s 0 pwl(0 0 {ramp*period} {vdd/2})
vrp_src vrefp_s 0 pwl(0 0 {ramp*period} {vdd/2+0.4})
vrn_src vrefn_s 0 pwl(0 0 {ramp*period} {vdd/2-0.4})
rcm vcm_s vcm 50
rrp vrefp_s vrefp 50
rrn vrefn_s vrefn 50

* vcm and references of the loads
vcm_next_src vcm_next_s 0 pwl(0 0 {ramp*period} {vdd/2})
vrp_next_src vrefp_next_s 0 pwl(0 0 {ramp*period} {vdd/2+0.4})
vrn_next_src vrefn_next_s 0 pwl(0 0 {ramp*period} {vdd/2-0.4})
rcm_next vcm_next_s vcm_next 50
rrp_next vrefp_next_s vrefp_next 50
rrn_next vrefn_next_s vrefn_next 50
iba vdd iba pwl(0 0 {ramp*period} 10u)
ibb vdd ibb pwl(0 0 {ramp*period} 10u)
ibd vdd ibd pwl(0 0 {ramp*period} 10u)
ibla vdd ibla pwl(0 0 {ramp*period} 5u)
iblb vdd iblb pwl(0 0 {ramp*period} 5u)

* q low in cycles 0 and 1, then high, changing early in phase 1
vq q_s 0 pwl(0 0 {(ramp+2.25)*period+20n} 0 {(ramp+2.25)*period+21n} {vdd})
rq q_s q 1k

* inputs, one value a cycle from mid phase 2 of the cycle before
* Three step cycles after the first decay take each state to its negative.
.param tstep={(ramp+first+decay+1)*period} tback={(ramp+first+decay+4)*period}
* large state: +0.55 V per side after two cycles, then -0.55 V
vxap xa_p 0 pwl(0 0 {ramp*period} {vdd/2-0.05} {(ramp+2)*period} {vdd/2-0.05} {(ramp+2)*period+1n} {vdd/2+0.4}
+ {tstep} {vdd/2+0.4} {tstep+1n} {vdd/2-0.33333} {tback} {vdd/2-0.33333} {tback+1n} {vdd/2+0.4})
vxan xa_n 0 pwl(0 0 {ramp*period} {vdd/2+0.05} {(ramp+2)*period} {vdd/2+0.05} {(ramp+2)*period+1n} {vdd/2-0.4}
+ {tstep} {vdd/2-0.4} {tstep+1n} {vdd/2+0.33333} {tback} {vdd/2+0.33333} {tback+1n} {vdd/2-0.4})
* small state: +0.1 V per side after two cycles, then -0.1 V
vxbp xb_p 0 pwl(0 0 {ramp*period} {vdd/2-0.5} {(ramp+2)*period} {vdd/2-0.5} {(ramp+2)*period+1n} {vdd/2+0.4}
+ {tstep} {vdd/2+0.4} {tstep+1n} {vdd/2+0.26667} {tback} {vdd/2+0.26667} {tback+1n} {vdd/2+0.4})
vxbn xb_n 0 pwl(0 0 {ramp*period} {vdd/2+0.5} {(ramp+2)*period} {vdd/2+0.5} {(ramp+2)*period+1n} {vdd/2-0.4}
+ {tstep} {vdd/2-0.4} {tstep+1n} {vdd/2-0.26667} {tback} {vdd/2-0.26667} {tback+1n} {vdd/2-0.4})
ra1 xa_p ina_p 100
ra2 xa_n ina_n 100
rb1 xb_p inb_p 100
rb2 xb_n inb_n 100
rc1 xa_p inc_p 100
rc2 xa_n inc_n 100

* phases
.include "$ROOT/benches/phases.spice"

* CLS on
xdut_a ina_p ina_n vcm vcm ya_p ya_n vrefp vrefn vcm iba p1 p1b p1d p1db p2 p2b p2d p2db trk trkb ser serb dp dpb dn dnb smp smpb tst tstb vdd 0 integrator
xdut_b inb_p inb_n vcm vcm yb_p yb_n vrefp vrefn vcm ibb p1 p1b p1d p1db p2 p2b p2d p2db trk trkb ser serb dp dpb dn dnb smp smpb tst tstb vdd 0 integrator

* CLS off
xdut_c inc_p inc_n vcm vcm yc_p yc_n vrefp vrefn vcm ibd p1 p1b p1d p1db p2 p2b p2d p2db vdd 0 0 vdd dp dpb dn dnb smp smpb tst tstb vdd 0 integrator

* second integrators
* The loads integrate the held state with no loop around them and saturate within a few
* cycles, which moves their summing nodes by up to 0.8 V from vcm. They take vcm and the
* references from sources of their own, because their currents in shared ones follow the sign
* of the held state and read as leakage (78.4 dB against 81.2 dB extracted at tt).
xnext_a ya_p ya_n vcm_next vcm_next za_p za_n vrefp_next vrefn_next vcm_next ibla p1 p1b p1d p1db p2 p2b p2d p2db trk trkb ser serb dp dpb dn dnb p1d p1db 0 vdd vdd 0 integrator
xnext_b yb_p yb_n vcm_next vcm_next zb_p zb_n vrefp_next vrefn_next vcm_next iblb p1 p1b p1d p1db p2 p2b p2d p2db trk trkb ser serb dp dpb dn dnb p1d p1db 0 vdd vdd 0 integrator

* CLS off: the next stage's 1 pF a side as a plain capacitor on the output through both
* phases, to save CPU time, which loads the integrating phase too
cnext_cp yc_p vcm 1p
cnext_cn yc_n vcm 1p

.csparam period={period}
.csparam ramp={ramp}
.csparam first={first}
.csparam second={second}
.csparam decay={decay}
.csparam half={vdd/2}
.csparam te={te}
.tran {period/8} {tstop}
.control
save v(ya_p) v(ya_n) v(yb_p) v(yb_n) v(yc_p) v(yc_n) v(vcm)
+ v(xdut_a.vop) v(xdut_a.von) v(trk) v(p1) v(p2)
run
let ya = v(ya_p) - v(ya_n)
let yb = v(yb_p) - v(yb_n)
let yc = v(yc_p) - v(yc_n)
let vo = max(abs(v(xdut_a.vop) - v(vcm)), abs(v(xdut_a.von) - v(vcm)))

* subphase edge in the middle of the first decay
let held = first + floor(decay/2)
let t = (ramp + held + 0.25)*period - 10n
meas tran trk_rise when v(trk)=$&half rise=1 td=$&t > /dev/null
let edge = trk_rise - (ramp + held + 0.25)*period
let te_ns = te*1e9

* state at the end of phase 2 at both ends of each decay
let end1 = (ramp + first + 1.25)*period - 2n
let end2 = (ramp + first + decay + 1.25)*period - 2n
let end3 = (ramp + second + 1.25)*period - 2n
let end4 = (ramp + second + decay + 1.25)*period - 2n
foreach name ya yb yc
  meas tran {$name}_1 find {$name} at=$&end1 > /dev/null
  meas tran {$name}_2 find {$name} at=$&end2 > /dev/null
  meas tran {$name}_3 find {$name} at=$&end3 > /dev/null
  meas tran {$name}_4 find {$name} at=$&end4 > /dev/null
end

let state_large_mv = (ya_1 - ya_3)/4*1e3
let state_small_mv = (yb_1 - yb_3)/4*1e3
echo "state_large_mv = $&state_large_mv"
echo "state_small_mv = $&state_small_mv"

* pole error from the two decays: slope = -alpha*y + drift
let alpha_a = -((ya_2 - ya_1) - (ya_4 - ya_3))/decay/((ya_1 + ya_2 - ya_3 - ya_4)/2)
let alpha_b = -((yb_2 - yb_1) - (yb_4 - yb_3))/decay/((yb_1 + yb_2 - yb_3 - yb_4)/2)
let alpha_c = -((yc_2 - yc_1) - (yc_4 - yc_3))/decay/((yc_1 + yc_2 - yc_3 - yc_4)/2)
let drift_large_uv = ((ya_2 - ya_1) + (ya_4 - ya_3))/2/decay/2*1e6
let drift_small_uv = ((yb_2 - yb_1) + (yb_4 - yb_3))/2/decay/2*1e6
echo "drift_large_uv = $&drift_large_uv"
echo "drift_small_uv = $&drift_small_uv"
* a state that grows is as far from an ideal integrator as one that decays
let alpha_on = max(abs(alpha_a), abs(alpha_b))
let alpha_off = abs(alpha_c)
echo "alpha_large = $&alpha_a"
echo "alpha_small = $&alpha_b"
echo "alpha_cls_off = $&alpha_c"
let gain_db = 0
if alpha_on > 0
  let gain_db = -20*log10(alpha_on)
end
let gain_cls_off_db = 0
if alpha_off > 0
  let gain_cls_off_db = -20*log10(alpha_off)
end
echo "gain_db = $&gain_db"
echo "gain_cls_off_db = $&gain_cls_off_db"

* OTA output at the end of each subphase, large state, in both decays and in the step
let vo_p1e = 0
let vo_p1l = 0
let vo_p2e = 0
let vo_p2l = 0
let cycles = vector(3)
let cycles[0] = held
let cycles[1] = first + decay + 2
let cycles[2] = second + floor(decay/2)
foreach index 0 1 2
  let start = (ramp + cycles[$index] + 0.25)*period
  let t = start + edge + te_ns*1e-9 - 1n
  meas tran v1 find vo at=$&t > /dev/null
  let vo_p1e = max(vo_p1e, v1)
  let t = start + period/2 - 1n
  meas tran v2 find vo at=$&t > /dev/null
  let vo_p1l = max(vo_p1l, v2)
  let t = start + period/2 + edge + te_ns*1e-9 - 1n
  meas tran v3 find vo at=$&t > /dev/null
  let vo_p2e = max(vo_p2e, v3)
  let t = start + period - 2n
  meas tran v4 find vo at=$&t > /dev/null
  let vo_p2l = max(vo_p2l, v4)
end
let vo_p1e_mv = vo_p1e*1e3
let vo_p1l_mv = vo_p1l*1e3
let vo_p2e_mv = vo_p2e*1e3
let vo_p2l_mv = vo_p2l*1e3
echo "vo_p1e_mv = $&vo_p1e_mv"
echo "vo_p1l_mv = $&vo_p1l_mv"
echo "vo_p2e_mv = $&vo_p2e_mv"
echo "vo_p2l_mv = $&vo_p2l_mv"

* estimate error of the 0.37 V per side step in the middle step cycle
let start = (ramp + cycles[1] + 0.25)*period
let t = start + period/2 + edge + te_ns*1e-9 - 1n
meas tran ye find ya at=$&t > /dev/null
let t = start + period - 2n
meas tran yl find ya at=$&t > /dev/null
let step_error_mv = abs(ye - yl)/2*1e3
echo "step_error_mv = $&step_error_mv"

* sampled state on the next stage: y as p1 falls against y as the p2 before fell
* The next stage's top plate opens at p1's fall and fixes its charge there. y is read 2 ns ahead
* of p2's fall, so the kick of this integrator's own switches at that edge counts in the error,
* and 2 ns ahead of p1's fall, because the kick in the last nanosecond there is the next stage's
* own top-plate injection.
let sample_error = 0
let edge_error = 0
let worst_cycle = 0
let worst_state = 0
foreach name ya yb
  let cycle = first + 1
  while cycle <= second + decay
    if cycle > first + decay
      if cycle <= second
        let cycle = second + 1
      end
    end
    let start = (ramp + cycle + 0.25)*period - 20n
    meas tran p2_end when v(p2)=$&half fall=1 td=$&start > /dev/null
    meas tran p1_end when v(p1)=$&half fall=1 td=$&start > /dev/null
    let t = p2_end - 2n
    meas tran y_before find {$name} at=$&t > /dev/null
    let t = p1_end - 2n
    meas tran y_sampled find {$name} at=$&t > /dev/null
    meas tran y_before_edge find {$name} at=$&p2_end > /dev/null
    meas tran y_sampled_edge find {$name} at=$&p1_end > /dev/null
    let error = abs(y_sampled - y_before)/2
    if error > sample_error
      let sample_error = error
      let worst_cycle = cycle
      let worst_state = y_before/2
    end
    let edge_error = max(edge_error, abs(y_sampled_edge - y_before_edge)/2)
    let cycle = cycle + 1
  end
end
let sample_error_mv = sample_error*1e3
let edge_error_mv = edge_error*1e3
echo "sample error worst in cycle $&worst_cycle at a held state of $&worst_state V per side"
echo "sample error at the 50 % crossings, kicks included: $&edge_error_mv mV"
echo "sample_error_mv = $&sample_error_mv"
* held states with CLS on and off, for the datasheet's plot
set wr_singlescale
set wr_vecnames
wrdata integrator_decay.txt ya yc
rusage time
shell python3 $ROOT/scripts/bench_cpu.py
.endc
.end
