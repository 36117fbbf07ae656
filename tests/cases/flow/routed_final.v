module vdc_ctrl (buf_en,
    en,
    sel,
    sink_en,
    tck,
    tdi,
    test_en);
 output buf_en;
 input en;
 output sel;
 output sink_en;
 input tck;
 input tdi;
 input test_en;

 wire clear_n;
 wire \shift[0] ;

 sky130_fd_sc_hd__and2_1 _07_ (.A(net3),
    .B(net1),
    .X(clear_n));
 sky130_fd_sc_hd__dfrtp_1 \count[0]$_DFF_PN0_  (.D(_00_),
 sky130_fd_sc_hd__dfrtp_1 \count[1]$_DFF_PN0_  (.D(_06_),
 sky130_fd_sc_hd__clkdlybuf4s15_1 input1 (.A(en),
    .X(net1));
 sky130_fd_sc_hd__dfrtp_1 \shift[0]$_DFF_PN0_  (.D(net2),
 sky130_fd_sc_hd__dfrtp_1 \shift[1]$_DFF_PN0_  (.D(\shift[0] ),
 sky130_fd_sc_hd__dfrtp_1 \shift[2]$_DFF_PN0_  (.D(\shift[1] ),
 sky130_fd_sc_hd__dfrtp_2 \word[0]$_DFFE_PN0P_  (.D(_03_),
 sky130_fd_sc_hd__dfrtp_1 \word[1]$_DFFE_PN0P_  (.D(_02_),
 sky130_fd_sc_hd__dfrtp_4 \word[2]$_DFFE_PN0P_  (.D(_04_),
endmodule
