* CLS integrator
.subckt integrator inp inn resp resn outp outn vrefp vrefn vcm ibias p1 p1b p1d p1db p2 p2b p2d p2db trk trkb ser serb dp dpb dn dnb smp smpb tst tstb vdd vss

* Amplifier
* The positive side's charge reaches the inverting input, so outp rises with inp.
xota sump sumn vop von vcm ibias p1 p1b p2 p2b vdd vss ota

* Positive sampling capacitor
xcsa_p top_p half_a_p sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 $ 0.5 pF unit, two halves for the DC test
xcsb_p top_p half_b_p sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 $ 0.5 pF unit, two halves for the DC test
xcg_p top_p tap_p sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1 $ minimum MIM, about 3.1 fF against 2 pF

* Positive top-plate switches
xstop_p_n top_p p1 vcm vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ settles 1 pF in phase 1 at ss_cold
xstop_p_p top_p p1b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ twice the NMOS, for mid-rail levels
xssum_p_n top_p p2 sumn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about 3 kohm in the loop at ss_cold
xssum_p_p top_p p2b sumn vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ twice the NMOS, for mid-rail levels

* Positive bottom-plate switches
xsina_p_n half_a_p smp inp vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ settles 0.5 pF in phase 1
xsina_p_p half_a_p smpb inp vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice the NMOS, for mid-rail levels
xststa_p_n half_a_p tst vrefp vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as the input switch
xststa_p_p half_a_p tstb vrefp vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice the NMOS, for mid-rail levels
xsdpa_p_n half_a_p dp vrefp vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ both halves add up to the top switch
xsdpa_p_p half_a_p dpb vrefp vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice the NMOS, for mid-rail levels
xsdna_p_n half_a_p dn vrefn vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as the dp switch
xsdna_p_p half_a_p dnb vrefn vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice the NMOS, for mid-rail levels
xsinb_p_n half_b_p smp inp vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ settles 0.5 pF in phase 1
xsinb_p_p half_b_p smpb inp vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice the NMOS, for mid-rail levels
xststb_p_n half_b_p tst vcm vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as the input switch
xststb_p_p half_b_p tstb vcm vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice the NMOS, for mid-rail levels
xsdpb_p_n half_b_p dp vrefp vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ both halves add up to the top switch
xsdpb_p_p half_b_p dpb vrefp vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice the NMOS, for mid-rail levels
xsdnb_p_n half_b_p dn vrefn vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as the dp switch
xsdnb_p_p half_b_p dnb vrefn vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice the NMOS, for mid-rail levels
xsres_p_n tap_p p1d resp vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, 3 fF load
xsres_p_p tap_p p1db resp vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xsgnd_p_n tap_p p2d vcm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, 3 fF load
xsgnd_p_p tap_p p2db vcm vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* Positive feedback and level-shift capacitors
xcf1_p sumn outp sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 $ four units, 2 pF
xcf2_p sumn outp sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 $ four units, 2 pF
xcf3_p sumn outp sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 $ four units, 2 pF
xcf4_p sumn outp sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 $ four units, 2 pF
xcls1_p outp shift_p sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 $ four units, 2 pF
xcls2_p outp shift_p sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 $ four units, 2 pF
xcls3_p outp shift_p sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 $ four units, 2 pF
xcls4_p outp shift_p sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 $ four units, 2 pF

* Positive CLS switches
xsdir_p_n vop trk outp vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ carries the load current in the estimation subphases
xsdir_p_p vop trkb outp vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ twice the NMOS, for mid-rail levels
xstrk_p_n shift_p trk vcm vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ tracks 2 pF within the estimation subphase
xstrk_p_p shift_p trkb vcm vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ twice the NMOS, for mid-rail levels
xsser_p_n vop ser shift_p vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ in the loop in the level-shift subphases
xsser_p_p vop serb shift_p vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ twice the NMOS, for mid-rail levels

* Negative sampling capacitor
xcsa_n top_n half_a_n sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 $ as the positive side
xcsb_n top_n half_b_n sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 $ as the positive side
xcg_n top_n tap_n sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1 $ as the positive side

* Negative top-plate switches
xstop_n_n top_n p1 vcm vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as the positive side
xstop_n_p top_n p1b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ twice the NMOS, for mid-rail levels
xssum_n_n top_n p2 sump vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as the positive side
xssum_n_p top_n p2b sump vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ twice the NMOS, for mid-rail levels

* Negative bottom-plate switches
xsina_n_n half_a_n smp inn vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as the positive side
xsina_n_p half_a_n smpb inn vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice the NMOS, for mid-rail levels
xststa_n_n half_a_n tst vcm vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as the positive side
xststa_n_p half_a_n tstb vcm vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice the NMOS, for mid-rail levels
xsdpa_n_n half_a_n dp vrefn vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as the positive side
xsdpa_n_p half_a_n dpb vrefn vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice the NMOS, for mid-rail levels
xsdna_n_n half_a_n dn vrefp vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as the positive side
xsdna_n_p half_a_n dnb vrefp vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice the NMOS, for mid-rail levels
xsinb_n_n half_b_n smp inn vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as the positive side
xsinb_n_p half_b_n smpb inn vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice the NMOS, for mid-rail levels
xststb_n_n half_b_n tst vrefn vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as the positive side
xststb_n_p half_b_n tstb vrefn vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice the NMOS, for mid-rail levels
xsdpb_n_n half_b_n dp vrefn vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as the positive side
xsdpb_n_p half_b_n dpb vrefn vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice the NMOS, for mid-rail levels
xsdnb_n_n half_b_n dn vrefp vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as the positive side
xsdnb_n_p half_b_n dnb vrefp vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice the NMOS, for mid-rail levels
xsres_n_n tap_n p1d resn vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as the positive side
xsres_n_p tap_n p1db resn vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xsgnd_n_n tap_n p2d vcm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as the positive side
xsgnd_n_p tap_n p2db vcm vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* Negative feedback and level-shift capacitors
xcf1_n sump outn sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 $ as the positive side
xcf2_n sump outn sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 $ as the positive side
xcf3_n sump outn sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 $ as the positive side
xcf4_n sump outn sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 $ as the positive side
xcls1_n outn shift_n sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 $ as the positive side
xcls2_n outn shift_n sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 $ as the positive side
xcls3_n outn shift_n sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 $ as the positive side
xcls4_n outn shift_n sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 $ as the positive side

* Negative CLS switches
xsdir_n_n von trk outn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as the positive side
xsdir_n_p von trkb outn vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ twice the NMOS, for mid-rail levels
xstrk_n_n shift_n trk vcm vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as the positive side
xstrk_n_p shift_n trkb vcm vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ twice the NMOS, for mid-rail levels
xsser_n_n von ser shift_n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as the positive side
xsser_n_p von serb shift_n vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ twice the NMOS, for mid-rail levels

* Wire loads
cw_top_p top_p vss 5f $ wire estimate
cw_half_a_p half_a_p vss 3f $ wire estimate
cw_half_b_p half_b_p vss 3f $ wire estimate
cw_tap_p tap_p vss 1f $ wire estimate
cw_shift_p shift_p vss 3f $ wire estimate
cw_top_n top_n vss 5f $ wire estimate
cw_half_a_n half_a_n vss 3f $ wire estimate
cw_half_b_n half_b_n vss 3f $ wire estimate
cw_tap_n tap_n vss 1f $ wire estimate
cw_shift_n shift_n vss 3f $ wire estimate
cw_sump sump vss 5f $ wire estimate
cw_sumn sumn vss 5f $ wire estimate
cw_vop vop vss 5f $ wire estimate
cw_von von vss 5f $ wire estimate
cw_outp outp vss 10f $ wire estimate
cw_outn outn vss 10f $ wire estimate
.ends integrator
