* Folded-cascode OTA

.subckt ota_core inp inn outp outn cmc ibias vdd vss

* NMOS reference, cascoded so that its Vds matches the tail and sinks
xref_n refn_mid ibias vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ NMOS unit, 10 uA
xref_nc ibias vcn refn_mid vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cascode density of the output branch

* PMOS reference
xmir_p mirp_mid ibias vss vss sky130_fd_pr__nfet_01v8 w=3.125 l=0.5 ad=0.9062 as=0.9062 pd=6.83 ps=6.83 $ 6.25 uA, sets the sources about 7 % above the tail
xmir_pc vbp vcn mirp_mid vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches its Vds to the reference
xref_p refp_mid vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ half a PMOS unit
xref_pc vbp vcp refp_mid vdd sky130_fd_pr__pfet_01v8_lvt w=7.5 l=0.35 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ wide, so it stays saturated at low Vsg

* Cascode biases
xmir_cp vcp ibias vss vss sky130_fd_pr__nfet_01v8 w=1.25 l=0.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ 2.5 uA
xdiode_cp vcp vcp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weak diode, about 0.25 V Vds on the sources
xmir_cn vcn vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 3 uA
xdiode_cn vcn vcn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak diode, about 0.22 V Vds on the sinks

* Start-up
* The cascoded references need vcn, which comes from the PMOS reference they feed.
* This diode lets ibias charge vcn while the loop is off, and is reverse biased once it runs.
xstart ibias ibias vcn vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, leaks pA in operation

* Tail
xtail tail ibias vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=84.64 ps=84.64 $ eight reference units, 80 uA

* Input pair
xin_p foldn inp tail vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ near weak inversion for headroom at ss, -40 C
xin_n foldp inn tail vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58

* Folding sources
xsrc_n foldn vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=128 l=0.5 ad=37.12 as=37.12 pd=260.6 ps=260.6 $ eight PMOS units, about 87 uA
xsrc_p foldp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=128 l=0.5 ad=37.12 as=37.12 pd=260.6 ps=260.6

* Cascodes
xcasp_n outn vcp foldn vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ short, keeps the gain near 40 dB
xcasp_p outp vcp foldp vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 ad=8.7 as=8.7 pd=60.58 ps=60.58
xcasn_n outn vcn sinkn vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ about 0.1 V Vdsat
xcasn_p outp vcn sinkp vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58

* Output sinks on the common-mode control
xsink_n sinkn cmc vss vss sky130_fd_pr__nfet_01v8 w=39.9 l=2 ad=11.57 as=11.57 pd=80.38 ps=80.38 $ long against flicker noise, W keeps cmc within 25 mV of the reference
xsink_p sinkp cmc vss vss sky130_fd_pr__nfet_01v8 w=39.9 l=2 ad=11.57 as=11.57 pd=80.38 ps=80.38

* Wire loads
cw_foldn foldn vss 3f $ wire estimate
cw_foldp foldp vss 3f $ wire estimate
cw_sinkn sinkn vss 2f $ wire estimate
cw_sinkp sinkp vss 2f $ wire estimate
cw_tail tail vss 3f $ wire estimate
cw_vbp vbp vss 5f $ wire estimate
cw_vcp vcp vss 5f $ wire estimate
cw_vcn vcn vss 5f $ wire estimate
cw_refn_mid refn_mid vss 1f $ wire estimate
cw_mirp_mid mirp_mid vss 1f $ wire estimate
cw_refp_mid refp_mid vss 1f $ wire estimate

.ends ota_core

.subckt ota_cmfb outp outn cmc vcm vbref p1 p1b p2 p2b vdd vss

* Sensing capacitors
xsense_p cmc outp sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5 $ 150 fF
xsense_n cmc outn sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5

* Refresh capacitors
xrefresh_p ctrl_p share_p sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5 $ equal to the sensing capacitor, halves the error each cycle
xrefresh_n ctrl_n share_n sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5

* Charge on p2
xs_vcm_pn share_p p2 vcm vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs_vcm_pp share_p p2b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs_vcm_nn share_n p2 vcm vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs_vcm_np share_n p2b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs_ref_p ctrl_p p2 vbref vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ NMOS alone, the reference sits near 0.7 V
xs_ref_n ctrl_n p2 vbref vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* Share on p1
xs_out_pn share_p p1 outp vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs_out_pp share_p p1b outp vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs_out_nn share_n p1 outn vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs_out_np share_n p1b outn vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs_cmc_p ctrl_p p1 cmc vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs_cmc_n ctrl_n p1 cmc vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* Wire loads
cw_cmc cmc vss 4f $ wire estimate
cw_share_p share_p vss 2f $ wire estimate
cw_share_n share_n vss 2f $ wire estimate
cw_ctrl_p ctrl_p vss 2f $ wire estimate
cw_ctrl_n ctrl_n vss 2f $ wire estimate

.ends ota_cmfb

.subckt ota inp inn outp outn vcm ibias p1 p1b p2 p2b vdd vss
xcore inp inn outp outn cmc ibias vdd vss ota_core
xcmfb outp outn cmc vcm ibias p1 p1b p2 p2b vdd vss ota_cmfb
.ends ota
