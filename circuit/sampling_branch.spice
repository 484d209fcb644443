* Sampling branch
.subckt sampling_branch in sum res dpref dnref levela levelb vcm p1 p1b p2 p2b p1d p1db p2d p2db dp dpb dn dnb smp smpb tst tstb vdd vss

* Sampling capacitor
xcsa top half_a sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 $ 0.5 pF unit, two halves for the DC test
xcsb top half_b sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 $ 0.5 pF unit, two halves for the DC test
xcg_top top mid sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2 $ two in series halve Cg, 1.2 um for g near 1/1000 with the load on mid
xcg_tap tap mid sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2 $ shares its bottom plate (mid) with xcg_top

* Top-plate switches
xstop_n top p1 vcm vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ settles 1 pF in phase 1 at ss_cold
xstop_p top p1b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ twice the NMOS, for mid-rail levels
xssum_n top p2 sum vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about 3 kohm in the loop at ss_cold
xssum_p top p2b sum vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ twice the NMOS, for mid-rail levels

* Bottom-plate switches
xsina_n half_a smp in vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ settles 0.5 pF in phase 1
xsina_p half_a smpb in vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice the NMOS, for mid-rail levels
xststa_n half_a tst levela vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as the input switch
xststa_p half_a tstb levela vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice the NMOS, for mid-rail levels
xsdpa_n half_a dp dpref vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ both halves add up to the top switch
xsdpa_p half_a dpb dpref vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice the NMOS, for mid-rail levels
xsdna_n half_a dn dnref vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as the dp switch
xsdna_p half_a dnb dnref vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice the NMOS, for mid-rail levels
xsinb_n half_b smp in vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ settles 0.5 pF in phase 1
xsinb_p half_b smpb in vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice the NMOS, for mid-rail levels
xststb_n half_b tst levelb vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as the input switch
xststb_p half_b tstb levelb vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice the NMOS, for mid-rail levels
xsdpb_n half_b dp dpref vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ both halves add up to the top switch
xsdpb_p half_b dpb dpref vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice the NMOS, for mid-rail levels
xsdnb_n half_b dn dnref vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as the dp switch
xsdnb_p half_b dnb dnref vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice the NMOS, for mid-rail levels
xsres_n tap p1d res vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, 3 fF load
xsres_p tap p1db res vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xsgnd_n tap p2d vcm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, 3 fF load
xsgnd_p tap p2db vcm vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xsmid_p mid p1b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, gives mid a DC path and resets it with the top plate

* Wire loads
cw_top top vss 5f $ wire estimate
cw_half_a half_a vss 3f $ wire estimate
cw_half_b half_b vss 3f $ wire estimate
cw_tap tap vss 1f $ wire estimate
cw_mid mid vss 3f $ wire estimate
.ends sampling_branch
