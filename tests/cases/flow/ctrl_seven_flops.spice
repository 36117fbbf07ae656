* vdc_ctrl, abridged
.subckt sky130_fd_sc_hd__clkinv_1 A VGND VNB VPB VPWR Y
.ends sky130_fd_sc_hd__clkinv_1

.subckt vdc_ctrl VDDL VSS TCK TDI TEST_EN EN SEL
+ BUF_EN SINK_EN
x_06_ n_count_0_ VSS VSS VDDL VDDL n__04_ sky130_fd_sc_hd__clkinv_1
x_08_ TEST_EN EN VSS VSS VDDL VDDL n_clear_n sky130_fd_sc_hd__and2_0
x_13_ TCK n__01_ n_clear_n VSS VSS VDDL VDDL SEL sky130_fd_sc_hd__dfrtp_1
x_14_ TCK n__02_ n_clear_n VSS VSS VDDL VDDL BUF_EN sky130_fd_sc_hd__dfrtp_1
x_15_ TCK n__00_ n_clear_n VSS VSS VDDL VDDL SINK_EN sky130_fd_sc_hd__dfrtp_1
x_16_ TCK TDI n_clear_n VSS VSS VDDL VDDL n_shift_0_ sky130_fd_sc_hd__dfrtp_1
x_17_ TCK n_shift_0_ n_clear_n VSS VSS VDDL VDDL n_shift_1_ sky130_fd_sc_hd__dfrtp_1
x_18_ TCK n_shift_1_ n_clear_n VSS VSS VDDL VDDL n_shift_2_ sky130_fd_sc_hd__dfrtp_1
x_19_ TCK n__04_ n_clear_n VSS VSS VDDL VDDL n_count_0_ sky130_fd_sc_hd__dfrtp_1
.ends vdc_ctrl
