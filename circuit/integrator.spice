* CLS integrator
.subckt integrator inp inn resp resn outp outn vrefp vrefn vcm ibias p1 p1b p1d p1db p2 p2b p2d p2db trk trkb ser serb dp dpb dn dnb smp smpb tst tstb vdd vss

* Amplifier
* The positive side's charge reaches the inverting input, so outp rises with inp.
xota sump sumn vop von vcm ibias p1 p1b p2 p2b vdd vss ota

* Sampling branches
* The DC test puts vrefp and vcm on the positive halves and vcm and vrefn on the negative ones.
xbranch_p inp sumn resp vrefp vrefn vrefp vcm vcm p1 p1b p2 p2b p1d p1db p2d p2db dp dpb dn dnb smp smpb tst tstb vdd vss sampling_branch
xbranch_n inn sump resn vrefn vrefp vcm vrefn vcm p1 p1b p2 p2b p1d p1db p2d p2db dp dpb dn dnb smp smpb tst tstb vdd vss sampling_branch

* Feedback networks
xfeedback_p sumn outp vop vcm trk trkb ser serb vdd vss cls_feedback
xfeedback_n sump outn von vcm trk trkb ser serb vdd vss cls_feedback

* Wire loads
cw_sump sump vss 5f $ wire estimate
cw_sumn sumn vss 5f $ wire estimate
cw_vop vop vss 5f $ wire estimate
cw_von von vss 5f $ wire estimate
.ends integrator
