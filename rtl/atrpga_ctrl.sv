// atrpga control logic with its select drivers

// Make-before-break driver of one steering pair
// sel drives the group's resistor switches and the gate of the switch to the dummy load;
// sel_b drives the gate of the switch to the stage output. Both switches are pMOS, so a
// gate may only rise once its partner's gate is low: each rising edge is gated by a sense
// of the other pin. A three-input NOR with its inputs tied trips well below VDD/2, where
// the partner's switch is already on.
module atrpga_ctrl_pair (
  input  wire on,
  output wire sel,
  output wire sel_b
);

  wire on_request, off_request;
  wire sel_low, sel_b_low;
  wire sel_drive_n, sel_b_drive_n;

  // Split the request; the two outputs cross within about 0.1 ns at 1.2 V
  sky130_fd_sc_hd__buf_4 on_buffer    (.A(on), .X(on_request));
  sky130_fd_sc_hd__inv_2 off_inverter (.A(on), .Y(off_request));

  // Sense each pin low
  sky130_fd_sc_hd__nor3_1 sel_sense   (.A(sel),   .B(sel),   .C(sel),   .Y(sel_low));
  sky130_fd_sc_hd__nor3_1 sel_b_sense (.A(sel_b), .B(sel_b), .C(sel_b), .Y(sel_b_low));

  // Let each pin rise only after its partner is low
  sky130_fd_sc_hd__nand2_4 sel_gate   (.A(on_request),  .B(sel_b_low), .Y(sel_drive_n));
  sky130_fd_sc_hd__nand2_4 sel_b_gate (.A(off_request), .B(sel_low),   .Y(sel_b_drive_n));

  // Drive the pins
  // A clkinv_16 pulls up as hard as it pulls down, so both edges stay alike into up to
  // 0.5 pF of switch gates.
  sky130_fd_sc_hd__clkinv_16 sel_buffer   (.A(sel_drive_n),   .Y(sel));
  sky130_fd_sc_hd__clkinv_16 sel_b_buffer (.A(sel_b_drive_n), .Y(sel_b));

endmodule

module atrpga_ctrl (
  input  wire [3:0] g,
  input  wire       en,
  output wire [3:0] tc,
  output wire [3:0] tcb,
  output wire [1:0] tf,
  output wire [1:0] tfb,
  output wire       ena,
  output wire       enb
);

  wire [3:0] coarse_on;
  wire [1:0] fine_on;
  wire       en_bar;

  // Decode the code
  atrpga_ctrl_core core (.g(g), .en(en), .tc(coarse_on), .tf(fine_on));

  // Drive every steering pair
  genvar n;
  for (n = 0; n < 4; n = n + 1) begin : coarse_driver
    atrpga_ctrl_pair pair (.on(coarse_on[n]), .sel(tc[n]), .sel_b(tcb[n]));
  end
  for (n = 0; n < 2; n = n + 1) begin : fine_driver
    atrpga_ctrl_pair pair (.on(fine_on[n]), .sel(tf[n]), .sel_b(tfb[n]));
  end

  // Drive the enables
  sky130_fd_sc_hd__inv_2 en_inverter (.A(en), .Y(en_bar));
  sky130_fd_sc_hd__buf_8 ena_buffer  (.A(en), .X(ena));
  sky130_fd_sc_hd__buf_8 enb_buffer  (.A(en_bar), .X(enb));

endmodule
