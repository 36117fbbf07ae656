* ATEST follower, vdc_testamp with its output on the inverting input
.subckt vdc_testbuf VDDH VSS IN OUT EN ENB IBTB
xamp VDDH VSS IN OUT OUT EN ENB IBTB vdc_testamp
.ends vdc_testbuf
