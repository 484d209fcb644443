* OTA loop stability in the integrating and hold phases

.param cycle=390.625n ramp=2 settle=24
.csparam cycle={cycle}
.csparam ramp={ramp}
.csparam settle={settle}
.csparam half={vdd/2}

.options reltol=1e-4

* Shunt every node to ground with 1e12 ohm. The unpowered start-up cell has gate-only nodes in the
* operating point of the AC runs, and at -40 C their leakage is too small for gmin stepping.
.option rshunt=1e12

* The OTA in its network, with the injections of the two exact loop breaks, one active for each AC run.
* An OTA is placed as its two halves, so that the common-mode loop can be cut between them.
* Each output joins its network through a zero-volt source, the differential cut.
.subckt loop_copy level_bias vcm_s vref_s vrefn_s vin_s gate_top_s gate_topb_s gate_hold_s gate_holdb_s gate_trk_s gate_trkb_s gate_ser_s gate_serb_s gate_next_s gate_nextb_s vdd vss
* source resistances
rcommon vcm_s vcm 50
rreference vref_s vref 50
rreferencen vrefn_s vrefn 50
rinputp vin_s vinp 100
rinputn vin_s vinn 100
rgate_top gate_top_s top 100
rgate_topb gate_topb_s topb 100
rgate_hold gate_hold_s hold 100
rgate_holdb gate_holdb_s holdb 100
rgate_trk gate_trk_s trk 100
rgate_trkb gate_trkb_s trkb 100
rgate_ser gate_ser_s ser 100
rgate_serb gate_serb_s serb 100
rgate_next gate_next_s next 100
rgate_nextb gate_nextb_s nextb 100
bbias vdd ibias i = 10u*v(level_bias)

* OTA halves with both cuts
xcore sump sumn corep coren cmc_core ibias vdd vss ota_core
xcmfb corep coren cmc_fb vcm ibias hold holdb top topb vdd vss ota_cmfb
vcut_p corep vop dc 0 ac 0
vcut_n coren von dc 0 ac 0 180
icut_p 0 vop dc 0 ac 0
icut_n 0 von dc 0 ac 0 180
vcut_cm cmc_fb cmc_core dc 0 ac 0
icut_cm 0 cmc_core dc 0 ac 0

* integrator network, one side of the first integrator on each output
* The DAC selects dp with the decision high, and the test select stays low.
xbranch_p vinp sumn vcm vref vrefn vref vcm vcm hold holdb top topb hold holdb top topb top topb vss vdd hold holdb vss vdd vdd vss sampling_branch
xbranch_n vinn sump vcm vrefn vref vcm vrefn vcm hold holdb top topb hold holdb top topb top topb vss vdd hold holdb vss vdd vdd vss sampling_branch
xfeedback_p sumn yp vop vcm trk trkb ser serb vdd vss cls_feedback
xfeedback_n sump yn von vcm trk trkb ser serb vdd vss cls_feedback
cw_sump sump vss 5f $ the integrator's wire estimate
cw_sumn sumn vss 5f $ the integrator's wire estimate
cw_vop vop vss 5f $ the integrator's wire estimate
cw_von von vss 5f $ the integrator's wire estimate

* next stage's sampling branches on y, its summing nodes held at vcm
* Sampling (next high) puts both Cs halves on y; otherwise they sit on the references.
rhold vcm_s held 50
xnext_p yp held vcm vref vrefn vref vcm vcm next nextb nextb next next nextb nextb next nextb next vss vdd next nextb vss vdd vdd vss sampling_branch
xnext_n yn held vcm vrefn vref vcm vrefn vcm next nextb nextb next next nextb nextb next nextb next vss vdd next nextb vss vdd vdd vss sampling_branch

* DC servo
* Each summing node, each output y and the control node are held only by capacitors in a frozen phase.
* Unity feedback to the summing nodes, y at vcm and a common-mode stage on the control node fix the
* operating point through 1e9 H, which is open at every frequency measured. The servo acts on the
* network side of both cuts, so every feedback path passes through the injection points.
lservo_p vop sumn 1e9
lservo_n von sump 1e9
lservo_yp yp vcm 1e9
lservo_yn yn vcm 1e9
bservo_cm servo_cm 0 v = v(ibias) + 10*((v(vop)+v(von))/2 - v(vcm))
lservo_cm servo_cm cmc_fb 1e9
.ends loop_copy

* open-loop copy for the DC gain, driven through 1 F so that only the 1e9 H servo closes the loop at DC
.subckt open_copy level_bias vcm_s gate_top_s gate_topb_s gate_hold_s gate_holdb_s vdd vss
rcommon vcm_s vcm 50
rgate_top gate_top_s top 100
rgate_topb gate_topb_s topb 100
rgate_hold gate_hold_s hold 100
rgate_holdb gate_holdb_s holdb 100
bbias vdd ibias i = 10u*v(level_bias)
vdrive_p drive_p vcm dc 0 ac 0.5
vdrive_n drive_n vcm dc 0 ac -0.5
rdrive_p drive_p couple_p 100
rdrive_n drive_n couple_n 100
cdrive_p couple_p inp 1
cdrive_n couple_n inn 1
xcore inp inn outp outn cmc ibias vdd vss ota_core
xcmfb outp outn cmc vcm ibias hold holdb top topb vdd vss ota_cmfb
xload_p outp vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21 $ next stage Cs, 1 pF
xload_n outn vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
lservo_p outp inn 1e9
lservo_n outn inp 1e9
bservo_cm servo_cm 0 v = v(ibias) + 10*((v(outp)+v(outn))/2 - v(vcm))
lservo_cm servo_cm cmc 1e9
.ends open_copy

* supplies and references, ideal here, each copy adds its own source resistance
vsupply vdd 0 {vdd}
vcommon vcm_s 0 {vdd/2}
vreference vref_s 0 {vdd/2+0.4}
vreferencen vrefn_s 0 {vdd/2-0.4}
vinput vin_s 0 {vdd/2}
vlevel_bias level_bias 0 1

* switch levels, 0 or 1 times vdd, set by the control script
vlevel_top level_top 0 1
vlevel_hold level_hold 0 0
vlevel_trk level_trk 0 1
vlevel_ser level_ser 0 0
vlevel_next level_next 0 0
bgate_top gate_top_s 0 v = v(vdd)*v(level_top)
bgate_topb gate_topb_s 0 v = v(vdd)*(1-v(level_top))
bgate_hold gate_hold_s 0 v = v(vdd)*v(level_hold)
bgate_holdb gate_holdb_s 0 v = v(vdd)*(1-v(level_hold))
bgate_trk gate_trk_s 0 v = v(vdd)*v(level_trk)
bgate_trkb gate_trkb_s 0 v = v(vdd)*(1-v(level_trk))
bgate_ser gate_ser_s 0 v = v(vdd)*v(level_ser)
bgate_serb gate_serb_s 0 v = v(vdd)*(1-v(level_ser))
bgate_next gate_next_s 0 v = v(vdd)*v(level_next)
bgate_nextb gate_nextb_s 0 v = v(vdd)*(1-v(level_next))

* loop copy
xloop level_bias vcm_s vref_s vrefn_s vin_s gate_top_s gate_topb_s gate_hold_s gate_holdb_s gate_trk_s gate_trkb_s gate_ser_s gate_serb_s gate_next_s gate_nextb_s vdd 0 loop_copy
xopen level_bias vcm_s gate_top_s gate_topb_s gate_hold_s gate_holdb_s vdd 0 open_copy

* start-up from a supply ramp
* The first integrator and the clock generator start from zero with no initial conditions, loaded
* by the next stage. Their supply is zero in the operating point, so they stay out of the AC runs.
* The input sits at +FS with the decision high, so the held state takes zero net charge.
vstart_supply start_vdd 0 pwl(0 0 {ramp*cycle} {vdd})
vstart_common start_vcm_s 0 pwl(0 0 {ramp*cycle} {vdd/2})
vstart_refp start_vrefp_s 0 pwl(0 0 {ramp*cycle} {vdd/2+0.4})
vstart_refn start_vrefn_s 0 pwl(0 0 {ramp*cycle} {vdd/2-0.4})
rstart_common start_vcm_s start_vcm 50
rstart_refp start_vrefp_s start_vrefp 50
rstart_refn start_vrefn_s start_vrefn 50
rstart_held start_vcm_s start_held 50
rstart_inp start_vrefp_s start_inp 100
rstart_inn start_vrefn_s start_inn 100
istart_ota start_vdd start_ibias pwl(0 0 {ramp*cycle} 10u)
istart_clock start_vdd start_ibc pwl(0 0 {ramp*cycle} 5u)
vstart_clock start_clk_s 0 pulse(0 {vdd} {ramp*cycle} 1n 1n {cycle/2-1n} {cycle})
rstart_clock start_clk_s start_clk 50
vstart_q start_q_s 0 pwl(0 0 {ramp*cycle} {vdd})
rstart_q start_q_s start_q 1k
rstart_cls start_cls_off 0 1k
rstart_test start_dc_test 0 1k
xstart_clock start_clk start_cls_off start_dc_test start_q start_ibc p1 p1b p1d p1db p2 p2b p2d p2db trk trkb ser serb dp dpb dn dnb smp smpb tst tstb cmp start_vdd 0 clockgen
* first integrator, placed as its cells so that the OTA is an instance of the bench
xstart_ota start_sump start_sumn start_vop start_von start_vcm start_ibias p1 p1b p2 p2b start_vdd 0 ota
xstart_branch_p start_inp start_sumn start_vcm start_vrefp start_vrefn start_vrefp start_vcm start_vcm p1 p1b p2 p2b p1d p1db p2d p2db dp dpb dn dnb smp smpb tst tstb start_vdd 0 sampling_branch
xstart_branch_n start_inn start_sump start_vcm start_vrefn start_vrefp start_vcm start_vrefn start_vcm p1 p1b p2 p2b p1d p1db p2d p2db dp dpb dn dnb smp smpb tst tstb start_vdd 0 sampling_branch
xstart_feedback_p start_sumn start_yp start_vop start_vcm trk trkb ser serb start_vdd 0 cls_feedback
xstart_feedback_n start_sump start_yn start_von start_vcm trk trkb ser serb start_vdd 0 cls_feedback
cw_start_sump start_sump 0 5f $ the integrator's wire estimate
cw_start_sumn start_sumn 0 5f $ the integrator's wire estimate
cw_start_vop start_vop 0 5f $ the integrator's wire estimate
cw_start_von start_von 0 5f $ the integrator's wire estimate
xstart_next_p start_yp start_held start_vcm start_vrefp start_vrefn start_vrefp start_vcm start_vcm p1 p1b p2 p2b p1d p1db p2d p2db dp dpb dn dnb p1d p1db 0 start_vdd start_vdd 0 sampling_branch
xstart_next_n start_yn start_held start_vcm start_vrefn start_vrefp start_vcm start_vrefn start_vcm p1 p1b p2 p2b p1d p1db p2d p2db dp dpb dn dnb p1d p1db 0 start_vdd start_vdd 0 sampling_branch

.control
save v(xloop.vop) v(xloop.von) v(xloop.cmc_core) v.xloop.vcut_p#branch v.xloop.vcut_n#branch
save v.xloop.vcut_cm#branch v(xopen.outp) v(xopen.outn)
save v(start_vop) v(start_von) v(start_vcm) v(p2)

* list the frozen phases
* Integrating p2e and p2l, then hold p1e and p1l, each without and with the next stage.
compose phase_integrating values 1 1 1 1 0 0 0 0
compose phase_estimation values 1 1 0 0 1 1 0 0
compose phase_next values 0 1 0 1 0 1 0 1
set worst_margin = 1000
set worst_cm_margin = 1000
set worst_hold_margin = 1000
set worst_crossing = 1e12
set open_gain = 0

* break both loops in every phase
* Drop the previous results first, so that an AC run whose operating point fails leaves no stale
* vectors: the loop gains then stay at zero and the margins at 0.
foreach config 0 1 2 3 4 5 6 7
  destroy all
  let differential = 0*phase_next
  let common = 0*phase_next
  let integrating = phase_integrating[$config]
  let holding = 1 - integrating
  let estimation = phase_estimation[$config]
  let series = 1 - estimation
  let sampling = phase_next[$config]
  alter vlevel_top dc = $&integrating
  alter vlevel_hold dc = $&holding
  alter vlevel_trk dc = $&estimation
  alter vlevel_ser dc = $&series
  alter vlevel_next dc = $&sampling

  * differential voltage injection
  alter @v.xloop.vcut_p[acmag] = 1
  alter @v.xloop.vcut_n[acmag] = 1
  setplot const
  ac dec 20 1e4 1e9
  set run_voltage = $curplot
  let cut = (v(xloop.vop) - v(xloop.von))/2
  alter @v.xloop.vcut_p[acmag] = 0
  alter @v.xloop.vcut_n[acmag] = 0

  * take the open-loop gain once, at 10 kHz
  if $config eq 0
    let open_db = db(v(xopen.outp) - v(xopen.outn))
    let gain_open = 0
    meas ac gain_open find open_db at=1e4 > /dev/null
    set open_gain = "$&gain_open"
  end

  * differential current injection
  alter @i.xloop.icut_p[acmag] = 1
  alter @i.xloop.icut_n[acmag] = 1
  setplot const
  ac dec 20 1e4 1e9
  set run_current = $curplot
  let cut = (i(v.xloop.vcut_p) - i(v.xloop.vcut_n))/2
  alter @i.xloop.icut_p[acmag] = 0
  alter @i.xloop.icut_n[acmag] = 0

  * common-mode voltage injection
  alter @v.xloop.vcut_cm[acmag] = 1
  setplot const
  ac dec 20 1e4 1e9
  set run_cm_voltage = $curplot
  let cut = v(xloop.cmc_core)
  alter @v.xloop.vcut_cm[acmag] = 0

  * common-mode current injection
  alter @i.xloop.icut_cm[acmag] = 1
  setplot const
  ac dec 20 1e4 1e9
  set run_cm_current = $curplot
  let cut = i(v.xloop.vcut_cm)
  alter @i.xloop.icut_cm[acmag] = 0

  * combine the two injections: T = (Tv*Ti - 1)/(Tv + Ti + 2)
  let tv = -({$run_voltage}.cut + 1)/{$run_voltage}.cut
  let ti = -{$run_current}.cut/(1 + {$run_current}.cut)
  let differential = (tv*ti - 1)/(tv + ti + 2)
  let tv = -({$run_cm_voltage}.cut + 1)/{$run_cm_voltage}.cut
  let ti = -{$run_cm_current}.cut/(1 + {$run_cm_current}.cut)
  let common = (tv*ti - 1)/(tv + ti + 2)

  * measure each loop at its first and last unity crossing
  * A crossing that is not found leaves the margin at 0, which fails.
  foreach which 0 1
    if $which eq 0
      let gain = differential
    else
      let gain = common
    end
    let magnitude = mag(gain)
    let phase = 180/pi*cph(gain)
    let crossing = 0
    let crossing_last = 0
    let phase_first = -180
    let phase_last = -180
    meas ac crossing when magnitude=1 fall=1 > /dev/null
    meas ac phase_first find phase at=$&crossing > /dev/null
    meas ac crossing_last when magnitude=1 fall=last > /dev/null
    meas ac phase_last find phase at=$&crossing_last > /dev/null
    let margin = 180 + phase_first
    if 180 + phase_last < margin
      let margin = 180 + phase_last
    end
    if margin > 180
      let margin = margin - 360
    end
    if real(gain[0]) < 0
      let margin = 0
    end
    let low_gain = magnitude[0]
    let crossing_mhz = crossing/1e6
    if $which eq 0
      echo "phase $config differential: T(10 kHz) $&low_gain, crossing $&crossing_mhz MHz, margin $&margin deg"
      if integrating eq 1
        let worst = $worst_margin
        if margin < worst
          set worst_margin = "$&margin"
        end
        let worst = $worst_crossing
        if crossing < worst
          set worst_crossing = "$&crossing"
        end
      else
        let worst = $worst_hold_margin
        if margin < worst
          set worst_hold_margin = "$&margin"
        end
      end
    else
      echo "phase $config common mode: T(10 kHz) $&low_gain, crossing $&crossing_mhz MHz, margin $&margin deg"
      if integrating eq 1
        let worst = $worst_cm_margin
        if margin < worst
          set worst_cm_margin = "$&margin"
        end
      end
    end
  end
end

* start the first integrator from a supply ramp
* Switch the loop copies off first, because their 1e9 H servos stall the transient's time step.
alter vsupply dc = 0
alter vcommon dc = 0
alter vreference dc = 0
alter vreferencen dc = 0
alter vinput dc = 0
alter vlevel_bias dc = 0
* Switch to KLU for the transient alone, because it failed the operating point of the p2l runs.
option klu
let step = cycle/8
let stop = (ramp + settle + 0.25)*cycle
tran $&step $&stop uic

* sample the output common mode where every phase 2 ends
* The count starts at the first clock cycle after the ramp, and the last sample is the final value.
let error = (v(start_vop) + v(start_von))/2 - v(start_vcm)
let samples = vector(settle)
let index = 0
while index < settle
  let start = (ramp + index + 0.75)*cycle
  let at = start
  meas tran at when v(p2)=$&half fall=1 td=$&start > /dev/null
  let at = at - 2n
  meas tran cm_error find error at=$&at > /dev/null
  let samples[index] = cm_error
  let index = index + 1
end
let final = samples[settle - 1]
let last_off = 0
let index = 0
while index < settle
  let shown = 1e3*samples[index]
  let number = index + 1
  echo "start-up cycle $&number: output common mode $&shown mV from vcm"
  if abs(samples[index] - final) > 2e-3
    let last_off = index + 1
  end
  let index = index + 1
end
let startup_cycles = last_off + 1
let offset = 1e3*final
echo "start-up: final output common mode $&offset mV from vcm after $&settle cycles"

* report figures
let phase_margin_deg = $worst_margin
let cm_phase_margin_deg = $worst_cm_margin
let hold_phase_margin_deg = $worst_hold_margin
let dc_gain_db = $open_gain
let unity_gain_mhz = $worst_crossing/1e6
print phase_margin_deg
print cm_phase_margin_deg
print hold_phase_margin_deg
print dc_gain_db
print unity_gain_mhz
print startup_cycles
rusage time
shell python3 $ROOT/scripts/bench_cpu.py
.endc
.end
