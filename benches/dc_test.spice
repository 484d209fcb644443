Modulator DC test count
* dc_test high from the end of the supply ramp, 1,088 cycles: 64 to settle and 1,024 counted
.include "$ROOT/circuit/modulator.spice"
.param period=390.625n ramp=8 tstop={(ramp+1088.5)*period}
.include "$ROOT/benches/modulator_fixture.spice"

* signal pins idle at common mode
vinp inp_s 0 pwl(0 0 {ramp*period} {vdd/2})
vinn inn_s 0 pwl(0 0 {ramp*period} {vdd/2})
vdct dct_s 0 pwl(0 0 {ramp*period} 0 {ramp*period+1n} {vdd})

.csparam tfrom={(ramp+64.25)*period}
.csparam tend={tstop}
.csparam supply={vdd}
* Damp the trapezoidal rule. Plain trapezoidal steps flipped the SR latch a few times in
* every 400 cycles while the comparator reset; the post prints unstable_cycles to show it.
.option xmu=0.45
.tran {period/8} {tstop}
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

* bitstream table for the post script
linearize v(clk) v(dout) v(dc_test)
wrdata dc_test.txt v(clk) v(dout) v(dc_test)
rusage time
.endc
.end
