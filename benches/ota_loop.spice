* OTA loop stability in the integrating and hold phases

.param cycle=390.625n

* Shunt every node to ground with 1e12 ohm. The unpowered start-up cell has gate-only nodes in the
* operating point of the AC runs, and at -40 C their leakage is too small for gmin stepping.
.option rshunt=1e12

* one side of the first integrator, switches frozen by their gate levels
.subckt loop_side sum vo y vin vref vcm top topb hold holdb trk trkb ser serb next nextb vdd vss
* sampling capacitor and its switches
xcs plate_s plate_b sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21 $ Cs, 1 pF
xs_top_n plate_s top sum vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs_top_p plate_s topb sum vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs_rst_n plate_s hold vcm vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs_rst_p plate_s holdb vcm vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs_dac_n plate_b top vref vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs_dac_p plate_b topb vref vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs_in_n plate_b hold vin vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs_in_p plate_b holdb vin vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58

* feedback and level-shift capacitors
xcf sum y sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47 $ Cf, 2 pF
xcls y shift sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47 $ C_LS, 2 pF

* direct, track and series switches
xs_dir_n vo trk y vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs_dir_p vo trkb y vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs_trk_n shift trk vcm vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs_trk_p shift trkb vcm vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs_ser_n vo ser shift vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs_ser_p vo serb shift vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58

* next stage sampling capacitor
xcn next_s next_b sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21 $ next stage Cs, 1 pF
xs_smp_n next_b next y vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs_smp_p next_b nextb y vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs_off_n next_b nextb vcm vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs_off_p next_b next vcm vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs_ntop_n next_s vdd vcm vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs_ntop_p next_s vss vcm vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58

* wire loads
cw_sum sum vss 5f $ wire estimate
cw_y y vss 10f $ wire estimate
cw_vo vo vss 5f $ wire estimate
cw_shift shift vss 3f $ wire estimate
cw_plate_s plate_s vss 3f $ wire estimate
cw_plate_b plate_b vss 3f $ wire estimate
cw_next_b next_b vss 3f $ wire estimate
.ends loop_side

* Four copies of the OTA in its network, one for each injection of the two exact loop breaks.
* An OTA is placed as its two halves, so that the common-mode loop can be cut between them.
* Each output joins its network through a zero-volt source, the differential cut.
.subckt loop_copy level_bias vcm_s vref_s vrefn_s vin_s gate_top_s gate_topb_s gate_hold_s gate_holdb_s gate_trk_s gate_trkb_s gate_ser_s gate_serb_s gate_next_s gate_nextb_s vdd vss
+ params: vi_diff=0 ii_diff=0 vi_cm=0 ii_cm=0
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
vcut_p corep vop dc 0 ac {vi_diff}
vcut_n coren von dc 0 ac {-vi_diff}
icut_p 0 vop dc 0 ac {ii_diff}
icut_n 0 von dc 0 ac {-ii_diff}
vcut_cm cmc_fb cmc_core dc 0 ac {vi_cm}
icut_cm 0 cmc_core dc 0 ac {ii_cm}

* integrator network
xsidep sumn vop yp vinp vref vcm top topb hold holdb trk trkb ser serb next nextb vdd vss loop_side
xsiden sump von yn vinn vrefn vcm top topb hold holdb trk trkb ser serb next nextb vdd vss loop_side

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

* loop copies
xvoltage level_bias vcm_s vref_s vrefn_s vin_s gate_top_s gate_topb_s gate_hold_s gate_holdb_s gate_trk_s gate_trkb_s gate_ser_s gate_serb_s gate_next_s gate_nextb_s vdd 0 loop_copy vi_diff=1
xcurrent level_bias vcm_s vref_s vrefn_s vin_s gate_top_s gate_topb_s gate_hold_s gate_holdb_s gate_trk_s gate_trkb_s gate_ser_s gate_serb_s gate_next_s gate_nextb_s vdd 0 loop_copy ii_diff=1
xcmvoltage level_bias vcm_s vref_s vrefn_s vin_s gate_top_s gate_topb_s gate_hold_s gate_holdb_s gate_trk_s gate_trkb_s gate_ser_s gate_serb_s gate_next_s gate_nextb_s vdd 0 loop_copy vi_cm=1
xcmcurrent level_bias vcm_s vref_s vrefn_s vin_s gate_top_s gate_topb_s gate_hold_s gate_holdb_s gate_trk_s gate_trkb_s gate_ser_s gate_serb_s gate_next_s gate_nextb_s vdd 0 loop_copy ii_cm=1
xopen level_bias vcm_s gate_top_s gate_topb_s gate_hold_s gate_holdb_s vdd 0 open_copy

* start-up from a supply ramp
* The complete cell starts from zero with no initial conditions. Its supply is zero in the operating
* point, so it stays out of the AC runs. Each output carries the next stage and C_LS.
vramp vdd_ramp 0 pwl(0 0 0.5u {vdd})
iramp vdd_ramp ibias_ramp pwl(0 0 0.5u 10u)
bcommon_ramp vcm_ramp_s 0 v = v(vdd_ramp)/2
rcommon_ramp vcm_ramp_s vcm_ramp 50
rinput_ramp_p vcm_ramp inp_ramp 100
rinput_ramp_n vcm_ramp inn_ramp 100
vphase1 phase1 0 pulse(0 1 2n 1n 1n {cycle/2-6n} {cycle})
vphase2 phase2 0 pulse(0 1 {cycle/2+2n} 1n 1n {cycle/2-6n} {cycle})
bclock_p1 p1_ramp_s 0 v = v(vdd_ramp)*v(phase1)
bclock_p1b p1b_ramp_s 0 v = v(vdd_ramp)*(1-v(phase1))
bclock_p2 p2_ramp_s 0 v = v(vdd_ramp)*v(phase2)
bclock_p2b p2b_ramp_s 0 v = v(vdd_ramp)*(1-v(phase2))
rclock_p1 p1_ramp_s p1_ramp 100
rclock_p1b p1b_ramp_s p1b_ramp 100
rclock_p2 p2_ramp_s p2_ramp 100
rclock_p2b p2b_ramp_s p2b_ramp 100
xota inp_ramp inn_ramp outp_ramp outn_ramp vcm_ramp ibias_ramp p1_ramp p1b_ramp p2_ramp p2b_ramp vdd_ramp 0 ota
xnext_p outp_ramp 0 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21 $ next stage Cs, 1 pF
xnext_n outn_ramp 0 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xshift_p outp_ramp 0 sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47 $ C_LS, 2 pF
xshift_n outn_ramp 0 sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47

.control
save v(xvoltage.vop) v(xvoltage.von) v.xcurrent.vcut_p#branch v.xcurrent.vcut_n#branch
save v(xcmvoltage.cmc_core) v.xcmcurrent.vcut_cm#branch v(xopen.outp) v(xopen.outn)
save v(outp_ramp) v(outn_ramp) v(vcm_ramp)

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
  ac dec 20 1e4 1e9

  * take the open-loop gain once, at 10 kHz
  if $config eq 0
    let open_db = db(v(xopen.outp) - v(xopen.outn))
    let gain_open = 0
    meas ac gain_open find open_db at=1e4 > /dev/null
    set open_gain = "$&gain_open"
  end

  * combine the two injections: T = (Tv*Ti - 1)/(Tv + Ti + 2)
  let cut_voltage = (v(xvoltage.vop) - v(xvoltage.von))/2
  let cut_current = (i(v.xcurrent.vcut_p) - i(v.xcurrent.vcut_n))/2
  let tv = -(cut_voltage + 1)/cut_voltage
  let ti = -cut_current/(1 + cut_current)
  let differential = (tv*ti - 1)/(tv + ti + 2)
  let cut_voltage = v(xcmvoltage.cmc_core)
  let cut_current = i(v.xcmcurrent.vcut_cm)
  let tv = -(cut_voltage + 1)/cut_voltage
  let ti = -cut_current/(1 + cut_current)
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

* start the complete cell from a supply ramp
* Switch the loop copies off first, because their 1e9 H servos stall the transient's time step.
* Then sample the output common mode at the end of every phase 2 after the ramp.
alter vsupply dc = 0
alter vcommon dc = 0
alter vreference dc = 0
alter vreferencen dc = 0
alter vinput dc = 0
alter vlevel_bias dc = 0
tran 0.5n 5.1u uic
let error = (v(outp_ramp) + v(outn_ramp))/2 - v(vcm_ramp)
let cycle = 390.625e-9
let final = 1
meas tran final find error at=5.074u > /dev/null
let sample = 2
let last_off = 0
while sample < 14
  let at = sample*cycle - 4e-9
  let cm_error = 1
  meas tran cm_error find error at=$&at > /dev/null
  let shown = 1e3*cm_error
  echo "start-up cycle $&sample: output common mode $&shown mV from vcm"
  if abs(cm_error - final) > 2e-3
    let last_off = sample
  end
  let sample = sample + 1
end
let settled = last_off + 1
let offset = 1e3*final
echo "start-up: output common mode within 2 mV of its final $&offset mV from cycle $&settled on, the ramp ends in cycle 2"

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
.endc
.end
