* ATEST buffer amplifier, NMOS-input two-stage, closed as a follower one level up
.subckt vdc_testamp VDDH VSS INP INN OUT EN ENB IBTB

* bias input
xswitch IBTB EN bias VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdiode1 bias bias VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdiode2 bias bias VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbiasoff bias ENB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* tail, three times IBTB
* Enabling slews ATEST from 0 V through the Miller capacitor, at tail current over Cc.
* With one unit the slow corner took 81 us to settle, with six it takes 12 us.
xtail1 tail bias VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail2 tail bias VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail3 tail bias VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail4 tail bias VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail5 tail bias VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail6 tail bias VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* input pair
* W/L 1 lets gm rise only about 1.4 times at six times the current, so the slew rate
* rises and the unity-gain frequency stays under the output pole
xinput first INP tail VSS sky130_fd_pr__nfet_g5v0d10v5 w=16 l=16 ad=4.64 as=4.64 pd=32.58 ps=32.58
xfeedback mirror INN tail VSS sky130_fd_pr__nfet_g5v0d10v5 w=16 l=16 ad=4.64 as=4.64 pd=32.58 ps=32.58

* mirror load
* sized so its VSD sits near the driver's VSG, which cancels most of the systematic
* offset, and so the input pair stays saturated at 3.0 V with IN at 2.6 V
xmirror1 mirror mirror VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmirror2 first mirror VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58

* output stage
* wide for gm, so the output pole on 50 pF stays high
xdriver OUT first VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=60 l=1 ad=17.4 as=17.4 pd=120.58 ps=120.58
* sink, eight times IBTB
* It alone pulls ATEST down when the mux goes from VREF to VFB. Eight units took 12 us
* at the slow corner for that fall, sixteen take 8 us and raise the output pole.
xsink1 OUT bias VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink2 OUT bias VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink3 OUT bias VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink4 OUT bias VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink5 OUT bias VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink6 OUT bias VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink7 OUT bias VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink8 OUT bias VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink9 OUT bias VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink10 OUT bias VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink11 OUT bias VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink12 OUT bias VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink13 OUT bias VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink14 OUT bias VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink15 OUT bias VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink16 OUT bias VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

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
