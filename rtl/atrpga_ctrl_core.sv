// atrpga gain-code decoder

// One-hot terms of the gain code
module atrpga_ctrl_terms (
  input  logic [3:0]  g,
  output logic [15:0] code_hot
);

  always_comb
    for (int k = 0; k < 16; k++)
      code_hot[k] = (g == 4'(k));

endmodule

// Group selects: a group is on when its resistors are switched in
module atrpga_ctrl_core (
  input  logic [3:0] g,
  input  logic       en,
  output logic [3:0] tc,
  output logic [1:0] tf
);

  logic [15:0] code_hot;
  logic [3:0]  code;
  logic [2:0]  coarse;
  logic [1:0]  fine;

  // Decode to one-hot terms
  // The terms sit in their own module so that synthesis builds every group as an OR of the
  // same terms. This keeps the gate depth alike and all groups switching within about 1 ns.
  atrpga_ctrl_terms terms (.g(g), .code_hot(code_hot));

  // Collect the terms of each group
  always_comb begin
    tc = '0;
    tf = '0;
    for (int k = 0; k < 16; k++) begin
      code   = (k == 15) ? 4'd14 : 4'(k);
      coarse = 3'(code / 4'd3);
      fine   = 2'(code % 4'd3);
      for (int n = 1; n <= 4; n++)
        if (coarse <= 3'(4 - n)) tc[n-1] |= code_hot[k];
      if (fine <= 2'd1) tf[0] |= code_hot[k];
      if (fine == 2'd0) tf[1] |= code_hot[k];
    end

    // Open every group when disabled
    tc &= {4{en}};
    tf &= {2{en}};
  end

endmodule
