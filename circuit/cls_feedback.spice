* CLS feedback network
.subckt cls_feedback sum out vo vcm trk trkb ser serb vdd vss

* Feedback and level-shift capacitors
xcf1 sum out sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 $ four units, 2 pF
xcf2 sum out sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 $ four units, 2 pF
xcf3 sum out sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 $ four units, 2 pF
xcf4 sum out sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 $ four units, 2 pF
xcls1 out shift sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 $ four units, 2 pF
xcls2 out shift sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 $ four units, 2 pF
xcls3 out shift sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 $ four units, 2 pF
xcls4 out shift sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 $ four units, 2 pF

* CLS switches
xsdir_n vo trk out vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ carries the load current in the estimation subphases
xsdir_p vo trkb out vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ twice the NMOS, for mid-rail levels
xstrk_n shift trk vcm vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ tracks 2 pF within the estimation subphase
xstrk_p shift trkb vcm vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ twice the NMOS, for mid-rail levels
xsser_n vo ser shift vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ in the loop in the level-shift subphases
xsser_p vo serb shift vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ twice the NMOS, for mid-rail levels

* Wire loads
cw_shift shift vss 3f $ wire estimate
cw_out out vss 10f $ wire estimate
.ends cls_feedback
