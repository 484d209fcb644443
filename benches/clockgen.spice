Clock generator timing with both integrators' gate loads
* The decision q is high in cycle 2 and low in cycle 3, and dc_test is low in cycle 2 and
* high in cycle 3, so every select switches once in the two measured cycles. cls_off rises
* late in cycle 3 and holds trk through cycle 4.
.param period=390.625n
.param tstop={5.25*period+10n}

* supply, bias and mode pins
vsup vdd 0 {vdd}
vmid mid 0 {vdd/2}
ibc vdd ibc 5u
vclk clk_s 0 pulse(0 {vdd} {0.25*period} 1n 1n {period/2-1n} {period})
rclk clk_s clk 50
vq q_s 0 pwl(0 0 {2.25*period+20n} 0 {2.25*period+21n} {vdd} {3.25*period+20n} {vdd} {3.25*period+21n} 0)
rq q_s q 1k
vdct dct_s 0 pwl(0 0 {2.9*period} 0 {2.9*period+1n} {vdd})
rdct dct_s dc_test 1k
vcls cls_s 0 pwl(0 0 {4*period} 0 {4*period+1n} {vdd})
rcls cls_s cls_off 1k

xcg clk cls_off dc_test q ibc p1 p1b p1d p1db p2 p2b p2d p2db trk trkb ser serb dp dpb dn dnb smp smpb tst tstb cmp vdd 0 clockgen

* Switch gates of both integrators
* Each device stands for every switch on one net, with the switches' widths summed and their
* channels on mid-supply. The second integrator's input switches sit on p1d and p1db.
xlp1 mid p1 mid 0 sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ top-plate and OTA switches
xlp1h mid p1 mid 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ decision hold switch
xlp1b mid p1b mid vdd sky130_fd_pr__pfet_01v8_lvt w=36 l=0.35 ad=10.44 as=10.44 pd=72.58 ps=72.58 $ top-plate and OTA switches
xlp1bh mid p1b mid vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ decision hold switch
xlp2 mid p2 mid 0 sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ top-plate and OTA switches
xlp2b mid p2b mid vdd sky130_fd_pr__pfet_01v8_lvt w=36 l=0.35 ad=10.44 as=10.44 pd=72.58 ps=72.58 $ top-plate and OTA switches
xlp1d mid p1d mid 0 sky130_fd_pr__nfet_01v8_lvt w=9.68 l=0.15 ad=2.807 as=2.807 pd=20.03 ps=20.03 $ resonator and second input switches
xlp1db mid p1db mid vdd sky130_fd_pr__pfet_01v8_lvt w=17.68 l=0.35 ad=5.127 as=5.127 pd=36.03 ps=36.03 $ resonator and second input switches
xlp2d mid p2d mid 0 sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ resonator switches
xlp2db mid p2db mid vdd sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ resonator switches
xltrk mid trk mid 0 sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ direct and track switches
xltrkb mid trkb mid vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=0.35 ad=18.56 as=18.56 pd=128.58 ps=128.58 $ direct and track switches
xlser mid ser mid 0 sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ series switches
xlserb mid serb mid vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ series switches
xldp mid dp mid 0 sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ DAC switches
xldpb mid dpb mid vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ DAC switches
xldn mid dn mid 0 sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ DAC switches
xldnb mid dnb mid vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ DAC switches
xlsmp mid smp mid 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ first input switches
xlsmpb mid smpb mid vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ first input switches
xltst mid tst mid 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ DC-test switches
xltstb mid tstb mid vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ DC-test switches

* Comparator clock gates
xlcmpn mid cmp mid 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tail
xlcmpp mid cmp mid vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ four reset devices

.csparam period={period}
.csparam tstop={tstop}
.csparam supply={vdd}
.tran 0.1n {tstop} 0 0.2n
.control
save v(clk) v(p1) v(p1b) v(p1d) v(p1db) v(p2) v(p2b) v(p2d) v(p2db) v(trk) v(trkb) v(ser) v(serb)
+ v(dp) v(dpb) v(dn) v(dnb) v(smp) v(smpb) v(tst) v(tstb)
run
let half = supply/2
let low = supply*0.1
let high = supply*0.9

* Measure gaps, bottom-plate delays and t_e in cycle 2
let start = 2.25*period - 10n
let middle = 2.75*period - 10n
meas tran p2_fall when v(p2)=$&half fall=1 td=$&start > /dev/null
meas tran p1_rise when v(p1)=$&half rise=1 td=$&start > /dev/null
meas tran p2d_fall when v(p2d)=$&half fall=1 td=$&start > /dev/null
meas tran p1_fall when v(p1)=$&half fall=1 td=$&middle > /dev/null
meas tran p2_rise when v(p2)=$&half rise=1 td=$&middle > /dev/null
meas tran p1d_fall when v(p1d)=$&half fall=1 td=$&middle > /dev/null
meas tran trk1_rise when v(trk)=$&half rise=1 td=$&start > /dev/null
meas tran trk1_fall when v(trk)=$&half fall=1 td=$&start > /dev/null
meas tran trk2_rise when v(trk)=$&half rise=1 td=$&middle > /dev/null
meas tran trk2_fall when v(trk)=$&half fall=1 td=$&middle > /dev/null
let gap_ns = (p1_rise - p2_fall)*1e9
echo "gap_ns = $&gap_ns"
let gap_ns = (p2_rise - p1_fall)*1e9
echo "gap_ns = $&gap_ns"
let te_ns = (trk1_fall - trk1_rise)*1e9
echo "te_ns = $&te_ns"
let te_ns = (trk2_fall - trk2_rise)*1e9
echo "te_ns = $&te_ns"
let bottom_plate_ns = (p2d_fall - p2_fall)*1e9
echo "bottom_plate_ns = $&bottom_plate_ns"
let bottom_plate_ns = (p1d_fall - p1_fall)*1e9
echo "bottom_plate_ns = $&bottom_plate_ns"

* Check that trk rises only after the phase before has fallen
let trk_lead_ns = (trk1_rise - p2_fall)*1e9
echo "trk_lead_ns = $&trk_lead_ns"
let trk_lead_ns = (trk2_rise - p1_fall)*1e9
echo "trk_lead_ns = $&trk_lead_ns"

* Find the slowest switch-gate edge, 10 to 90 percent
* The last four nets switch in cycle 3, with q low and dc_test high.
let slowest_edge_ns = 0
let index = 0
foreach net p1 p1b p1d p1db p2 p2b p2d p2db trk trkb ser serb dp dpb smp smpb dn dnb tst tstb
  let from = start
  if index >= 16
    let from = start + period
  end
  let index = index + 1
  meas tran edge_rise trig v($net) val=$&low rise=1 td=$&from targ v($net) val=$&high rise=1 td=$&from > /dev/null
  meas tran edge_fall trig v($net) val=$&high fall=1 td=$&from targ v($net) val=$&low fall=1 td=$&from > /dev/null
  let edge_ns = edge_rise*1e9
  if edge_ns > slowest_edge_ns
    let slowest_edge_ns = edge_ns
  end
  let edge_ns = edge_fall*1e9
  if edge_ns > slowest_edge_ns
    let slowest_edge_ns = edge_ns
  end
  let rise_ns = edge_rise*1e9
  let fall_ns = edge_fall*1e9
  echo "$net rise and fall (ns): $&rise_ns $&fall_ns"
end
echo "slowest_edge_ns = $&slowest_edge_ns"

* Check that trk stays high with cls_off
let from = 4*period + 20n
meas tran trk_min min v(trk) from=$&from to=$&tstop > /dev/null
let cls_off_trk_min = trk_min/supply
echo "cls_off_trk_min = $&cls_off_trk_min"
rusage time
shell python3 $ROOT/scripts/bench_cpu.py
.endc
.end
