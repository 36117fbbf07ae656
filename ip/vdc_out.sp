* VDC output stage: pass device, sense copy, trimmed divider, test sink (divider and tap tree typed out by scripts/divider_taps.py)
.subckt vdc_out VDDH VSS PG VOUT VFB ISNS T0 T0B T1 T1B T2 T2B T3 T3B SINK

* pass device, 20 x 200 um, sized for 5 mA at ss, 3.0 V, -40 C
Xpass0 VOUT PG VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=200 l=0.5 nf=10 ad=29 as=34.8 pd=202.9 ps=243.5
Xpass1 VOUT PG VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=200 l=0.5 nf=10 ad=29 as=34.8 pd=202.9 ps=243.5
Xpass2 VOUT PG VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=200 l=0.5 nf=10 ad=29 as=34.8 pd=202.9 ps=243.5
Xpass3 VOUT PG VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=200 l=0.5 nf=10 ad=29 as=34.8 pd=202.9 ps=243.5
Xpass4 VOUT PG VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=200 l=0.5 nf=10 ad=29 as=34.8 pd=202.9 ps=243.5
Xpass5 VOUT PG VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=200 l=0.5 nf=10 ad=29 as=34.8 pd=202.9 ps=243.5
Xpass6 VOUT PG VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=200 l=0.5 nf=10 ad=29 as=34.8 pd=202.9 ps=243.5
Xpass7 VOUT PG VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=200 l=0.5 nf=10 ad=29 as=34.8 pd=202.9 ps=243.5
Xpass8 VOUT PG VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=200 l=0.5 nf=10 ad=29 as=34.8 pd=202.9 ps=243.5
Xpass9 VOUT PG VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=200 l=0.5 nf=10 ad=29 as=34.8 pd=202.9 ps=243.5
Xpass10 VOUT PG VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=200 l=0.5 nf=10 ad=29 as=34.8 pd=202.9 ps=243.5
Xpass11 VOUT PG VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=200 l=0.5 nf=10 ad=29 as=34.8 pd=202.9 ps=243.5
Xpass12 VOUT PG VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=200 l=0.5 nf=10 ad=29 as=34.8 pd=202.9 ps=243.5
Xpass13 VOUT PG VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=200 l=0.5 nf=10 ad=29 as=34.8 pd=202.9 ps=243.5
Xpass14 VOUT PG VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=200 l=0.5 nf=10 ad=29 as=34.8 pd=202.9 ps=243.5
Xpass15 VOUT PG VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=200 l=0.5 nf=10 ad=29 as=34.8 pd=202.9 ps=243.5
Xpass16 VOUT PG VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=200 l=0.5 nf=10 ad=29 as=34.8 pd=202.9 ps=243.5
Xpass17 VOUT PG VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=200 l=0.5 nf=10 ad=29 as=34.8 pd=202.9 ps=243.5
Xpass18 VOUT PG VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=200 l=0.5 nf=10 ad=29 as=34.8 pd=202.9 ps=243.5
Xpass19 VOUT PG VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=200 l=0.5 nf=10 ad=29 as=34.8 pd=202.9 ps=243.5

* sense copy, 1/50 of the pass device, same finger
Xsense ISNS PG VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=80 l=0.5 nf=4 ad=11.6 as=17.4 pd=81.16 ps=121.7

* divider, 72 x 2.5 kOhm, taps at 53 to 68 units
Xdiv0 div1 VSS VSS sky130_fd_pr__res_high_po_0p69 l=4.2
Xdiv1 div2 div1 VSS sky130_fd_pr__res_high_po_0p69 l=4.2
Xdiv2 div3 div2 VSS sky130_fd_pr__res_high_po_0p69 l=4.2
Xdiv3 div4 div3 VSS sky130_fd_pr__res_high_po_0p69 l=4.2
Xdiv4 div5 div4 VSS sky130_fd_pr__res_high_po_0p69 l=4.2
Xdiv5 div6 div5 VSS sky130_fd_pr__res_high_po_0p69 l=4.2
Xdiv6 div7 div6 VSS sky130_fd_pr__res_high_po_0p69 l=4.2
Xdiv7 div8 div7 VSS sky130_fd_pr__res_high_po_0p69 l=4.2
Xdiv8 div9 div8 VSS sky130_fd_pr__res_high_po_0p69 l=4.2
Xdiv9 div10 div9 VSS sky130_fd_pr__res_high_po_0p69 l=4.2
Xdiv10 div11 div10 VSS sky130_fd_pr__res_high_po_0p69 l=4.2
Xdiv11 div12 div11 VSS sky130_fd_pr__res_high_po_0p69 l=4.2
Xdiv12 div13 div12 VSS sky130_fd_pr__res_high_po_0p69 l=4.2
Xdiv13 div14 div13 VSS sky130_fd_pr__res_high_po_0p69 l=4.2
Xdiv14 div15 div14 VSS sky130_fd_pr__res_high_po_0p69 l=4.2
Xdiv15 div16 div15 VSS sky130_fd_pr__res_high_po_0p69 l=4.2
Xdiv16 div17 div16 VSS sky130_fd_pr__res_high_po_0p69 l=4.2
Xdiv17 div18 div17 VSS sky130_fd_pr__res_high_po_0p69 l=4.2
Xdiv18 div19 div18 VSS sky130_fd_pr__res_high_po_0p69 l=4.2
Xdiv19 div20 div19 VSS sky130_fd_pr__res_high_po_0p69 l=4.2
Xdiv20 div21 div20 VSS sky130_fd_pr__res_high_po_0p69 l=4.2
Xdiv21 div22 div21 VSS sky130_fd_pr__res_high_po_0p69 l=4.2
Xdiv22 div23 div22 VSS sky130_fd_pr__res_high_po_0p69 l=4.2
Xdiv23 div24 div23 VSS sky130_fd_pr__res_high_po_0p69 l=4.2
Xdiv24 div25 div24 VSS sky130_fd_pr__res_high_po_0p69 l=4.2
Xdiv25 div26 div25 VSS sky130_fd_pr__res_high_po_0p69 l=4.2
Xdiv26 div27 div26 VSS sky130_fd_pr__res_high_po_0p69 l=4.2
Xdiv27 div28 div27 VSS sky130_fd_pr__res_high_po_0p69 l=4.2
Xdiv28 div29 div28 VSS sky130_fd_pr__res_high_po_0p69 l=4.2
Xdiv29 div30 div29 VSS sky130_fd_pr__res_high_po_0p69 l=4.2
Xdiv30 div31 div30 VSS sky130_fd_pr__res_high_po_0p69 l=4.2
Xdiv31 div32 div31 VSS sky130_fd_pr__res_high_po_0p69 l=4.2
Xdiv32 div33 div32 VSS sky130_fd_pr__res_high_po_0p69 l=4.2
Xdiv33 div34 div33 VSS sky130_fd_pr__res_high_po_0p69 l=4.2
Xdiv34 div35 div34 VSS sky130_fd_pr__res_high_po_0p69 l=4.2
Xdiv35 div36 div35 VSS sky130_fd_pr__res_high_po_0p69 l=4.2
Xdiv36 div37 div36 VSS sky130_fd_pr__res_high_po_0p69 l=4.2
Xdiv37 div38 div37 VSS sky130_fd_pr__res_high_po_0p69 l=4.2
Xdiv38 div39 div38 VSS sky130_fd_pr__res_high_po_0p69 l=4.2
Xdiv39 div40 div39 VSS sky130_fd_pr__res_high_po_0p69 l=4.2
Xdiv40 div41 div40 VSS sky130_fd_pr__res_high_po_0p69 l=4.2
Xdiv41 div42 div41 VSS sky130_fd_pr__res_high_po_0p69 l=4.2
Xdiv42 div43 div42 VSS sky130_fd_pr__res_high_po_0p69 l=4.2
Xdiv43 div44 div43 VSS sky130_fd_pr__res_high_po_0p69 l=4.2
Xdiv44 div45 div44 VSS sky130_fd_pr__res_high_po_0p69 l=4.2
Xdiv45 div46 div45 VSS sky130_fd_pr__res_high_po_0p69 l=4.2
Xdiv46 div47 div46 VSS sky130_fd_pr__res_high_po_0p69 l=4.2
Xdiv47 div48 div47 VSS sky130_fd_pr__res_high_po_0p69 l=4.2
Xdiv48 div49 div48 VSS sky130_fd_pr__res_high_po_0p69 l=4.2
Xdiv49 div50 div49 VSS sky130_fd_pr__res_high_po_0p69 l=4.2
Xdiv50 div51 div50 VSS sky130_fd_pr__res_high_po_0p69 l=4.2
Xdiv51 div52 div51 VSS sky130_fd_pr__res_high_po_0p69 l=4.2
Xdiv52 div53 div52 VSS sky130_fd_pr__res_high_po_0p69 l=4.2
Xdiv53 div54 div53 VSS sky130_fd_pr__res_high_po_0p69 l=4.2
Xdiv54 div55 div54 VSS sky130_fd_pr__res_high_po_0p69 l=4.2
Xdiv55 div56 div55 VSS sky130_fd_pr__res_high_po_0p69 l=4.2
Xdiv56 div57 div56 VSS sky130_fd_pr__res_high_po_0p69 l=4.2
Xdiv57 div58 div57 VSS sky130_fd_pr__res_high_po_0p69 l=4.2
Xdiv58 div59 div58 VSS sky130_fd_pr__res_high_po_0p69 l=4.2
Xdiv59 div60 div59 VSS sky130_fd_pr__res_high_po_0p69 l=4.2
Xdiv60 div61 div60 VSS sky130_fd_pr__res_high_po_0p69 l=4.2
Xdiv61 div62 div61 VSS sky130_fd_pr__res_high_po_0p69 l=4.2
Xdiv62 div63 div62 VSS sky130_fd_pr__res_high_po_0p69 l=4.2
Xdiv63 div64 div63 VSS sky130_fd_pr__res_high_po_0p69 l=4.2
Xdiv64 div65 div64 VSS sky130_fd_pr__res_high_po_0p69 l=4.2
Xdiv65 div66 div65 VSS sky130_fd_pr__res_high_po_0p69 l=4.2
Xdiv66 div67 div66 VSS sky130_fd_pr__res_high_po_0p69 l=4.2
Xdiv67 div68 div67 VSS sky130_fd_pr__res_high_po_0p69 l=4.2
Xdiv68 div69 div68 VSS sky130_fd_pr__res_high_po_0p69 l=4.2
Xdiv69 div70 div69 VSS sky130_fd_pr__res_high_po_0p69 l=4.2
Xdiv70 div71 div70 VSS sky130_fd_pr__res_high_po_0p69 l=4.2
Xdiv71 VOUT div71 VSS sky130_fd_pr__res_high_po_0p69 l=4.2

* feedforward capacitor
* VFB follows a fast VOUT step at once instead of through the tap tree, so the boost detectors see it early
Xff VOUT VFB sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* tap tree
Xn0_0a div68 T0B sel0_0 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xp0_0a div68 T0 sel0_0 VDDH sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xn0_0b div67 T0 sel0_0 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xp0_0b div67 T0B sel0_0 VDDH sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xn0_1a div66 T0B sel0_1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xp0_1a div66 T0 sel0_1 VDDH sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xn0_1b div65 T0 sel0_1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xp0_1b div65 T0B sel0_1 VDDH sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xn0_2a div64 T0B sel0_2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xp0_2a div64 T0 sel0_2 VDDH sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xn0_2b div63 T0 sel0_2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xp0_2b div63 T0B sel0_2 VDDH sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xn0_3a div62 T0B sel0_3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xp0_3a div62 T0 sel0_3 VDDH sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xn0_3b div61 T0 sel0_3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xp0_3b div61 T0B sel0_3 VDDH sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xn0_4a div60 T0B sel0_4 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xp0_4a div60 T0 sel0_4 VDDH sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xn0_4b div59 T0 sel0_4 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xp0_4b div59 T0B sel0_4 VDDH sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xn0_5a div58 T0B sel0_5 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xp0_5a div58 T0 sel0_5 VDDH sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xn0_5b div57 T0 sel0_5 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xp0_5b div57 T0B sel0_5 VDDH sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xn0_6a div56 T0B sel0_6 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xp0_6a div56 T0 sel0_6 VDDH sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xn0_6b div55 T0 sel0_6 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xp0_6b div55 T0B sel0_6 VDDH sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xn0_7a div54 T0B sel0_7 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xp0_7a div54 T0 sel0_7 VDDH sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xn0_7b div53 T0 sel0_7 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xp0_7b div53 T0B sel0_7 VDDH sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xn1_0a sel0_0 T1B sel1_0 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xp1_0a sel0_0 T1 sel1_0 VDDH sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xn1_0b sel0_1 T1 sel1_0 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xp1_0b sel0_1 T1B sel1_0 VDDH sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xn1_1a sel0_2 T1B sel1_1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xp1_1a sel0_2 T1 sel1_1 VDDH sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xn1_1b sel0_3 T1 sel1_1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xp1_1b sel0_3 T1B sel1_1 VDDH sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xn1_2a sel0_4 T1B sel1_2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xp1_2a sel0_4 T1 sel1_2 VDDH sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xn1_2b sel0_5 T1 sel1_2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xp1_2b sel0_5 T1B sel1_2 VDDH sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xn1_3a sel0_6 T1B sel1_3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xp1_3a sel0_6 T1 sel1_3 VDDH sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xn1_3b sel0_7 T1 sel1_3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xp1_3b sel0_7 T1B sel1_3 VDDH sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xn2_0a sel1_0 T2B sel2_0 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xp2_0a sel1_0 T2 sel2_0 VDDH sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xn2_0b sel1_1 T2 sel2_0 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xp2_0b sel1_1 T2B sel2_0 VDDH sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xn2_1a sel1_2 T2B sel2_1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xp2_1a sel1_2 T2 sel2_1 VDDH sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xn2_1b sel1_3 T2 sel2_1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xp2_1b sel1_3 T2B sel2_1 VDDH sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xn3_0a sel2_0 T3B VFB VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xp3_0a sel2_0 T3 VFB VDDH sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xn3_0b sel2_1 T3 VFB VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xp3_0b sel2_1 T3B VFB VDDH sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* test sink
* The length puts the switch current as far above 0.85 mA at slow (cold, high sheet) as it is
* below 1.15 mA at fast (hot, low sheet).
Xsink_res VOUT sink_d VSS sky130_fd_pr__res_high_po_5p73 l=30.3
* wide switch keeps its drop near 2 % of VOUT
Xsink_sw sink_d sink_g VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58

* sink gate filter
* SINK arrives with a logic edge, and a 1 mA step that fast overshoots VOUT, so the switch gate is slowed to a few us
Xsink_rg SINK sink_g VSS sky130_fd_pr__res_high_po_0p35 l=800
Xsink_cg sink_g VSS sky130_fd_pr__cap_mim_m3_1 w=45 l=45

* estimated wire load
cw_pg PG VSS 200f
cw_vout VOUT VSS 300f
cw_vfb VFB VSS 20f
cw_isns ISNS VSS 20f
cw_sink sink_d VSS 10f

.ends vdc_out
