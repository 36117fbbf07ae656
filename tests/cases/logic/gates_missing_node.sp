* two cells of the controller, the flop's nodes on a continuation line
.subckt sky130_fd_sc_hd__clkinv_1 A VGND VNB VPB VPWR Y
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=840000u l=150000u
X1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
.ends sky130_fd_sc_hd__clkinv_1
.subckt sky130_fd_sc_hd__dfrtp_1 CLK D RESET_B VGND VNB VPB VPWR Q
X0 Q D VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
.ends sky130_fd_sc_hd__dfrtp_1
.subckt vdc_ctrl VDDL VSS TCK TDI TEST_EN EN SEL BUF_EN SINK_EN
x_19_ TCK n__04_ TEST_EN VSS VSS VDDL n_count_0_ sky130_fd_sc_hd__dfrtp_1
.ends vdc_ctrl
