* StrongARM comparator with SR latch

.subckt comparator inp inn clk q qb vdd vss

* switch the tail
xtail tail clk vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ wide so the tail drops fast at 1.62 V

* sense the input
* Note that drainp lies under outn, so outn falls and q rises when inp > inn.
xinputp drainp inp tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ long lvt for offset and headroom at vcm = 0.81 V
xinputn drainn inn tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xinputp

* regenerate the decision
xlatchnp outn outp drainp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum length for regeneration speed
xlatchnn outp outn drainn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xlatchnp
xlatchpp outn outp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the nfet for mobility
xlatchpn outp outn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches xlatchpp

* reset every node
xresetop outp clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ small, a whole half period to reset
xreseton outn clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ matches xresetop
xresetdp drainp clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ small, a whole half period to reset
xresetdn drainn clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ matches xresetdp

* buffer both outputs
* Keep the NAND inputs off outp and outn. A NAND input loads its node by an amount that depends on the stored
* state, and with the latch wired directly that unequal load repeated the last decision at 1 mV.
xbufferpn1 bufferp1 outp vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ small load on the latch node
xbufferpp1 bufferp1 outp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ twice the nfet for mobility
xbuffernn1 buffern1 outn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ matches xbufferpn1
xbuffernp1 buffern1 outn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xbufferpp1
xbufferpn2 setp bufferp1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives one NAND input
xbufferpp2 setp bufferp1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the nfet for mobility
xbuffernn2 setn buffern1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xbufferpn2
xbuffernp2 setn buffern1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches xbufferpp2

* drive q from setn and qb
xsetpa q setn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the clock generator gate and wire
xsetpb q qb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as xsetpa
xsetna q setn setmid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ w=1 for the two-high stack
xsetnb setmid qb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as xsetna

* drive qb from setp and q
xclearpa qb setp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror of the set side
xclearpb qb q vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as xclearpa
xclearna qb setp clearmid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as xsetna
xclearnb clearmid q vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as xsetnb

* add wire loads
cw_tail tail vss 2f $ wire estimate
cw_drainp drainp vss 2f $ wire estimate
cw_drainn drainn vss 2f $ wire estimate
cw_outp outp vss 3f $ wire estimate
cw_outn outn vss 3f $ wire estimate
cw_bufferp1 bufferp1 vss 1f $ wire estimate
cw_buffern1 buffern1 vss 1f $ wire estimate
cw_setp setp vss 1f $ wire estimate
cw_setn setn vss 1f $ wire estimate
cw_setmid setmid vss 0.5f $ wire estimate
cw_clearmid clearmid vss 0.5f $ wire estimate

.ends comparator
