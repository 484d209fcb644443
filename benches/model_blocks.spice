Model parameters from the integrators
* Four integrators under test in one short transient, for the model bench:
*   a  first integrator, pole error at a held state of 0.55 V per side
*   b  first integrator, pole error at 0.1 V per side
*   c  first integrator, output swing limit, coefficient and resonator coefficient g
*   d  second integrator as the modulator wires it, pole error at 0.55 V per side
* Each pole error comes from the difference of a positive and a negative decay, as in the
* integrator bench, with decays of five cycles to save CPU time.
.param period=390.625n ramp=8 first=3 decay=5
.param second={first+decay+4}
.param tstop={(ramp+second+decay+1.25)*period+10n}

* Tighten the solver, because a pole error near 1e-4 a cycle moves the held state by a
* fraction of a millivolt over the decay. At tt, reltol=5e-4 gave the pole errors within 0.3 %
* of reltol=2e-4 at 60 % of its CPU time.
.options klu reltol=5e-4

* Shunt every node to ground with 1e12 ohm. Bottom-plate nodes held only by capacitors while every
* switch on them is open stopped the solver at the first phase edge at ff_hot ('Timestep too small').
* Over a cycle the shunt moves a 2 pF node by under a microvolt.
.option rshunt=1e12

* supply, references and bias ramp up together
vsup vdd 0 pwl(0 0 {ramp*period} {vdd})
vcm_src vcm_s 0 pwl(0 0 {ramp*period} {vdd/2})
vrp_src vrefp_s 0 pwl(0 0 {ramp*period} {vdd/2+0.4})
vrn_src vrefn_s 0 pwl(0 0 {ramp*period} {vdd/2-0.4})
rcm vcm_s vcm 50
rrp vrefp_s vrefp 50
rrn vrefn_s vrefn 50

* vcm and references of the next stages
vcm_next_src vcm_next_s 0 pwl(0 0 {ramp*period} {vdd/2})
vrp_next_src vrefp_next_s 0 pwl(0 0 {ramp*period} {vdd/2+0.4})
vrn_next_src vrefn_next_s 0 pwl(0 0 {ramp*period} {vdd/2-0.4})
rcm_next vcm_next_s vcm_next 50
rrp_next vrefp_next_s vrefp_next 50
rrn_next vrefn_next_s vrefn_next 50
iba vdd iba pwl(0 0 {ramp*period} 10u)
ibb vdd ibb pwl(0 0 {ramp*period} 10u)
ibc vdd ibc pwl(0 0 {ramp*period} 10u)
ibd vdd ibd pwl(0 0 {ramp*period} 5u)

* q low in cycles 0 and 1, then high, changing early in phase 1
vq q_s 0 pwl(0 0 {(ramp+2.25)*period+20n} 0 {(ramp+2.25)*period+21n} {vdd})
rq q_s q 1k

* inputs, one value a cycle from mid phase 2 of the cycle before
* Three step cycles after the first decay take each state to its negative. The DAC acts while
* the supply ramps, which adds +0.4 V to every differential state, so the set cycles aim 0.4 V short.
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

* swing, coefficient and g: +0.8 V differential a cycle to the top of the range in cycles 0 and 1,
* held there through cycle 3 with zero net charge, taken back near zero in cycles 4 to 6, then
* +0.2 V differential above zero net charge in cycles 7 to 9 for the coefficient, and the
* resonator input at +0.4 V and -0.4 V differential in cycles 10 to 13 and 14 to 17
.param tc4={(ramp+4)*period} tc6={(ramp+6)*period} tc7={(ramp+7)*period} tc10={(ramp+10)*period} tc14={(ramp+14)*period}
vxcp xc_p 0 pwl(0 0 {ramp*period} {vdd/2+0.4} {tc4} {vdd/2+0.4} {tc4+1n} {vdd/2-0.4} {tc6} {vdd/2-0.4}
+ {tc6+1n} {vdd/2+0.8} {tc7} {vdd/2+0.8} {tc7+1n} {vdd/2+0.5} {tc10} {vdd/2+0.5} {tc10+1n} {vdd/2+0.4})
vxcn xc_n 0 pwl(0 0 {ramp*period} {vdd/2-0.4} {tc4} {vdd/2-0.4} {tc4+1n} {vdd/2+0.4} {tc6} {vdd/2+0.4}
+ {tc6+1n} {vdd/2-0.8} {tc7} {vdd/2-0.8} {tc7+1n} {vdd/2-0.5} {tc10} {vdd/2-0.5} {tc10+1n} {vdd/2-0.4})
.param rstep=0.2
vrsp resp_s 0 pwl(0 0 {ramp*period} {vdd/2} {tc10} {vdd/2} {tc10+1n} {vdd/2+rstep} {tc14} {vdd/2+rstep} {tc14+1n} {vdd/2-rstep})
vrsn resn_s 0 pwl(0 0 {ramp*period} {vdd/2} {tc10} {vdd/2} {tc10+1n} {vdd/2-rstep} {tc14} {vdd/2-rstep} {tc14+1n} {vdd/2+rstep})

* source resistances
ra1 xa_p ina_p 100
ra2 xa_n ina_n 100
rb1 xb_p inb_p 100
rb2 xb_n inb_n 100
rc1 xc_p inc_p 100
rc2 xc_n inc_n 100
rd1 xa_p ind_p 100
rd2 xa_n ind_n 100
rrsp resp_s resp 100
rrsn resn_s resn 100

* phases
.include "$ROOT/benches/phases.spice"
bcmp cmp 0 v=v(vdd)*(1-v(phase_p2))

* first integrators
xdut_a ina_p ina_n vcm vcm ya_p ya_n vrefp vrefn vcm iba p1 p1b p1d p1db p2 p2b p2d p2db trk trkb ser serb dp dpb dn dnb smp smpb tst tstb vdd 0 integrator
xdut_b inb_p inb_n vcm vcm yb_p yb_n vrefp vrefn vcm ibb p1 p1b p1d p1db p2 p2b p2d p2db trk trkb ser serb dp dpb dn dnb smp smpb tst tstb vdd 0 integrator
xdut_c inc_p inc_n resp resn yc_p yc_n vrefp vrefn vcm ibc p1 p1b p1d p1db p2 p2b p2d p2db trk trkb ser serb dp dpb dn dnb smp smpb tst tstb vdd 0 integrator

* second integrator, sampling on p1d with its test select low, as in the modulator
xdut_d ind_p ind_n vcm vcm yd_p yd_n vrefp vrefn vcm ibd p1 p1b p1d p1db p2 p2b p2d p2db trk trkb ser serb dp dpb dn dnb p1d p1db 0 vdd vdd 0 integrator

* next stages
* The first integrators are loaded by the second integrator's sampling branches with their
* summing node held at vcm, which saves an OTA each against the integrator bench's loads.
.subckt next_stage yp yn vcm vrefp vrefn p1 p1b p1d p1db p2 p2b p2d p2db dp dpb dn dnb vdd vss
xbranch_p yp vcm vcm vrefp vrefn vrefp vcm vcm p1 p1b p2 p2b p1d p1db p2d p2db dp dpb dn dnb p1d p1db vss vdd vdd vss sampling_branch
xbranch_n yn vcm vcm vrefn vrefp vcm vrefn vcm p1 p1b p2 p2b p1d p1db p2d p2db dp dpb dn dnb p1d p1db vss vdd vdd vss sampling_branch
cw_yp yp vss 20f $ the modulator's wire estimate
cw_yn yn vss 20f $ the modulator's wire estimate
.ends next_stage
xnext_a ya_p ya_n vcm_next vrefp_next vrefn_next p1 p1b p1d p1db p2 p2b p2d p2db dp dpb dn dnb vdd 0 next_stage
xnext_b yb_p yb_n vcm_next vrefp_next vrefn_next p1 p1b p1d p1db p2 p2b p2d p2db dp dpb dn dnb vdd 0 next_stage
xnext_c yc_p yc_n vcm_next vrefp_next vrefn_next p1 p1b p1d p1db p2 p2b p2d p2db dp dpb dn dnb vdd 0 next_stage

* the second integrator drives the comparator
xcmp_d yd_p yd_n cmp qd qdb vdd 0 comparator
cw_ydp yd_p 0 20f $ the modulator's wire estimate
cw_ydn yd_n 0 20f $ the modulator's wire estimate

.csparam period={period}
.csparam ramp={ramp}
.csparam first={first}
.csparam second={second}
.csparam decay={decay}
.csparam rstep={rstep}
.tran {period/8} {tstop}
.control
save v(ya_p) v(ya_n) v(yb_p) v(yb_n) v(yc_p) v(yc_n) v(yd_p) v(yd_n)
run
let ya = v(ya_p) - v(ya_n)
let yb = v(yb_p) - v(yb_n)
let yc = v(yc_p) - v(yc_n)
let yd = v(yd_p) - v(yd_n)

* state at the end of phase 2 at both ends of each decay
let end1 = (ramp + first + 1.25)*period - 2n
let end2 = (ramp + first + decay + 1.25)*period - 2n
let end3 = (ramp + second + 1.25)*period - 2n
let end4 = (ramp + second + decay + 1.25)*period - 2n
foreach name ya yb yd
  meas tran {$name}_1 find {$name} at=$&end1 > /dev/null
  meas tran {$name}_2 find {$name} at=$&end2 > /dev/null
  meas tran {$name}_3 find {$name} at=$&end3 > /dev/null
  meas tran {$name}_4 find {$name} at=$&end4 > /dev/null
end

* pole error from the two decays: slope = -alpha*y + drift
let state_large = (ya_1 - ya_3)/2
let state_small = (yb_1 - yb_3)/2
let state_second = (yd_1 - yd_3)/2
let alpha_large = -((ya_2 - ya_1) - (ya_4 - ya_3))/decay/((ya_1 + ya_2 - ya_3 - ya_4)/2)
let alpha_small = -((yb_2 - yb_1) - (yb_4 - yb_3))/decay/((yb_1 + yb_2 - yb_3 - yb_4)/2)
let alpha_second = -((yd_2 - yd_1) - (yd_4 - yd_3))/decay/((yd_1 + yd_2 - yd_3 - yd_4)/2)
echo "state_large = $&state_large"
echo "state_small = $&state_small"
echo "state_second = $&state_second"
echo "alpha_large = $&alpha_large"
echo "alpha_small = $&alpha_small"
echo "alpha_second = $&alpha_second"

* swing limit: the held state at the top of the range, cycles 2 and 3
let t = (ramp + 2 + 1.25)*period - 2n
meas tran swing_2 find yc at=$&t > /dev/null
let t = (ramp + 3 + 1.25)*period - 2n
meas tran swing_3 find yc at=$&t > /dev/null
meas tran swing_top find v(yc_p) at=$&t > /dev/null
meas tran swing_bottom find v(yc_n) at=$&t > /dev/null
echo "swing_top_v = $&swing_top"
echo "swing_bottom_v = $&swing_bottom"
echo "swing_start = $&swing_2"
echo "swing = $&swing_3"

* coefficient from the slope over cycles 8 and 9, g from the slopes over cycles 11 to 13 and 15 to 17
foreach cycle 7 9 10 13 14 17
  let t = (ramp + $cycle + 1.25)*period - 2n
  meas tran yc_$cycle find yc at=$&t > /dev/null
end
let coefficient = (yc_9 - yc_7)/2/0.2
let slope_plus = (yc_13 - yc_10)/3
let slope_minus = (yc_17 - yc_14)/3
let resonator_g = (slope_plus - slope_minus)/(4*rstep)
echo "coefficient_state = $&yc_7"
echo "coefficient = $&coefficient"
echo "g = $&resonator_g"
.endc
.end
