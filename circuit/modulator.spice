* Second-order CLS delta-sigma modulator
.subckt modulator inp inn vrefp vrefn vcm ibias clk cls_off dc_test dout vdd vss

* bias input, 10 uA into the pin
xbi ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ long for matching, 0.12 V overdrive

* turn to PMOS at half the current
xbt pbias ibias vss vss sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ half of the input device, 5 uA
xbp pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ lvt and wide, so the mirrors keep headroom at ss_cold

* block currents, scaled from the 5 uA diode
xb1 ib1 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ first OTA, 10 uA
xb2 ib2 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ second OTA, 5 uA, loaded by the comparator alone
xbc ibc pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ clock generator delays, 5 uA

* loop filter, resonator crossed from the second output into the first
xint1 inp inn y2n y2p y1p y1n vrefp vrefn vcm ib1 p1 p1b p1d p1db p2 p2b p2d p2db trk trkb ser serb dp dpb dn dnb smp smpb tst tstb vdd vss integrator
xint2 y1p y1n vcm vcm y2p y2n vrefp vrefn vcm ib2 p1 p1b p1d p1db p2 p2b p2d p2db trk trkb ser serb dp dpb dn dnb p1d p1db vss vdd vdd vss integrator

* quantizer and phases
xcmp y2p y2n cmp q qb vdd vss comparator
xclk clk cls_off dc_test qh ibc p1 p1b p1d p1db p2 p2b p2d p2db trk trkb ser serb dp dpb dn dnb smp smpb tst tstb cmp vdd vss clockgen

* hold the decision for the DAC selects and dout
xholdn q p1 qh vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ sampled node with no regenerative loop, so no solver step can flip it, and it holds far longer than a half period
xholdp q p1b qh vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ complement of xholdn

* output buffer
xo1n qo qh vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xo1p qo qh vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xo2n dout qo vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the pin
xo2p dout qo vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* wire estimates
cw_y1p y1p vss 20f
cw_y1n y1n vss 20f
cw_y2p y2p vss 20f
cw_y2n y2n vss 20f
cw_q q vss 5f
cw_qh qh vss 10f
cw_ib1 ib1 vss 10f
cw_ib2 ib2 vss 10f
cw_ibc ibc vss 10f
cw_pbias pbias vss 20f
.ends modulator
