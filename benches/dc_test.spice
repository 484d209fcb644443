Modulator DC test count
* dc_test high from the end of the supply ramp: 40 cycles to settle and the 160-cycle sinc2 window
* The whole count (64 cycles to settle and 1,024 counted) runs with cycles=1088 (make dc-test-count).
.include "$ROOT/circuit/modulator.spice"
.param period=390.625n ramp=8 cycles=200 settle=40
.param tstop={(ramp+cycles+0.5)*period}
.include "$ROOT/benches/modulator_fixture.spice"

* signal pins idle at common mode
vinp inp_s 0 pwl(0 0 {ramp*period} {vdd/2})
vinn inn_s 0 pwl(0 0 {ramp*period} {vdd/2})
vdct dct_s 0 pwl(0 0 {ramp*period} 0 {ramp*period+1n} {vdd})

.csparam tfrom={(ramp+settle+0.25)*period}
.csparam tend={tstop}
* Solver settings
* The same as the DC-gain bench, whose deck gives the reasons.
.param max_step=3n
.option klu method=gear trtol=25 bypass=1
.tran {period/8} {tstop} 0 {max_step}
.control
set wr_singlescale
set wr_vecnames
save v(clk) v(dout) v(dc_test) v(vcm) v(xmod.xint1.sump) v(xmod.xint1.sumn)
run

* summing-node common mode of the first integrator
let sum_cm = (v(xmod.xint1.sump) + v(xmod.xint1.sumn))/2
meas tran sum_cm_v avg sum_cm from=$&tfrom to=$&tend > /dev/null
meas tran vcm_v avg v(vcm) from=$&tfrom to=$&tend > /dev/null
let sum_cm_error_mv = abs(sum_cm_v - vcm_v)*1e3
echo "sum_cm_v = $&sum_cm_v"
echo "sum_cm_error_mv = $&sum_cm_error_mv"

* bitstream table for the post script, at every time point so that no glitch is lost
wrdata dc_test.txt v(clk) v(dout) v(dc_test)
rusage time
shell python3 $ROOT/scripts/bench_cpu.py
.endc
.end
