Modulator DC gain, offset and power
* +0.25 FS for 200 cycles, then -0.25 FS for 200 cycles, from a supply ramp
.include "$ROOT/circuit/modulator.spice"
.param period=390.625n ramp=8 swing=0.1
.param tswitch={(ramp+200)*period} tstop={(ramp+400.5)*period}
.include "$ROOT/benches/modulator_fixture.spice"

* differential input
vinp inp_s 0 pwl(0 0 {ramp*period} {vdd/2+swing} {tswitch} {vdd/2+swing} {tswitch+1n} {vdd/2-swing})
vinn inn_s 0 pwl(0 0 {ramp*period} {vdd/2-swing} {tswitch} {vdd/2-swing} {tswitch+1n} {vdd/2+swing})
vdct dct_s 0 0

.csparam tfrom={(ramp+40.25)*period}
.csparam tend={tstop}
.csparam supply={vdd}
* Solver settings
* Gear with a step limit. Trapezoidal steps of up to 15 ns in the quiet part of phase 2 jumped
* the comparator's SR latch and the subphase latches when the slow ramp detector switched, and a damped
* trapezoidal rule (xmu=0.45) bleeds charge from the integrators in proportion to the step.
* trtol=25 and a 3 ns limit let the steps at the phase edges and in the quiet parts grow, for
* about 43 % fewer Newton iterations than the default trtol and 2 ns. Over 40 cycles at tt the
* first integrator's held state then stayed within 0.51 mV (0.06 % of full scale) of a run at
* reltol=1e-4 and 0.5 ns, against 0.57 mV at trtol=20 in the same window.
* bypass=1 skips a device's evaluation while its terminal voltages move less than the tolerance,
* for about 24 % less CPU time. On the charge-balance clock generator, over 40 cycles at tt, the
* first integrator stayed within 0.16 mV of a run at reltol=1e-4 and 0.5 ns until the first bit
* that parted (cycle 9 for both), against 0.34 mV without bypass.
* The model bench edits the sequence and trtol lines of this deck for its own DC run.
.param max_step=3n
.option klu method=gear trtol=25 bypass=1
.tran {period/8} {tstop} 0 {max_step}
.control
set wr_singlescale
set wr_vecnames
save v(clk) v(dout) v(inp_s) v(inn_s) v(vrefp_s) v(vrefn_s) i(vsup) v(xmod.q) v(xmod.cmp)
run

* power over the measured cycles, less the bench reference and clock
meas tran supply_a avg i(vsup) from=$&tfrom to=$&tend > /dev/null
let power_mw = -supply_a*supply*1e3
echo "power_mw = $&power_mw"

* bitstream table for the post script, at every time point so that no glitch is lost
let xin = v(inp_s) - v(inn_s)
let fs = v(vrefp_s) - v(vrefn_s)
wrdata modulator_dc.txt v(clk) v(dout) xin fs v(xmod.q) v(xmod.cmp)
rusage time
shell python3 $ROOT/scripts/bench_cpu.py
.endc
.end
