First integrator noise in its integrating phase
* The first integrator frozen in the level-shift subphase of phase 2, which ends each integration:
* Cs on the DAC references and on the summing nodes, Cf and the CLS capacitors in the loop.
* ngspice has no periodic noise analysis, so the sampled noise is estimated from .noise of this
* frozen network. The differential source vsig sits in the references, whose path through Cs is
* the input's, so the output noise over the gain from vsig is the input-referred noise.
* The bias current is an ideal source, as in the stability bench, so its mirror's noise is left out.

* supply and references, the signal source in the references
vsup vdd 0 {vdd}
vcm_src vcm_s 0 {vdd/2}
vsig sig 0 dc 0 ac 1
brp vrefp_s 0 v={vdd/2+0.4}+0.5*v(sig)
brn vrefn_s 0 v={vdd/2-0.4}-0.5*v(sig)
rcm vcm_s vcm 50
rrp vrefp_s vrefp 50
rrn vrefn_s vrefn 50
ibias vdd ibias 10u

* phase 2, level-shift subphase, decision high
vhigh high 0 {vdd}
vlow low 0 0

* OTA, its common-mode feedback held by the servo below
xcore sump_ota sumn vop von cmc ibias vdd 0 ota_core
vtest sump_ota sump dc 0 ac 0
xcmfb vop von cmc vcm ibias low high high low vdd 0 ota_cmfb

* sampling branches in phase 2 and the CLS networks in series
xbranch_p vcm sumn vcm vrefp vrefn vrefp vcm vcm low high high low low high high low high low low high low high low high vdd 0 sampling_branch
xbranch_n vcm sump vcm vrefn vrefp vcm vrefn vcm low high high low low high high low high low low high low high low high vdd 0 sampling_branch
xfeedback_p sumn yp vop vcm low high high low vdd 0 cls_feedback
xfeedback_n sump yn von vcm low high high low vdd 0 cls_feedback
cw_sump sump 0 5f $ the integrator's wire estimate
cw_sumn sumn 0 5f $ the integrator's wire estimate
cw_vop vop 0 5f $ the integrator's wire estimate
cw_von von 0 5f $ the integrator's wire estimate

* next stage's sampling branches, open in phase 2
xnext_p yp vcm vcm vrefp vrefn vrefp vcm vcm low high high low low high high low high low low high low high low high vdd 0 sampling_branch
xnext_n yn vcm vcm vrefn vrefp vcm vrefn vcm low high high low low high high low high low low high low high low high vdd 0 sampling_branch
cw_yp yp 0 20f $ the modulator's wire estimate
cw_yn yn 0 20f $ the modulator's wire estimate

* voltage across both feedback capacitors, whose charge the integrator keeps
echarge charge 0 vol='v(yp)-v(sumn)-v(yn)+v(sump)'

* DC servo
* The summing nodes, the outputs and the common-mode control hold only capacitors in a frozen phase.
* 1e9 H closes each loop at DC and is open at every frequency of the noise runs.
lservo_p vop sumn 1e9
lservo_n von sump 1e9
lservo_yp yp vcm 1e9
lservo_yn yn vcm 1e9
bservo_cm servo_cm 0 v = v(ibias) + 10*((v(vop)+v(von))/2 - v(vcm))
lservo_cm servo_cm cmc 1e9

.control
* gain from the references to the output, in band
ac dec 10 100 10k
let response = mag(v(charge))
meas ac gain find response at=1k
echo "noise_gain = $&gain"

* output noise in band and above it
noise v(charge) vsig dec 20 20 20k
let band = onoise_total
echo "output_noise_band = $&band"
noise v(charge) vtest dec 20 20 20k
let ota_band = inoise_total
echo "ota_input_noise_band = $&ota_band"
noise v(charge) vsig dec 20 20k 1g
let wide = onoise_total
echo "output_noise_wide = $&wide"
.endc
.end
