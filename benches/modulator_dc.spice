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
* Damp the trapezoidal rule. Plain trapezoidal steps flipped the SR latch a few times in
* every 400 cycles while the comparator reset; the post prints unstable_cycles to show it.
.option xmu=0.45
.tran {period/8} {tstop}
.control
set wr_singlescale
set wr_vecnames
save v(clk) v(dout) v(inp_s) v(inn_s) v(vrefp_s) v(vrefn_s) i(vsup)
run

* power over the measured cycles, less the bench reference and clock
meas tran supply_a avg i(vsup) from=$&tfrom to=$&tend > /dev/null
let power_mw = -supply_a*supply*1e3
echo "power_mw = $&power_mw"

* bitstream table for the post script
linearize v(clk) v(dout) v(inp_s) v(inn_s) v(vrefp_s) v(vrefn_s)
let xin = v(inp_s) - v(inn_s)
let fs = v(vrefp_s) - v(vrefn_s)
wrdata modulator_dc.txt v(clk) v(dout) xin fs
rusage time
.endc
.end
