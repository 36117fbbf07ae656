* VDC error amplifier with PG follower and overload boost
.subckt vdc_ea VDDH VSS ENH ENHB VREFD VFB IBEA ISNS PG VOUT

* bias mirror, 0.5 uA units
Xbias_dio0 IBEA IBEA VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xbias_dio1 IBEA IBEA VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xbias_dio2 IBEA IBEA VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xbias_dio3 IBEA IBEA VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xbias_pn0 bias_p IBEA VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xbias_pn1 bias_p IBEA VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xbias_pd bias_p bias_p VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

* cascode gate bias
* the narrow device runs in triode and leaves the top sources one overdrive
Xcasc_pt casc_k casc_p VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xcasc_pd casc_p casc_p casc_k VDDH sky130_fd_pr__pfet_g5v0d10v5 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xcasc_pn casc_p IBEA VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xcasc_np casc_n bias_p VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xcasc_nd casc_n casc_n VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

* input pair, split tail
Xtail_fb0 src_fb IBEA VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xtail_fb1 src_fb IBEA VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xtail_fb2 src_fb IBEA VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xtail_fb3 src_fb IBEA VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xtail_ref0 src_ref IBEA VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xtail_ref1 src_ref IBEA VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xtail_ref2 src_ref IBEA VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xtail_ref3 src_ref IBEA VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xin_fb0 fold_fb VFB src_fb VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xin_fb1 fold_fb VFB src_fb VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xin_ref0 fold_ref refh src_ref VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xin_ref1 fold_ref refh src_ref VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
* degeneration sets gm near 3 uS whatever the bias
Xdegen src_fb src_ref VSS sky130_fd_pr__res_high_po_0p35 l=390

* folded cascode
Xtop_fb0 fold_fb bias_p VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xtop_fb1 fold_fb bias_p VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xtop_fb2 fold_fb bias_p VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xtop_ref0 fold_ref bias_p VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xtop_ref1 fold_ref bias_p VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xtop_ref2 fold_ref bias_p VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xpc_fb mirror casc_p fold_fb VDDH sky130_fd_pr__pfet_g5v0d10v5 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xpc_ref amp casc_p fold_ref VDDH sky130_fd_pr__pfet_g5v0d10v5 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
* long cascodes hold the output resistance at amp at 125 C, which sets the line change
Xnc_fb mirror casc_n mid_fb VSS sky130_fd_pr__nfet_g5v0d10v5 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xnc_ref amp_lo casc_n mid_ref VSS sky130_fd_pr__nfet_g5v0d10v5 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
* A second cascode splits the 4 V that amp sits above ground at high VDDH. With Xnc_ref alone across it,
* impact ionisation in Xnc_ref drew 46 nA from amp at fast and 5.5 V, which put VFB 20 mV above the
* reference. It runs in triode at 3.0 V, where amp is low.
Xnc2 amp casc2 amp_lo VSS sky130_fd_pr__nfet_g5v0d10v5 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xcasc2_p casc2 bias_p VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xcasc2_d0 casc2 casc2 casc2_a VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xcasc2_d1 casc2_a casc2_a casc2_b VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xcasc2_d2 casc2_b casc2_b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xnm_fb mid_fb mirror VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xnm_ref mid_ref mirror VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Miller capacitor, 5.6 pF
Xcc0 VOUT amp sky130_fd_pr__cap_mim_m3_1 w=53 l=53

* PG follower in its own n-well
* wide so that its VSG stays near threshold at 5 mA
Xfollow VSS amp PG PG sky130_fd_pr__pfet_g5v0d10v5 w=200 l=0.5 nf=8 ad=29 as=36.25 pd=202.3 ps=252.9

* follower bias, floor plus sense current
Xfloor0 follow_p IBEA VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xfloor1 follow_p IBEA VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xfloor2 follow_p IBEA VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xfloor3 follow_p IBEA VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xfloor4 follow_p IBEA VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xfloor5 follow_p IBEA VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xfloor6 follow_p IBEA VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xfloor7 follow_p IBEA VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xfloor8 follow_p IBEA VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xfloor9 follow_p IBEA VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xsns_dio0 ISNS ISNS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xsns_dio1 ISNS ISNS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xsns_out follow_p ISNS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xfb_dio follow_p follow_p VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
Xfb_out0 PG follow_p VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
Xfb_out1 PG follow_p VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58

* overvoltage boost
* The 4:1 ratio against an equal dead-zone current puts the threshold near 5 % of the reference, about
* 50 mV at 27 C against a 3-sigma offset of about 10 mV.
Xov_ref0 ov_y refh ov_x VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xov_ref1 ov_y refh ov_x VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xov_ref2 ov_y refh ov_x VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xov_ref3 ov_y refh ov_x VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* narrow sink keeps its VGS above ov_x, so that ov_ref stays saturated
Xov_sink ov_x ov_y VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xov_bias ov_y bias_p VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xov_det ov_z VFB ov_x VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xov_dz ov_z bias_p VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xov_dio ov_z ov_z VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xov_out0 amp ov_z VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xov_out1 amp ov_z VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xov_out2 amp ov_z VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xov_out3 amp ov_z VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xov_out4 amp ov_z VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xov_out5 amp ov_z VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xov_out6 amp ov_z VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xov_out7 amp ov_z VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xov_out8 amp ov_z VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xov_out9 amp ov_z VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* PG is lifted together with amp so that the follower does not hold it back
Xov_pg0 PG ov_z VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xov_pg1 PG ov_z VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xov_pg2 PG ov_z VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xov_pg3 PG ov_z VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xov_pg4 PG ov_z VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xov_pg5 PG ov_z VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xov_pg6 PG ov_z VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xov_pg7 PG ov_z VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xov_pg8 PG ov_z VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xov_pg9 PG ov_z VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* VOUT shunt
* sinks the pass current that the loop cannot cut in time when the load is released
Xov_sh shunt_g ov_z VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xshunt_dio shunt_g shunt_g VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xshunt VOUT shunt_g VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=200 l=0.5 nf=8 ad=29 as=36.25 pd=202.3 ps=252.9

* undervoltage boost
* A plain pair follows VFB without a slow internal node. Its 7/16-tail dead zone trips at a 1.56:1 split,
* about 16 mV below the reference at 27 C, against a 3-sigma offset of about 11 mV (pair at 8.2 mV um,
* dead-zone source against the tail mirror).
* The VFB side draws its 5 uA from VOUT rather than VDDH, so the pass device idles on it too and
* answers a load edge from a higher current, at no cost in quiescent current.
Xuv_fb0 VOUT VFB uv_x VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xuv_fb1 VOUT VFB uv_x VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xuv_det uv_z refh uv_x VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xuv_tail0 uv_x IBEA VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xuv_tail1 uv_x IBEA VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xuv_tail2 uv_x IBEA VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xuv_tail3 uv_x IBEA VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xuv_tail4 uv_x IBEA VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xuv_tail5 uv_x IBEA VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xuv_tail6 uv_x IBEA VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xuv_tail7 uv_x IBEA VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xuv_tail8 uv_x IBEA VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xuv_tail9 uv_x IBEA VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xuv_tail10 uv_x IBEA VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xuv_tail11 uv_x IBEA VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xuv_tail12 uv_x IBEA VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xuv_tail13 uv_x IBEA VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xuv_tail14 uv_x IBEA VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xuv_tail15 uv_x IBEA VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xuv_dz uv_z bias_p VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=28 l=4 ad=8.12 as=8.12 pd=56.58 ps=56.58
* uv_z clamp
* The dead-zone surplus leaves through Xuv_cl, which holds uv_z a few UT short of turning Xuv_dio on.
* The clamp sets the idle current of Xuv_pm to about 40 % of the Xuv_drain current at 27 C, and the
* 3-sigma VSG error of Xuv_ra, Xuv_rb and Xuv_pm (about 24 mV at 12 mV um) moves it by about 2x, to 80 %.
Xuv_ra uv_ra uv_ra VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xuv_rb uv_rb uv_rb uv_ra VDDH sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xuv_rn uv_rb IBEA VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xuv_cl VSS uv_rb uv_z VDDH sky130_fd_pr__pfet_g5v0d10v5 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
* 1 um mirror devices, because at 0.5 um DIBL raised their idle current nine times from 3.0 to 5.5 V
Xuv_dio uv_z uv_z VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xuv_pm0 uv_m uv_z VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xuv_pm1 uv_m uv_z VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* uv_m is drained at once when the trip ends, so that the boost leaves no tail on amp
Xuv_drain0 uv_m IBEA VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xuv_drain1 uv_m IBEA VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xuv_nd uv_m uv_m VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xuv_out0 amp uv_m VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xuv_out1 amp uv_m VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xuv_out2 amp uv_m VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xuv_out3 amp uv_m VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* pass gate side of the undervoltage boost
* A second copy of the detector current pulls PG directly, which turns the pass device on within tens of
* ns and cannot overshoot, because PG returns to the follower when the trip ends. Its drain is half the
* amp side's, so it answers sooner. A quarter drain was faster still, but then this copy could take all
* of the follower's bias before the amp side tripped, and after start-up at ss and 5.5 V it held VOUT
* 20 mV low at the dead zone while the OTA alone walked amp down for over 100 us.
Xuv_pp0 uv_p uv_z VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xuv_pp1 uv_p uv_z VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xuv_pdr uv_p IBEA VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xuv_pd uv_p uv_p VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xuv_pg0 PG uv_p VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xuv_pg1 PG uv_p VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xuv_pg2 PG uv_p VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xuv_pg3 PG uv_p VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* reference hold
* The filter capacitor holds the reference against kickback from the boost detectors, whose gates it
* drives through megohms. Its switch is open from EN low until ok, because the core
* pulls VREF to 0 V on disable and VREFD follows it down. A short EN low pulse would otherwise restart
* the loop on a low reference and discharge VOUT through the shunt.
Xref_n VREFD ok refh VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xref_p VREFD ok_b refh VDDH sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xvrefd_c refh VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22
* While the pass drive is parked, refh follows VFB instead. The loop then restarts from where VOUT has
* decayed to, and refh climbs back to VREFD through the divider's megohms over a few microseconds.
Xtrack_n0 VFB park track_n VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xtrack_n1 track_n ok_b refh VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xtrack_p0 VFB park_b track_p VDDH sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xtrack_p1 track_p ok refh VDDH sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bias-ready hold
* A bias copy charges bias_ok once VREFD is up, and one inverter pair turns it into ok and ok_b.
* Every hold in the cell releases on ok, so no path can start before the others.
Xok_up bias_ok bias_p VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xok_c bias_ok VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
Xokb_n ok_b bias_ok VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xokb_p ok_b bias_ok VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xok_n ok ok_b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xok_p ok ok_b VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* The local bias below keeps bias_p alive while the core wakes, so bias_ok also waits for VREFD.
Xref_low_n ref_low VREFD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xref_low_p ref_low bias_p VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xok_ref bias_ok ref_low ok_ref VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* only until ok, since VREFD sags when the switch first joins it to refh
Xok_refen ok_ref ok_b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* The overload paths are held off until ok. When EN falls, VFB and the held reference stay up while the
* bias collapses, which fired the shunt, and on restart the core's start-up kick floods the detector tails.
Xhold_ovz ov_z ok VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xhold_sh shunt_g ok_b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xhold_uv uv_m ok_b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xhold_uvp uv_p ok_b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* disable
* The bias is cut only once EN has been low for the ride-through time (park high).
Xoff_bias_n IBEA ENHB off_n VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xpark_bias_n off_n park VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xpark_bias_p off_p park_b VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xoff_bias_p bias_p ENH off_p VDDH sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xpark_follow off_f park_b VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xoff_follow follow_p ENH off_f VDDH sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xoff_ok bias_ok ENHB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ride-through timer
* When EN falls the core stops, but the loop keeps running on the held reference and a local bias
* from VOUT until ride has run down. VOUT then holds through a short EN low pulse and through the
* core's wake-up after it, which takes about 7 us at slow and 3.0 V.
* ride is charged while ok is high and discharged while EN is low. The discharge is gated by VOUT rather
* than VDDH, so the delay does not scale with the supply.
Xride_c ride VSS sky130_fd_pr__cap_mim_m3_1 w=28 l=28
Xride_up ride ok_b VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xride_dn0 ride VOUT ride_1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xride_dn1 ride_1 VOUT ride_2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xride_dn2 ride_2 VOUT ride_s VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xride_en ride_s ENHB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* once past the trip, park empties ride, so the inverters do not dwell near mid-rail
Xride_latch ride park ride_s VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xpark_n park ride VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xpark_p park ride VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xparkb_n park_b park VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xparkb_p park_b park VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* local bias
* on while ok is low and ride has not run down (keep_b low)
Xkeep_n0 keep_b ok_b keep_m VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xkeep_n1 keep_m park_b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xkeep_p0 keep_b ok_b VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xkeep_p1 keep_b park_b VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* a resistor sets about the core's 2 uA, since a PMOS from VOUT has too little overdrive to be repeatable
Xkeep_sw keep_r keep_b VOUT VDDH sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xkeep_res keep_r IBEA VSS sky130_fd_pr__res_high_po_0p35 l=330

* pass drive park
* amp is parked at VDDH as well as PG, because a low amp lets the follower pull PG down when EN rises.
* Its pull-up waits for late_b, which ramps down about a microsecond after park. PG has then turned the
* pass device off and VOUT is falling, so amp's step through Cc no longer lifts VOUT by 40 to 50 mV.
Xhold_amp amp_h ok VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xpark_amp amp late_b amp_h VDDH sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xlate_p late_b park VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xlate_n0 late_b VOUT late_1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xlate_n1 late_1 VOUT late_s VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xlate_en late_s park VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xlate_c late_b VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
Xhold_pg pg_h ok VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xpark_pg PG park_b pg_h VDDH sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
cw_ok ok VSS 3f
cw_track_n track_n VSS 1f
cw_track_p track_p VSS 1f
cw_ref_low ref_low VSS 3f
cw_ride ride VSS 5f
cw_park park VSS 3f
cw_park_b park_b VSS 3f
cw_keep_b keep_b VSS 3f
cw_keep_r keep_r VSS 3f
cw_late_b late_b VSS 3f
cw_amp_h amp_h VSS 2f
cw_pg_h pg_h VSS 2f

* estimated wire load
cw_amp amp VSS 30f
cw_amp_lo amp_lo VSS 5f
cw_casc2 casc2 VSS 3f
cw_pg PG VSS 100f
cw_fold_fb fold_fb VSS 5f
cw_fold_ref fold_ref VSS 5f
cw_src_fb src_fb VSS 5f
cw_src_ref src_ref VSS 5f
cw_mirror mirror VSS 5f
cw_follow_p follow_p VSS 10f
cw_isns ISNS VSS 10f
cw_ov_x ov_x VSS 3f
cw_ov_y ov_y VSS 3f
cw_ov_z ov_z VSS 3f
cw_uv_x uv_x VSS 3f
cw_uv_z uv_z VSS 3f
cw_uv_ra uv_ra VSS 3f
cw_uv_rb uv_rb VSS 3f
cw_uv_m uv_m VSS 3f
cw_uv_p uv_p VSS 3f
cw_shunt_g shunt_g VSS 20f
cw_bias_ok bias_ok VSS 5f
cw_vfb VFB VSS 10f
cw_vrefd VREFD VSS 10f
cw_refh refh VSS 5f
cw_ok_b ok_b VSS 3f

.ends vdc_ea
