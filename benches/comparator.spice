* Comparator decision, hysteresis and kickback

.param period=390.625n

* supply the comparator and the drivers
vsupply vdd 0 {vdd}
vdrive vdrive 0 {vdd}

* drive clk like the clock generator
vclock clockin 0 pulse({vdd} 0 {period/2-0.5n} 1n 1n {period/2-1n} {period})
xdrivern clk clockin 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdriverp clk clockin vdrive vdrive sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
cw_clk clk 0 5f $ wire estimate

* step the differential input (mV)
* 10, -1, 1, -1, 1, 10 x5, -1, -10 x5, 1, 400 x5, -1, -400 x5, 1, -1
* Each step ramps over 100 ns in the middle of the reset phase, away from the clock edges where kickback is taken.
vcommon common 0 {vdd/2}
vdiffp sourcep common pwl(
+ 0.0n 5m 430.6n 5m 530.6n -0.5m 821.2n -0.5m 921.2n 0.5m 1211.9n 0.5m
+ 1311.9n -0.5m 1602.5n -0.5m 1702.5n 0.5m 1993.1n 0.5m 2093.1n 5m 3946.2n 5m
+ 4046.2n -0.5m 4336.9n -0.5m 4436.9n -5m 6290.0n -5m 6390.0n 0.5m 6680.6n 0.5m
+ 6780.6n 200m 8633.8n 200m 8733.8n -0.5m 9024.4n -0.5m 9124.4n -200m 10977.5n -200m
+ 11077.5n 0.5m 11368.1n 0.5m 11468.1n -0.5m)
vdiffn common sourcen pwl(
+ 0.0n 5m 430.6n 5m 530.6n -0.5m 821.2n -0.5m 921.2n 0.5m 1211.9n 0.5m
+ 1311.9n -0.5m 1602.5n -0.5m 1702.5n 0.5m 1993.1n 0.5m 2093.1n 5m 3946.2n 5m
+ 4046.2n -0.5m 4336.9n -0.5m 4436.9n -5m 6290.0n -5m 6390.0n 0.5m 6680.6n 0.5m
+ 6780.6n 200m 8633.8n 200m 8733.8n -0.5m 9024.4n -0.5m 9124.4n -200m 10977.5n -200m
+ 11077.5n 0.5m 11368.1n 0.5m 11468.1n -0.5m)

* stand in for the integrator output
rsourcep sourcep inp 100
rsourcen sourcen inn 100
xholdp inp 0 sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47 $ 2 pF CLS capacitor
xholdn inn 0 sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47 $ 2 pF CLS capacitor

* place the comparator
xcomparator inp inn clk q qb vdd 0 comparator

* load q like the clock generator
* Load qb like q as well, to keep the latch symmetric.
xloadqn qload q 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xloadqp qload q vdrive vdrive sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xloadqbn qbload qb 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xloadqbp qbload qb vdrive vdrive sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
cw_q q 0 10f $ wire estimate
cw_qb qb 0 10f $ wire estimate

* Tighten reltol, because the default tolerance on a 1.8 V node is larger than the 1 mV input and lets integration
* error decide the latch (it gave wrong decisions here). Gear also removes the trapezoidal ringing at the latch edges.
.option method=gear reltol=1e-5

* simulate 30 cycles
.save v(vdd) v(clk) v(q) v(inp) v(inn) v(sourcep) v(sourcen) i(vsupply)
.tran 0.2n {30*period+period/2-2n}

.control
run

* set up the check
* Put negative values in parentheses, or compose reads 10 -1 as one value 9.
compose sequence values 10 (-1) 1 (-1) 1 10 10 10 10 10 (-1) (-10) (-10) (-10) (-10) (-10) 1 400 400 400 400 400 (-1) (-400) (-400) (-400) (-400) (-400) 1 (-1)
let period = 390.625e-9
let cycles = length(sequence)
let half = v(vdd)[0]/2
let clocklow = v(clk) lt half
let qlow = v(q) lt half
let qhigh = v(q) gt half
let decision = 0
let wrongs = 0
echo "checking $&cycles cycles"

* check every cycle
* Take the decision time as the time q stays on its old side in the window, less the same for clk.
* Unlike a crossing search, this integral cannot fail.
* Send every meas to /dev/null, because its own name = value line would be read as a figure.
let k = 0
while k < cycles
  let input = sequence[k]
  let evaluated = k*period + period - 5e-9
  let held = (k + 1)*period + period/2 - 5e-9
  meas tran qevaluated find v(q) at=$&evaluated > /dev/null
  meas tran qheld find v(q) at=$&held > /dev/null
  let expected = input gt 0
  let errors = ((qevaluated gt half) ne expected) + ((qheld gt half) ne expected)
  if errors > 0
    let wrongs = wrongs + 1
  end
  if abs(input) < 2
    let start = k*period + period/2 - 10e-9
    let stop = start + 150e-9
    meas tran clockwait integ clocklow from=$&start to=$&stop > /dev/null
    if input > 0
      meas tran qwait integ qlow from=$&start to=$&stop > /dev/null
    else
      meas tran qwait integ qhigh from=$&start to=$&stop > /dev/null
    end
    let delay = qwait - clockwait
    if delay > decision
      let decision = delay
    end
    let shown = delay*1e9
    echo "cycle $&k input $&input mV: q $&qevaluated V evaluated, $&qheld V held, decision in $&shown ns"
  else
    echo "cycle $&k input $&input mV: q $&qevaluated V evaluated, $&qheld V held"
  end
  let k = k + 1
end

* take kickback near the clock edges
let phase = time - floor(time/period)*period
let quiet = ((phase lt 35e-9) + (phase gt 145e-9))*(time gt 150e-9)
let kickp = vecmax(abs(v(inp) - v(sourcep))*quiet)
let kickn = vecmax(abs(v(inn) - v(sourcen))*quiet)

* average the supply after the first cycle
let finish = cycles*period
meas tran supply avg i(vsupply) from=$&period to=$&finish > /dev/null

* report figures
let decision_ns = decision*1e9
let wrong_decisions = wrongs
let kickback_mv = 1e3*kickp
if kickn > kickp
  let kickback_mv = 1e3*kickn
end
let supply_ua = -1e6*supply
print decision_ns
print wrong_decisions
print kickback_mv
print supply_ua
rusage time
shell python3 $ROOT/scripts/bench_cpu.py
.endc
