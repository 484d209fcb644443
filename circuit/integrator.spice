* CLS integrator
.subckt integrator inp inn resp resn outp outn vrefp vrefn vcm ibias p1 p1b p1d p1db p2 p2b p2d p2db trk trkb ser serb dp dpb dn dnb smp smpb tst tstb vdd vss

* Amplifier
xota sump sumn vop von vcm ibias p1 p1b p2 p2b vdd vss ota

* Positive side: sampling capacitor halves and the resonator tap
xcsa_p tp bap sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 $ 0.5 pF unit
xcsb_p tp bbp sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcg_p tp gp sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1 $ one minimum MIM, about 3.1 fF

* Positive side: top-plate switches
xstop_p_n tp p1 vcm vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ settles 1 pF within phase 1 at ss_cold
xstop_p_p tp p1b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xssum_p_n tp p2 sumn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ in the integrating loop, about 4 kohm at ss_cold
xssum_p_p tp p2b sumn vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Positive side: bottom-plate switches
xsina_p_n bap smp inp vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half of the input path
xsina_p_p bap smpb inp vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xststa_p_n bap tst vrefp vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ DC-test level
xststa_p_p bap tstb vrefp vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsdpa_p_n bap dp vrefp vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ DAC, in the integrating loop
xsdpa_p_p bap dpb vrefp vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsdna_p_n bap dn vrefn vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsdna_p_p bap dnb vrefn vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsinb_p_n bbp smp inp vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsinb_p_p bbp smpb inp vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xststb_p_n bbp tst vcm vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xststb_p_p bbp tstb vcm vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsdpb_p_n bbp dp vrefp vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsdpb_p_p bbp dpb vrefp vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsdnb_p_n bbp dn vrefn vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsdnb_p_p bbp dnb vrefn vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsres_p_n gp p1d resp vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 3 fF load, minimum
xsres_p_p gp p1db resp vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsgnd_p_n gp p2d vcm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsgnd_p_p gp p2db vcm vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Positive side: feedback and level-shift capacitors
xcf1_p sumn outp sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 $ four units, 2 pF
xcf2_p sumn outp sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcf3_p sumn outp sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcf4_p sumn outp sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcls1_p outp lsp sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 $ four units, 2 pF
xcls2_p outp lsp sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcls3_p outp lsp sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcls4_p outp lsp sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66

* Positive side: CLS switches
xsdir_p_n vop trk outp vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ carries the load current in the estimation subphases
xsdir_p_p vop trkb outp vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xstrk_p_n lsp trk vcm vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ tracks 2 pF
xstrk_p_p lsp trkb vcm vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsser_p_n vop ser lsp vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ in the loop in the level-shift subphases
xsser_p_p vop serb lsp vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Negative side: sampling capacitor halves and the resonator tap
xcsa_n tn ban sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcsb_n tn bbn sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcg_n tn gn sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1

* Negative side: top-plate switches
xstop_n_n tn p1 vcm vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xstop_n_p tn p1b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xssum_n_n tn p2 sump vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xssum_n_p tn p2b sump vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Negative side: bottom-plate switches
xsina_n_n ban smp inn vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsina_n_p ban smpb inn vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xststa_n_n ban tst vcm vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xststa_n_p ban tstb vcm vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsdpa_n_n ban dp vrefn vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsdpa_n_p ban dpb vrefn vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsdna_n_n ban dn vrefp vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsdna_n_p ban dnb vrefp vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsinb_n_n bbn smp inn vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsinb_n_p bbn smpb inn vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xststb_n_n bbn tst vrefn vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xststb_n_p bbn tstb vrefn vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsdpb_n_n bbn dp vrefn vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsdpb_n_p bbn dpb vrefn vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsdnb_n_n bbn dn vrefp vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsdnb_n_p bbn dnb vrefp vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsres_n_n gn p1d resn vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsres_n_p gn p1db resn vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsgnd_n_n gn p2d vcm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsgnd_n_p gn p2db vcm vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Negative side: feedback and level-shift capacitors
xcf1_n sump outn sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcf2_n sump outn sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcf3_n sump outn sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcf4_n sump outn sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcls1_n outn lsn sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcls2_n outn lsn sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcls3_n outn lsn sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcls4_n outn lsn sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66

* Negative side: CLS switches
xsdir_n_n von trk outn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsdir_n_p von trkb outn vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xstrk_n_n lsn trk vcm vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xstrk_n_p lsn trkb vcm vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsser_n_n von ser lsn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsser_n_p von serb lsn vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Wire loads
cw_tp tp vss 5f $ wire estimate
cw_bap bap vss 3f $ wire estimate
cw_bbp bbp vss 3f $ wire estimate
cw_gp gp vss 1f $ wire estimate
cw_lsp lsp vss 3f $ wire estimate
cw_tn tn vss 5f $ wire estimate
cw_ban ban vss 3f $ wire estimate
cw_bbn bbn vss 3f $ wire estimate
cw_gn gn vss 1f $ wire estimate
cw_lsn lsn vss 3f $ wire estimate
cw_sump sump vss 5f $ wire estimate
cw_sumn sumn vss 5f $ wire estimate
cw_vop vop vss 5f $ wire estimate
cw_von von vss 5f $ wire estimate
cw_outp outp vss 10f $ wire estimate
cw_outn outn vss 10f $ wire estimate
.ends integrator
