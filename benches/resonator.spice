Integrator resonator coefficient
* Zero net signal charge (x = +FS with dp every cycle), then the resonator input
* at +0.4 V and -0.4 V differential for 24 cycles each. g is the change of the
* per-cycle slope over the change of the resonator input.
.param period=390.625n ramp=8 hold=24 rstep=0.2
.param tplus={(ramp+hold)*period} tminus={(ramp+2*hold)*period} tstop={(ramp+3*hold)*period+10n}

* supply, references and bias ramp up together
vsup vdd 0 pwl(0 0 {ramp*period} {vdd})
vcm_src vcm_s 0 pwl(0 0 {ramp*period} {vdd/2})
vrp_src vrefp_s 0 pwl(0 0 {ramp*period} {vdd/2+0.4})
vrn_src vrefn_s 0 pwl(0 0 {ramp*period} {vdd/2-0.4})
rcm vcm_s vcm 50
rrp vrefp_s vrefp 50
rrn vrefn_s vrefn 50
ib1 vdd ib1 pwl(0 0 {ramp*period} 10u)
ib2 vdd ib2 pwl(0 0 {ramp*period} 5u)

* decision held high, so dp follows p2d
vq q_s 0 pwl(0 0 {ramp*period} {vdd})
rq q_s q 1k

* signal at +FS, resonator input stepped
vinp inp_s 0 pwl(0 0 {ramp*period} {vdd/2+0.4})
vinn inn_s 0 pwl(0 0 {ramp*period} {vdd/2-0.4})
rinp inp_s inp 100
rinn inn_s inn 100
vrsp resp_s 0 pwl(0 0 {ramp*period} {vdd/2} {tplus} {vdd/2} {tplus+1n} {vdd/2+rstep} {tminus} {vdd/2+rstep} {tminus+1n} {vdd/2-rstep})
vrsn resn_s 0 pwl(0 0 {ramp*period} {vdd/2} {tplus} {vdd/2} {tplus+1n} {vdd/2-rstep} {tminus} {vdd/2-rstep} {tminus+1n} {vdd/2+rstep})
rrsp resp_s resp 100
rrsn resn_s resn 100

* phases
.include "$ROOT/benches/phases.spice"

* integrator under test, loaded by the next stage
xdut inp inn resp resn yp yn vrefp vrefn vcm ib1 p1 p1b p1d p1db p2 p2b p2d p2db trk trkb ser serb dp dpb dn dnb smp smpb tst tstb vdd 0 integrator
xload yp yn vcm vcm zp zn vrefp vrefn vcm ib2 p1 p1b p1d p1db p2 p2b p2d p2db trk trkb ser serb dp dpb dn dnb p1d p1db 0 vdd vdd 0 integrator

.csparam period={period}
.csparam ramp={ramp}
.csparam hold={hold}
.csparam rstep={rstep}
.tran {period/8} {tstop}
.control
save v(yp) v(yn)
run
let y = v(yp) - v(yn)

* state at the end of phase 2, just before the clock rises
let first = 4
let last = hold - 1
let t = (ramp + first + 0.25)*period - 2n
meas tran y0a find y at=$&t > /dev/null
let t = (ramp + last + 0.25)*period - 2n
meas tran y0b find y at=$&t > /dev/null
let t = (ramp + hold + first + 0.25)*period - 2n
meas tran ypa find y at=$&t > /dev/null
let t = (ramp + hold + last + 0.25)*period - 2n
meas tran ypb find y at=$&t > /dev/null
let t = (ramp + 2*hold + first + 0.25)*period - 2n
meas tran yna find y at=$&t > /dev/null
let t = (ramp + 2*hold + last + 0.25)*period - 2n
meas tran ynb find y at=$&t > /dev/null

* slopes per cycle
let cycles = last - first
let slope_zero = (y0b - y0a)/cycles
let slope_plus = (ypb - ypa)/cycles
let slope_minus = (ynb - yna)/cycles
let resonator_g = (slope_plus - slope_minus)/(4*rstep)
let drift_uv = slope_zero*1e6
echo "g = $&resonator_g"
echo "zero_input_drift_uv = $&drift_uv"
rusage time
shell python3 $ROOT/scripts/bench_cpu.py
.endc
.end
