module atrpga_ctrl (en,
    g,
    tc);
 input en;
 input [1:0] g;
 output [1:0] tc;

 wire _00_;
 wire \core.g_bar ;
 wire \pair.sel ;

 sky130_fd_sc_hd__conb_1 _01_ (.LO(_00_));
 sky130_fd_sc_hd__inv_2 \core.code_inverter[0].inverter  (.A(g[0]),
    .Y(\core.g_bar ));
 sky130_fd_sc_hd__nor4_1 \core.term[1].decode  (.A(\core.g_bar ),
    .B(g[1]),
    .C(_00_),
    .D(_00_),
    .Y(tc[1]));
 sky130_fd_sc_hd__nand2_4 \pair.sel_gate  (.A(en),
    .B(\core.g_bar ),
    .Y(\pair.sel ));
 sky130_fd_sc_hd__fill_2 FILLER_0_1 ();
 sky130_fd_sc_hd__tapvpwrvgnd_1 TAP_0 ();
 assign tc[0] = \pair.sel ;
endmodule
