* Clock generator
.subckt clockgen clk cls_off dc_test q ibias p1 p1b p1d p1db p2 p2b p2d p2db trk trkb ser serb dp dpb dn dnb smp smpb tst tstb cmp vdd vss

* Bias reference
xbias1 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two units take the 5 uA, one unit mirrors 2.5 uA
xbias2 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two units take the 5 uA, one unit mirrors 2.5 uA
cw_ibias ibias vss 10f $ wire estimate

* Clock input
xckan ckb clk vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ sharpens the input edge
xckap ckb clk vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ sharpens the input edge
xckcn ck ckb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ feeds the latch and the delay line
xckcp ck ckb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ feeds the latch and the delay line

* Non-overlapping latch
* Each phase may rise only after the other's bottom-plate copy has fallen.
xlat1na a1 ckb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drives one stage
xlat1nb a1 p2d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drives one stage
xlat1pa lat1_s ckb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair at twice the width
xlat1pb a1 p2d lat1_s vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair at twice the width
xlat2na a2 ck vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drives one stage
xlat2nb a2 p1d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drives one stage
xlat2pa lat2_s ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair at twice the width
xlat2pb a2 p1d lat2_s vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair at twice the width

* Phase 1 delays and drivers
* Each starved stage holds back one edge, the rise of the phase (the gap) or the fall
* of its bottom-plate copy. The gap stage drives gate capacitance alone, because a MIM
* capacitor there moved the gap past 5 ns at ss_cold, where the cap corner is high.
xrise1p u1 a1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ fast precharge
xrise1n u1 a1 rise1_s vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch only, the source sets the rate
xrise1i1 rise1_s ibias vss vss sky130_fd_pr__nfet_01v8 w=0.55 l=2 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 $ about 1.4 uA, sets the gap
xsh1n v1 u1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ its gate is the gap capacitor, LVT for the cold corner
xsh1p v1 u1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ its gate is the gap capacitor, LVT for the cold corner
xsw1n w1 v1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xsw1p w1 v1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
xpd1bn p1b v1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ PMOS switch gates of two integrators
xpd1bp p1b v1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ PMOS switch gates of two integrators
xpd1n p1 w1 vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ NMOS switch gates of two integrators
xpd1p p1 w1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ NMOS switch gates of two integrators
xfall1p y1 w1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ fast precharge
xfall1n y1 w1 fall1_s vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch only, the source sets the rate
xfall1i1 fall1_s ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two units, 5 uA, set the bottom-plate delay
xfall1i2 fall1_s ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two units, 5 uA, set the bottom-plate delay
xcfall1 y1 vss sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75 $ about 7 fF, 1.2 to 1.8 ns over corners
xsz1n z1 y1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ low threshold keeps the slow edge short when cold
xsz1p z1 y1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.26 l=0.35 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ low threshold keeps the slow edge short when cold
xsk1n k1 z1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xsk1p k1 z1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
xpdd1n p1d z1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ NMOS bottom-plate switch gates
xpdd1p p1d z1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ NMOS bottom-plate switch gates
xpdd1bn p1db k1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ PMOS bottom-plate switch gates
xpdd1bp p1db k1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ PMOS bottom-plate switch gates

* Phase 2 delays and drivers
xrise2p u2 a2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ fast precharge
xrise2n u2 a2 rise2_s vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch only, the source sets the rate
xrise2i1 rise2_s ibias vss vss sky130_fd_pr__nfet_01v8 w=0.55 l=2 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 $ about 1.4 uA, sets the gap
xsh2n v2 u2 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ its gate is the gap capacitor, LVT for the cold corner
xsh2p v2 u2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ its gate is the gap capacitor, LVT for the cold corner
xsw2n w2 v2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xsw2p w2 v2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
xpd2bn p2b v2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ PMOS switch gates of two integrators
xpd2bp p2b v2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ PMOS switch gates of two integrators
xpd2n p2 w2 vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ NMOS switch gates of two integrators
xpd2p p2 w2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ NMOS switch gates of two integrators
xfall2p y2 w2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ fast precharge
xfall2n y2 w2 fall2_s vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch only, the source sets the rate
xfall2i1 fall2_s ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two units, 5 uA, set the bottom-plate delay
xfall2i2 fall2_s ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two units, 5 uA, set the bottom-plate delay
xcfall2 y2 vss sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75 $ about 7 fF, 1.2 to 1.8 ns over corners
xsz2n z2 y2 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ low threshold keeps the slow edge short when cold
xsz2p z2 y2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.26 l=0.35 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ low threshold keeps the slow edge short when cold
xsk2n k2 z2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xsk2p k2 z2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
xpdd2n p2d z2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ NMOS bottom-plate switch gates
xpdd2p p2d z2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ NMOS bottom-plate switch gates
xpdd2bn p2db k2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ PMOS bottom-plate switch gates
xpdd2bp p2db k2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ PMOS bottom-plate switch gates

* Comparator clock
xcmpan cmp_x w2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xcmpap cmp_x w2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
xcmpbn cmp cmp_x vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ comparator clock, about 10 fF
xcmpbp cmp cmp_x vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ comparator clock, about 10 fF

* Subphase clock
* c toggles when either phase falls, so a subphase edge never comes before the phase edge.
xlast2na lastb p2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xlast2nb lastb last vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xlast2pa last2_s p2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair at twice the width
xlast2pb lastb last last2_s vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair at twice the width
xlast1na last p1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xlast1nb last lastb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xlast1pa last1_s p1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair at twice the width
xlast1pb last lastb last1_s vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair at twice the width
xgap2na gap2k last gap2_s vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair at twice the width
xgap2nb gap2_s p2b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair at twice the width
xgap2pa gap2k last vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
xgap2pb gap2k p2b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
xsubna c p1b sub_s vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair at twice the width
xsubnb sub_s gap2k vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair at twice the width
xsubpa c p1b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
xsubpb c gap2k vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
xsubbn cb c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xsubbp cb c vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum

* Subphase delay line
* Each ramp delays one edge of c by t_e, so the two in series delay both.
xrampap ra c vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ fast precharge
xrampan ra c rampa_s vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch only, the source sets the rate
xrampai1 rampa_s ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2.5 uA into the ramp capacitor
xcrampa ra vss sky130_fd_pr__cap_mim_m3_1 w=8.96 l=8.96 $ 0.17 pF, t_e of about 80 ns
xdetan qa ra vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel keeps the slow ramp's crossover current small
xdetap qa ra vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ long channel keeps the slow ramp's crossover current small
xsqan da qa vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ squares the detector output
xsqap da qa vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ squares the detector output
xrampbp rb da vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ fast precharge
xrampbn rb da rampb_s vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch only, the source sets the rate
xrampbi1 rampb_s ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2.5 uA into the ramp capacitor
xcrampb rb vss sky130_fd_pr__cap_mim_m3_1 w=8.96 l=8.96 $ 0.17 pF, t_e of about 80 ns
xdetbn qb rb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel keeps the slow ramp's crossover current small
xdetbp qb rb vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ long channel keeps the slow ramp's crossover current small
xsqbn cd qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ squares the detector output
xsqbp cd qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ squares the detector output
xdlybn cdb cd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xdlybp cdb cd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum

* Subphase split
* trk is high for t_e after every edge of c, and always with cls_off.
xxorna1 tr c xor_sa vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ exclusive OR of the clock and its delayed copy
xxorna2 xor_sa cd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ exclusive OR of the clock and its delayed copy
xxornb1 tr cb xor_sb vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ exclusive OR of the clock and its delayed copy
xxornb2 xor_sb cdb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ exclusive OR of the clock and its delayed copy
xxorpa1 xor_t c vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ exclusive OR of the clock and its delayed copy
xxorpa2 xor_t cd vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ exclusive OR of the clock and its delayed copy
xxorpb1 tr cb xor_t vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ exclusive OR of the clock and its delayed copy
xxorpb2 tr cdb xor_t vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ exclusive OR of the clock and its delayed copy
xclsna tn tr vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xclsnb tn cls_off vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xclspa cls_s tr vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair at twice the width
xclspb tn cls_off cls_s vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair at twice the width
xtrdn td tn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xtrdp td tn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
xlattrkna tk tn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xlattrknb tk ser vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xlattrkpa lattrk_s tn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair at twice the width
xlattrkpb tk ser lattrk_s vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair at twice the width
xlatserna sk td vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xlatsernb sk trk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xlatserpa latser_s td vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair at twice the width
xlatserpb sk trk latser_s vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair at twice the width
xtrkdbn trkb tk vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ CLS switches of two integrators
xtrkdbp trkb tk vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ CLS switches of two integrators
xtrkdxn trkd_x tk vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ predriver
xtrkdxp trkd_x tk vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ predriver
xtrkdn trk trkd_x vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ CLS switches of two integrators
xtrkdp trk trkd_x vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ CLS switches of two integrators
xserdbn serb sk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ CLS switches of two integrators
xserdbp serb sk vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ CLS switches of two integrators
xserdxn serd_x sk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ predriver
xserdxp serd_x sk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ predriver
xserdn ser serd_x vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ CLS switches of two integrators
xserdp ser serd_x vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ CLS switches of two integrators

* DAC selects
xqin qb_i q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xqip qb_i q vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
xqjn q_i qb_i vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xqjp q_i qb_i vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
xselpna dpk z2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ p2d and q
xselpnb dpk qb_i vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ p2d and q
xselppa selp_s z2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair at twice the width
xselppb dpk qb_i selp_s vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair at twice the width
xselnna dnk z2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ p2d and not q
xselnnb dnk q_i vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ p2d and not q
xselnpa seln_s z2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair at twice the width
xselnpb dnk q_i seln_s vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair at twice the width
xdpdbn dpb dpk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ DAC switch gates of two integrators
xdpdbp dpb dpk vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ DAC switch gates of two integrators
xdpdxn dpd_x dpk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ predriver
xdpdxp dpd_x dpk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ predriver
xdpdn dp dpd_x vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ DAC switch gates of two integrators
xdpdp dp dpd_x vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ DAC switch gates of two integrators
xdndbn dnb dnk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ DAC switch gates of two integrators
xdndbp dnb dnk vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ DAC switch gates of two integrators
xdndxn dnd_x dnk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ predriver
xdndxp dnd_x dnk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ predriver
xdndn dn dnd_x vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ DAC switch gates of two integrators
xdndp dn dnd_x vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ DAC switch gates of two integrators

* Input and DC-test selects
xdtin dtb dc_test vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xdtip dtb dc_test vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
xselsmpna smpk z1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ p1d and not dc_test
xselsmpnb smpk dc_test vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ p1d and not dc_test
xselsmppa selsmp_s z1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair at twice the width
xselsmppb smpk dc_test selsmp_s vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair at twice the width
xseltstna tstk z1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ p1d and dc_test
xseltstnb tstk dtb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ p1d and dc_test
xseltstpa seltst_s z1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair at twice the width
xseltstpb tstk dtb seltst_s vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair at twice the width
xsmpdbn smpb smpk vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ input switch gates
xsmpdbp smpb smpk vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ input switch gates
xsmpdxn smpd_x smpk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ predriver
xsmpdxp smpd_x smpk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ predriver
xsmpdn smp smpd_x vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ input switch gates
xsmpdp smp smpd_x vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ input switch gates
xtstdbn tstb tstk vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ DC-test switch gates
xtstdbp tstb tstk vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ DC-test switch gates
xtstdxn tstd_x tstk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ predriver
xtstdxp tstd_x tstk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ predriver
xtstdn tst tstd_x vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ DC-test switch gates
xtstdp tst tstd_x vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ DC-test switch gates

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
cw_ck ck vss 3f $ wire estimate
cw_ckb ckb vss 3f $ wire estimate
cw_c c vss 3f $ wire estimate
cw_cb cb vss 3f $ wire estimate
cw_cd cd vss 3f $ wire estimate
cw_cdb cdb vss 3f $ wire estimate
cw_z1 z1 vss 3f $ wire estimate
cw_z2 z2 vss 3f $ wire estimate
.ends clockgen
