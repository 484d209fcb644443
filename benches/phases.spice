* Ideal phase sources

* Time every corner alike.
* The figures are the clock generator bench's at the sign-off corners on commit 9e00103.
* The gap is its widest (4.46 ns at ff_hot), which takes the most from both phases, and the
* bottom-plate delay its longest (1.81 ns at ss_cold), which leaves the least margin before
* the other phase rises. t_e is its longest (83.8 ns at ff_hot), because that shortens the
* level-shift subphase. On the earlier ramp-to-threshold generator, t_e of 96.8 ns read 3.2 dB
* (schematic) and 5.5 dB (extracted) less integrator gain at tt than 73.8 ns; on this one, 94.8
* and 83.8 ns gave the same extracted gain within 0.03 dB.
.param gap=4.46n bottom=1.81n te=83.8n edge=0.2n

* Offsets from the clock's mid-point at the later of its two edges, at tt on the same commit:
* the phase falls after 0.73 ns, ser after 1.61 ns and trk rises after 2.28 ns.
.param phase_start={(ramp+0.25)*period} phase_fall=0.73n ser_fall=1.61n trk_rise=2.28n
.param t1={phase_start+phase_fall} t2={phase_start+period/2+phase_fall}

* Phase 2 holds still through the supply ramp, and the pattern repeats from phase_start.
vphase_p1 phase_p1 0 pwl(0 0 {phase_start} 0 {t1+gap} 0 {t1+gap+edge} 1 {t2} 1 {t2+edge} 0 {phase_start+period} 0 r={phase_start})
vphase_p1d phase_p1d 0 pwl(0 0 {phase_start} 0 {t1+gap} 0 {t1+gap+edge} 1 {t2+bottom} 1 {t2+bottom+edge} 0 {phase_start+period} 0 r={phase_start})
vphase_p2 phase_p2 0 pwl(0 1 {phase_start} 1 {t1} 1 {t1+edge} 0 {t2+gap} 0 {t2+gap+edge} 1 {phase_start+period} 1 r={phase_start})
vphase_p2d phase_p2d 0 pwl(0 1 {phase_start} 1 {t1+bottom} 1 {t1+bottom+edge} 0 {t2+gap} 0 {t2+gap+edge} 1 {phase_start+period} 1 r={phase_start})

* Split each phase after its fall
vphase_trk phase_trk 0 pwl(0 0 {phase_start} 0
+ {t1-phase_fall+trk_rise} 0 {t1-phase_fall+trk_rise+edge} 1 {t1-phase_fall+trk_rise+te} 1 {t1-phase_fall+trk_rise+te+edge} 0
+ {t2-phase_fall+trk_rise} 0 {t2-phase_fall+trk_rise+edge} 1 {t2-phase_fall+trk_rise+te} 1 {t2-phase_fall+trk_rise+te+edge} 0
+ {phase_start+period} 0 r={phase_start})
vphase_ser phase_ser 0 pwl(0 1 {phase_start} 1
+ {t1-phase_fall+ser_fall} 1 {t1-phase_fall+ser_fall+edge} 0 {t1-phase_fall+trk_rise+te+2*edge} 0 {t1-phase_fall+trk_rise+te+3*edge} 1
+ {t2-phase_fall+ser_fall} 1 {t2-phase_fall+ser_fall+edge} 0 {t2-phase_fall+trk_rise+te+2*edge} 0 {t2-phase_fall+trk_rise+te+3*edge} 1
+ {phase_start+period} 1 r={phase_start})

* Scale to the supply, as the clock generator's drivers do
* The phases come straight from these sources. A 500 ohm driver resistance in each phase
* slowed the solver ten times or more in the supply ramp at tt and ff_hot, so the drivers'
* output resistance is left out and the 0.2 ns edges stand for their edge rate.
bp1 p1 0 v=v(vdd)*v(phase_p1)
bp1b p1b 0 v=v(vdd)*(1-v(phase_p1))
bp1d p1d 0 v=v(vdd)*v(phase_p1d)
bp1db p1db 0 v=v(vdd)*(1-v(phase_p1d))
bp2 p2 0 v=v(vdd)*v(phase_p2)
bp2b p2b 0 v=v(vdd)*(1-v(phase_p2))
bp2d p2d 0 v=v(vdd)*v(phase_p2d)
bp2db p2db 0 v=v(vdd)*(1-v(phase_p2d))
btrk trk 0 v=v(vdd)*v(phase_trk)
btrkb trkb 0 v=v(vdd)*(1-v(phase_trk))
bser ser 0 v=v(vdd)*v(phase_ser)
bserb serb 0 v=v(vdd)*(1-v(phase_ser))

* Decode the DAC and input selects
* q is read as a step at half the supply and may move only while p2d is low.
bdp dp 0 v=v(p2d)*u(v(q)-v(vdd)/2)
bdpb dpb 0 v=v(vdd)-v(p2d)*u(v(q)-v(vdd)/2)
bdn dn 0 v=v(p2d)*u(v(vdd)/2-v(q))
bdnb dnb 0 v=v(vdd)-v(p2d)*u(v(vdd)/2-v(q))
bsmp smp 0 v=v(p1d)
bsmpb smpb 0 v=v(p1db)
vtst tst 0 0
btstb tstb 0 v=v(vdd)
