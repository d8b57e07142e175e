// atrpga_ctrl decode testbench
`timescale 1ns / 1ps

module atrpga_ctrl_tb;

  // The select drivers hold cross-coupled loops, so every change is given a bounded number of
  // 1 ns steps to settle and must then stay quiet for STABLE_STEPS of them.
  localparam integer SETTLE_STEPS = 64;
  localparam integer STABLE_STEPS = 4;
  localparam integer REPORT_LIMIT = 20;

  `include "atrpga_ctrl_reference.svh"

  reg  [3:0] g;
  reg        en;
  wire [3:0] tc, tcb;
  wire [1:0] tf, tfb;
  wire       ena, enb;
  wire [13:0] outputs = {tc, tcb, tf, tfb, ena, enb};

  atrpga_ctrl dut (.g(g), .en(en), .tc(tc), .tcb(tcb), .tf(tf), .tfb(tfb), .ena(ena), .enb(enb));

  reg [8*16-1:0] netlist;
  integer checks = 0, mismatches = 0, complements = 0, overlaps = 0, unsettled = 0;
  integer reported = 0;

  // Count both switches of a pair off at once
  // sel and sel_b drive pMOS gates, so both high at any instant breaks the pair's path.
  genvar pair;
  for (pair = 0; pair < 4; pair = pair + 1) begin : coarse_watch
    always @(tc[pair] or tcb[pair])
      if (tc[pair] === 1'b1 && tcb[pair] === 1'b1) begin
        overlaps = overlaps + 1;
        if (reported < REPORT_LIMIT) begin
          reported = reported + 1;
          $display("logic_bench: overlap %0s tc%0d and tcb%0d both high at %0t, code %0d en %b",
                   netlist, pair, pair, $time, g, en);
        end
      end
  end
  for (pair = 0; pair < 2; pair = pair + 1) begin : fine_watch
    always @(tf[pair] or tfb[pair])
      if (tf[pair] === 1'b1 && tfb[pair] === 1'b1) begin
        overlaps = overlaps + 1;
        if (reported < REPORT_LIMIT) begin
          reported = reported + 1;
          $display("logic_bench: overlap %0s tf%0d and tfb%0d both high at %0t, code %0d en %b",
                   netlist, pair, pair, $time, g, en);
        end
      end
  end

  // Wait for the outputs to settle
  task automatic settle;
    integer step, quiet;
    reg [13:0] last;
    begin
      quiet = 0;
      last = outputs;
      for (step = 0; step < SETTLE_STEPS && quiet < STABLE_STEPS; step = step + 1) begin
        #1;
        if (outputs === last)
          quiet = quiet + 1;
        else begin
          quiet = 0;
          last = outputs;
        end
      end
      if (quiet < STABLE_STEPS) begin
        unsettled = unsettled + 1;
        if (reported < REPORT_LIMIT) begin
          reported = reported + 1;
          $display("logic_bench: unsettled %0s code %0d en %b after %0d steps", netlist, g, en,
                   SETTLE_STEPS);
        end
      end
    end
  endtask

  // Compare every output with the reference
  task automatic check;
    integer bit_index;
    reg [13:0] expected;
    begin
      expected = reference_outputs(g, en);
      checks = checks + 1;
      for (bit_index = 13; bit_index >= 0; bit_index = bit_index - 1)
        if (outputs[bit_index] !== expected[bit_index]) begin
          mismatches = mismatches + 1;
          if (reported < REPORT_LIMIT) begin
            reported = reported + 1;
            $display("logic_bench: mismatch %0s code %0d en %b %0s is %b, expected %b", netlist, g,
                     en, output_name(bit_index), outputs[bit_index], expected[bit_index]);
          end
        end
      for (bit_index = 0; bit_index < 4; bit_index = bit_index + 1)
        if ({tc[bit_index], tcb[bit_index]} !== 2'b10 && {tc[bit_index], tcb[bit_index]} !== 2'b01)
          complements = complements + 1;
      for (bit_index = 0; bit_index < 2; bit_index = bit_index + 1)
        if ({tf[bit_index], tfb[bit_index]} !== 2'b10 && {tf[bit_index], tfb[bit_index]} !== 2'b01)
          complements = complements + 1;
    end
  endtask

  task automatic apply(input integer code, input integer enable);
    begin
      g = code;
      en = enable;
      settle;
      check;
    end
  endtask

  integer code, from, to, enable;

  initial begin
    if (!$value$plusargs("netlist=%s", netlist))
      netlist = "unnamed";
    $display("logic_bench: %0s every code at both enable states", netlist);
    for (enable = 0; enable < 2; enable = enable + 1)
      for (code = 0; code < 16; code = code + 1)
        apply(code, enable);

    $display("logic_bench: %0s every code change, enabled", netlist);
    for (from = 0; from < 16; from = from + 1)
      for (to = 0; to < 16; to = to + 1) begin
        apply(from, 1);
        apply(to, 1);
      end

    $display("logic_bench: %0s enable toggles at every code", netlist);
    for (code = 0; code < 16; code = code + 1) begin
      apply(code, 1);
      apply(code, 0);
      apply(code, 1);
    end

    $display("logic_bench: %0s every code change while disabled, then enabled", netlist);
    for (from = 0; from < 16; from = from + 1)
      for (to = 0; to < 16; to = to + 1) begin
        apply(from, 0);
        apply(to, 0);
        apply(to, 1);
      end

    $display("summary bench %0s checks=%0d mismatches=%0d complements=%0d overlaps=%0d unsettled=%0d",
             netlist, checks, mismatches, complements, overlaps, unsettled);
    $finish;
  end

endmodule
