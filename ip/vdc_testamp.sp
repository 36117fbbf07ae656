* ATEST buffer amplifier, NMOS-input two-stage, closed as a follower one level up
.subckt vdc_testamp VDDH VSS INP INN OUT EN ENB IBTB

* bias input
xswitch IBTB EN bias VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdiode1 bias bias VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdiode2 bias bias VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbiasoff bias ENB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* tail, half of IBTB for a small Cc
xtail tail bias VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* input pair
* large area for offset, weak inversion for gm
xinput first INP tail VSS sky130_fd_pr__nfet_g5v0d10v5 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xfeedback mirror INN tail VSS sky130_fd_pr__nfet_g5v0d10v5 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58

* mirror load
* long L keeps its gm, and so its offset share, low
xmirror1 mirror mirror VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=10 l=16 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmirror2 first mirror VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=10 l=16 ad=2.9 as=2.9 pd=20.58 ps=20.58

* output stage
* wide for gm, so the output pole on 50 pF stays high
xdriver OUT first VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=60 l=1 ad=17.4 as=17.4 pd=120.58 ps=120.58
xsink1 OUT bias VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink2 OUT bias VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink3 OUT bias VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink4 OUT bias VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink5 OUT bias VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink6 OUT bias VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink7 OUT bias VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink8 OUT bias VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* driver off when disabled
xdriveroff first EN VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Miller compensation
xcomp1 OUT zero sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcomp2 OUT zero sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xnull zero first VSS sky130_fd_pr__res_high_po_0p35 l=60

* estimated wire load
cw_bias bias VSS 5f
cw_tail tail VSS 3f
cw_mirror mirror VSS 3f
cw_first first VSS 5f
cw_zero zero VSS 3f
cw_out OUT VSS 20f
.ends vdc_testamp
