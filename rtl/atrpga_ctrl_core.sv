// atrpga gain-code decoder

// Group selects from the gain code
// The decoder is built from kit cells so that every group passes exactly the same gates:
// a one-hot term, a NOR4 and a NAND4 that OR up to 16 terms, and the enable gate. With
// synthesised logic the groups' gate depths differed and their edges spread over 4.7 ns
// at ss, 70 C and 1.08 V.
module atrpga_ctrl_core (
  input  wire [3:0] g,
  input  wire       en,
  output wire [3:0] tc,
  output wire [1:0] tf
);

  // Terms of each group: coarse code c = g div 3 turns group n on while c <= 4 - n, fine
  // code f = g mod 3 turns tf0 on while f <= 1 and tf1 while f = 0, and code 15 acts as 14.
  localparam [95:0] TERMS = {
    16'h1249,  // tf1: f of 0
    16'h36db,  // tf0: f of 0 or 1
    16'h0007,  // tc3: codes 0 to 2
    16'h003f,  // tc2: codes 0 to 5
    16'h01ff,  // tc1: codes 0 to 8
    16'h0fff   // tc0: codes 0 to 11
  };

  wire [3:0]  g_bar;
  wire [15:0] code_hot;
  wire [5:0]  group_on, group_any;
  wire [23:0] quarter_none;

  // Invert the code bits
  genvar bit_index, k, n, q;
  for (bit_index = 0; bit_index < 4; bit_index = bit_index + 1) begin : code_inverter
    sky130_fd_sc_hd__inv_2 inverter (.A(g[bit_index]), .Y(g_bar[bit_index]));
  end

  // Decode one-hot terms
  for (k = 0; k < 16; k = k + 1) begin : term
    sky130_fd_sc_hd__nor4_1 decode (
      .A(k & 1 ? g_bar[0] : g[0]), .B(k & 2 ? g_bar[1] : g[1]),
      .C(k & 4 ? g_bar[2] : g[2]), .D(k & 8 ? g_bar[3] : g[3]),
      .Y(code_hot[k]));
  end

  // Collect the terms of each group, unused inputs tied low
  for (n = 0; n < 6; n = n + 1) begin : group
    for (q = 0; q < 4; q = q + 1) begin : quarter
      sky130_fd_sc_hd__nor4_1 collect (
        .A(TERMS[16*n+4*q]   ? code_hot[4*q]   : 1'b0),
        .B(TERMS[16*n+4*q+1] ? code_hot[4*q+1] : 1'b0),
        .C(TERMS[16*n+4*q+2] ? code_hot[4*q+2] : 1'b0),
        .D(TERMS[16*n+4*q+3] ? code_hot[4*q+3] : 1'b0),
        .Y(quarter_none[4*n+q]));
    end
    sky130_fd_sc_hd__nand4_1 any (
      .A(quarter_none[4*n]), .B(quarter_none[4*n+1]), .C(quarter_none[4*n+2]), .D(quarter_none[4*n+3]),
      .Y(group_any[n]));

    // Open every group when disabled
    sky130_fd_sc_hd__and2_1 enable (.A(group_any[n]), .B(en), .X(group_on[n]));
  end

  assign tc = group_on[3:0];
  assign tf = group_on[5:4];

endmodule
