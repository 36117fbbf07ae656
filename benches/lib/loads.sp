* bench loads: SRAM sink and decoupling, tester, pin drivers

* SRAM as a 1:1 NMOS mirror from the bench reference, plus 200 pF of MIM decoupling
.subckt sram_load VOUT VSS IREF
xref IREF IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=400 l=2 nf=20 ad=58 as=58 pd=440 ps=440
xsink VOUT IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=400 l=2 nf=20 ad=58 as=58 pd=440 ps=440
xc0 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xc1 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xc2 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xc3 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xc4 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xc5 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xc6 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xc7 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xc8 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xc9 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=100 l=100
.ends

* production tester on ATEST
.subckt tester ATEST VSS
rt ATEST VSS 1meg
ct ATEST VSS 50p
.ends
