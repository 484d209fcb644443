* Clock generator
.subckt clockgen clk cls_off dc_test q ibias p1 p1b p1d p1db p2 p2b p2d p2db trk trkb ser serb dp dpb dn dnb smp smpb tst tstb cmp vdd vss

* Bias reference
xbias ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ takes the 5 uA, a 1 um unit mirrors 2.5 uA
cw_ibias ibias vss 10f $ wire estimate

* Clock input
xckn ckb clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, the gates below square the edge
xckp ckb clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, the gates below square the edge

* Gap delays
* Each phase may rise only after the other's bottom-plate copy has fallen, so the clock and
* that copy meet in one starved NAND. Its output drives gate capacitance alone, because a MIM
* capacitor there moved the gap past 5 ns at ss_cold, where the cap corner is high. Only one
* of the two stacks can conduct at a time, so they share one current source.
xgap gap_s ibias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ about 1.2 uA, sets the gap
xrise1pa u1 clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ fast precharge at the phase end
xrise1pb u1 p2db vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds only
xrise1na u1 p2db rise1_s vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch only, the source sets the rate
xrise1nb rise1_s clk gap_s vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch only, the source sets the rate
xrise2pa u2 ckb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ fast precharge at the phase end
xrise2pb u2 p1db vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds only
xrise2na u2 p1db rise2_s vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch only, the source sets the rate
xrise2nb rise2_s ckb gap_s vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch only, the source sets the rate

* Phase 1 drivers
xsh1n v1 u1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ its gate is the gap capacitor, LVT for the cold corner
xsh1p v1 u1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ its gate is the gap capacitor, LVT for the cold corner
xpd1bn p1b v1 vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ PMOS switch gates of two integrators and the p1 driver
xpd1bp p1b v1 vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ PMOS switch gates of two integrators and the p1 driver
xpd1n p1 p1b vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ NMOS switch gates of two integrators
xpd1p p1 p1b vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ NMOS switch gates of two integrators

* Phase 1 bottom-plate delay
xfall1p y1 p1b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ fast precharge
xfall1n y1 p1b fall1_s vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch only, the source sets the rate
xfall1i fall1_s ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 5 uA, sets the bottom-plate delay
xcfall1 y1 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ about 9 fF, sets the delay with the current
xsz1n z1 y1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ low threshold keeps the slow edge short when cold
xsz1p z1 y1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.26 l=0.35 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ low threshold keeps the slow edge short when cold
xpdd1n p1d z1 vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ NMOS bottom-plate switch gates, INT2's input switches among them
xpdd1p p1d z1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ NMOS bottom-plate switch gates, INT2's input switches among them
xpdd1bn p1db p1d vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ PMOS bottom-plate switch gates, INT2's input switches among them
xpdd1bp p1db p1d vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ PMOS bottom-plate switch gates, INT2's input switches among them

* Phase 2 drivers
xsh2n v2 u2 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ its gate is the gap capacitor, LVT for the cold corner
xsh2p v2 u2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ its gate is the gap capacitor, LVT for the cold corner
xpd2bn p2b v2 vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ PMOS switch gates of two integrators and the p2 driver
xpd2bp p2b v2 vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ PMOS switch gates of two integrators and the p2 driver
xpd2n p2 p2b vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ NMOS switch gates of two integrators
xpd2p p2 p2b vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ NMOS switch gates of two integrators

* Phase 2 bottom-plate delay
xfall2p y2 p2b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ fast precharge
xfall2n y2 p2b fall2_s vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch only, the source sets the rate
xfall2i fall2_s ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 5 uA, sets the bottom-plate delay
xcfall2 y2 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ about 9 fF, sets the delay with the current
xsz2n z2 y2 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ low threshold keeps the slow edge short when cold
xsz2p z2 y2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.26 l=0.35 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ low threshold keeps the slow edge short when cold
xpdd2n p2d z2 vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ NMOS bottom-plate switch gates and the DAC selects
xpdd2p p2d z2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ NMOS bottom-plate switch gates and the DAC selects
xpdd2bn p2db p2d vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ PMOS bottom-plate switch gates
xpdd2bp p2db p2d vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ PMOS bottom-plate switch gates

* Comparator clock
xcmpn cmp p2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ comparator clock, about 10 fF
xcmpp cmp p2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ comparator clock, about 10 fF

* Subphase clock
* sub is p1 or (clk and not p2), so it toggles only after a phase has fallen.
xsubna subb p1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xsubnb subb clk subb_s vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair at twice the width
xsubnc subb_s p2b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair at twice the width
xsubpa subb_t p1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ series pair at twice the width
xsubpb subb clk subb_t vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ series pair at twice the width
xsubpc subb p2b subb_t vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ series pair at twice the width
xsubn sub subb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drives five gates
xsubp sub subb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, drives five gates

* Subphase delay bias
* The delay takes one small leg from ibias, because gate capacitance added there slows
* the gap and bottom-plate stages. Its mirrors are repeated units, because the kit's models
* are binned by width, and one wider diode in another bin mirrored 1.5 times the current.
xdlyn pbias ibias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ about 1.2 uA, sets only the ramps' swing
xdlyp1 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ diode unit, five share the leg's current
xdlyp2 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ diode unit, five share the leg's current
xdlyp3 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ diode unit, five share the leg's current
xdlyp4 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ diode unit, five share the leg's current
xdlyp5 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ diode unit, five share the leg's current
xnbiasp1 nbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ feed unit, five set the sink's current
xnbiasp2 nbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ feed unit, five set the sink's current
xnbiasp3 nbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ feed unit, five set the sink's current
xnbiasp4 nbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ feed unit, five set the sink's current
xnbiasp5 nbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ feed unit, five set the sink's current
xnbias nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ diode, the same unit as the sink

* Subphase delay
* Each ramp is charged through the other phase and discharged from its own phase edge until
* it falls back through its detector's threshold, where a latch stops the sink. The charge
* balances every cycle, so t_e is 2/5 (the charger's current over the sink's) of the other
* phase, whatever the supply, the capacitor, the threshold or the detector's delay. The
* charger and the sink are steered, never switched off, so no channel charge spills onto a
* ramp at an edge. After power-up a ramp can start at vdd and its first discharge can fill
* a whole phase, and t_e is settled from the next cycle on.
xcharge1 feed pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ charger unit, two give 2/5 of the sink's current
xcharge2 feed pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ charger unit, two give 2/5 of the sink's current
xsink sink nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same unit as its diode
xdumpa dump_s discharge_a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ switch only, the sink sets the current
xdumpb sink discharge_b dump_s vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ switch only, the sink sets the current

* Ramp a, phase 1
* The latch holds the end of the subphase until the other phase resets it, because the
* discharge stops with the ramp at the detector's threshold, where the detector alone would
* hover. The ramp is charged again only in the other phase.
xfeeda ra sub feed vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ switch only, the charger sets the current
xdraina ra discharge_a sink vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch only, the sink sets the current
xcrampa ra vss sky130_fd_pr__cap_mim_m3_1 w=9 l=9 $ about 0.17 pF, sets only the swing, small enough for the first discharge after power-up
xtripa trip_a ra vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ detector, its threshold drops out of t_e
xtriploada trip_a pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ detector load, one unit, a fifth of the sink's current
xdonebana doneb_a trip_a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xdonebanb doneb_a done_a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xdonebapa doneb_a_s trip_a vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ series pair at twice the width
xdonebapb doneb_a done_a doneb_a_s vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ series pair at twice the width
xdoneana done_a subb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xdoneanb done_a doneb_a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xdoneapa done_a_s subb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ series pair at twice the width
xdoneapb done_a doneb_a done_a_s vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ series pair at twice the width
xdischana discharge_a subb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xdischanb discharge_a done_a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xdischapa discharge_a_s subb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ series pair at twice the width
xdischapb discharge_a done_a discharge_a_s vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ series pair at twice the width

* Ramp b, phase 2
xfeedb rb subb feed vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ switch only, the charger sets the current
xdrainb rb discharge_b sink vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch only, the sink sets the current
xcrampb rb vss sky130_fd_pr__cap_mim_m3_1 w=9 l=9 $ about 0.17 pF, sets only the swing, small enough for the first discharge after power-up
xtripb trip_b rb vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ detector, its threshold drops out of t_e
xtriploadb trip_b pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ detector load, one unit, a fifth of the sink's current
xdonebbna doneb_b trip_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xdonebbnb doneb_b done_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xdonebbpa doneb_b_s trip_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ series pair at twice the width
xdonebbpb doneb_b done_b doneb_b_s vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ series pair at twice the width
xdonebna done_b sub vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xdonebnb done_b doneb_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xdonebpa done_b_s sub vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ series pair at twice the width
xdonebpb done_b doneb_b done_b_s vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ series pair at twice the width
xdischbna discharge_b sub vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xdischbnb discharge_b done_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xdischbpa discharge_b_s sub vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ series pair at twice the width
xdischbpb discharge_b done_b discharge_b_s vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ series pair at twice the width

* Estimation detector
* The estimation subphase lasts while either ramp discharges, and always with cls_off.
xdetna estb discharge_a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xdetnb estb discharge_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xdetnc estb cls_off vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xdetpa det_s discharge_a vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ series triple at three times the width
xdetpb det_t discharge_b det_s vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ series triple at three times the width
xdetpc estb cls_off det_t vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ series triple at three times the width
xestn est estb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ squares the detector output for the select latch
xestp est estb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ squares the detector output for the select latch

* Subphase selects
* trkb and ser each wait for the other select to open, so trk and ser never overlap.
xtrkbna trkb est trkb_s vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ series pair at twice the width
xtrkbnb trkb_s serb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ series pair at twice the width
xtrkbpa trkb est vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ CLS switches of two integrators
xtrkbpb trkb serb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ CLS switches of two integrators
xtrkn trk trkb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ CLS switches of two integrators
xtrkp trk trkb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ CLS switches of two integrators
xserna ser est vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ CLS switches of two integrators
xsernb ser trk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ CLS switches of two integrators
xserpa ser_s est vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ series pair at twice the width
xserpb ser trk ser_s vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ series pair at twice the width
xserbn serb ser vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ CLS switches of two integrators
xserbp serb ser vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ CLS switches of two integrators

* DAC selects
* The held decision q drives the selects directly. Its series devices sit away from the output
* and its parallel devices are small, which keeps the output swing off the held node.
xdpbna dpb p2d dpb_s vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair at twice the width
xdpbnb dpb_s q vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair at twice the width
xdpbpa dpb p2d vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ DAC switch gates of two integrators
xdpbpb dpb q vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ holds only, light on the held node
xdpn dp dpb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ DAC switch gates of two integrators
xdpp dp dpb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ DAC switch gates of two integrators
xdnna dn p2db vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ DAC switch gates of two integrators
xdnnb dn q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds only
xdnpa dn_s q vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ series pair at twice the width
xdnpb dn p2db dn_s vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ series pair at twice the width
xdnbn dnb dn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ DAC switch gates of two integrators
xdnbp dnb dn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ DAC switch gates of two integrators

* Input and DC-test selects
xsmpna smp p1db vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ input switch gates
xsmpnb smp dc_test vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds only
xsmppa smp_s dc_test vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ series pair at twice the width
xsmppb smp p1db smp_s vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ series pair at twice the width
xsmpbn smpb smp vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ input switch gates
xsmpbp smpb smp vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ input switch gates
xtstbna tstb p1d tstb_s vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ series pair at twice the width
xtstbnb tstb_s dc_test vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ series pair at twice the width
xtstbpa tstb p1d vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ DC-test switch gates
xtstbpb tstb dc_test vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ holds only
xtstn tst tstb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ DC-test switch gates
xtstp tst tstb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ DC-test switch gates

* Wire loads
cw_p1 p1 vss 20f $ wire estimate
cw_p1b p1b vss 20f $ wire estimate
cw_p2 p2 vss 20f $ wire estimate
cw_p2b p2b vss 20f $ wire estimate
cw_p1d p1d vss 20f $ wire estimate
cw_p1db p1db vss 20f $ wire estimate
cw_p2d p2d vss 20f $ wire estimate
cw_p2db p2db vss 20f $ wire estimate
cw_trk trk vss 20f $ wire estimate
cw_trkb trkb vss 20f $ wire estimate
cw_ser ser vss 20f $ wire estimate
cw_serb serb vss 20f $ wire estimate
cw_dp dp vss 20f $ wire estimate
cw_dpb dpb vss 20f $ wire estimate
cw_dn dn vss 20f $ wire estimate
cw_dnb dnb vss 20f $ wire estimate
cw_smp smp vss 20f $ wire estimate
cw_smpb smpb vss 20f $ wire estimate
cw_tst tst vss 20f $ wire estimate
cw_tstb tstb vss 20f $ wire estimate
cw_cmp cmp vss 10f $ wire estimate
cw_ra ra vss 3f $ wire estimate
cw_rb rb vss 3f $ wire estimate
cw_sub sub vss 3f $ wire estimate
cw_subb subb vss 3f $ wire estimate
cw_ckb ckb vss 3f $ wire estimate
cw_est est vss 3f $ wire estimate
cw_z1 z1 vss 3f $ wire estimate
cw_z2 z2 vss 3f $ wire estimate
.ends clockgen
