* Newton from the previous point fails in a folded-cascode branch (run with set ngbehavior=hsa)
.include ../../build/models/tt.spice

.temp 27

vsup vddh 0 3.0
vdummy dummy 0 0
rdummy dummy 0 1k

* PMOS source and cascode, as Xtop_fb and Xpc_fb of vdc_ea
vbp bp 0 2.0
vcp cp 0 1.657
xtop fold bp vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpc mirror cp fold vddh sky130_fd_pr__pfet_g5v0d10v5 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* cascoded NMOS diode, as Xnc_fb and Xnm_fb
vcn cn 0 1.13
xnc mirror cn mid 0 sky130_fd_pr__nfet_g5v0d10v5 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xnm mid mirror 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

.control
set num_threads=1
* nothing changes between the points, so every point after the first should converge at once
dc vdummy 0 0.2 0.05
print v(mirror) v(mid) v(fold)
.endc
.end
