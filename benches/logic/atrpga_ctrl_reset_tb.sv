// atrpga_ctrl power-up testbench
`timescale 1ns / 1ps

module atrpga_ctrl_reset_tb;

  // Every case is its own copy of the logic, so each one starts from power-up with every net
  // unknown. Inputs stay unknown for UNKNOWN_STEPS, turn legal in the case's order with
  // ORDER_STEPS between moves, and the outputs are judged SETTLE_STEPS after the last move.
  localparam integer UNKNOWN_STEPS = 10;
  localparam integer ORDER_STEPS = 10;
  localparam integer SETTLE_STEPS = 64;
  localparam integer ORDERS = 5;
  localparam integer JUDGE_TIME = UNKNOWN_STEPS + 4 * ORDER_STEPS + SETTLE_STEPS;
  localparam integer REPORT_LIMIT = 20;

  `include "atrpga_ctrl_reference.svh"

  reg [8*16-1:0] netlist;
  integer cases = 0, unknowns = 0, mismatches = 0, reported = 0, unknown_at_power_up = 0;

  function automatic [8*16-1:0] order_name(input integer order);
    begin
      case (order)
        0: order_name = "en_first";
        1: order_name = "code_first";
        2: order_name = "together";
        3: order_name = "bit_by_bit";
        4: order_name = "en_low_first";
        default: order_name = "?";
      endcase
    end
  endfunction

  genvar order, enable, code;
  for (order = 0; order < ORDERS; order = order + 1) begin : input_order
    for (enable = 0; enable < 2; enable = enable + 1) begin : enable_state
      for (code = 0; code < 16; code = code + 1) begin : gain_code

        reg  [3:0] g;
        reg        en;
        wire [3:0] tc, tcb;
        wire [1:0] tf, tfb;
        wire       ena, enb;
        wire [13:0] outputs = {tc, tcb, tf, tfb, ena, enb};

        atrpga_ctrl dut (.g(g), .en(en), .tc(tc), .tcb(tcb), .tf(tf), .tfb(tfb), .ena(ena),
                         .enb(enb));

        // Make the inputs legal in this case's order
        initial begin
          #(UNKNOWN_STEPS);
          case (order)
            0: begin
              en = enable;
              #(ORDER_STEPS) g = code;
            end
            1: begin
              g = code;
              #(ORDER_STEPS) en = enable;
            end
            2: begin
              g = code;
              en = enable;
            end
            3: begin
              en = enable;
              #(ORDER_STEPS) g[3] = code[3];
              #(ORDER_STEPS) g[0] = code[0];
              #(ORDER_STEPS) g[2] = code[2];
              #(ORDER_STEPS) g[1] = code[1];
            end
            4: begin
              en = 1'b0;
              #(ORDER_STEPS) g = code;
              #(ORDER_STEPS) en = enable;
            end
          endcase
        end

        // Note an unknown output before the inputs turn legal
        // A case that shows none would prove nothing about power-up.
        initial begin
          #(UNKNOWN_STEPS - 1);
          if (^outputs === 1'bx)
            unknown_at_power_up = unknown_at_power_up + 1;
        end

        // Judge every output once settled
        initial begin : judge
          integer bit_index;
          reg [13:0] expected;
          #(JUDGE_TIME);
          expected = reference_outputs(code, enable);
          cases = cases + 1;
          if ({g, en} !== {code[3:0], enable[0]})
            $fatal(1, "logic_reset: inputs of case %0s code %0d en %0d are not legal",
                   order_name(order), code, enable);
          for (bit_index = 13; bit_index >= 0; bit_index = bit_index - 1)
            if (outputs[bit_index] === 1'bx || outputs[bit_index] === 1'bz) begin
              unknowns = unknowns + 1;
              if (reported < REPORT_LIMIT) begin
                reported = reported + 1;
                $display("logic_reset: unknown %0s %0s code %0d en %0d %0s is %b", netlist,
                         order_name(order), code, enable, output_name(bit_index), outputs[bit_index]);
              end
            end else if (outputs[bit_index] !== expected[bit_index]) begin
              mismatches = mismatches + 1;
              if (reported < REPORT_LIMIT) begin
                reported = reported + 1;
                $display("logic_reset: mismatch %0s %0s code %0d en %0d %0s is %b, expected %b",
                         netlist, order_name(order), code, enable, output_name(bit_index),
                         outputs[bit_index], expected[bit_index]);
              end
            end
        end

      end
    end
  end

  initial begin
    if (!$value$plusargs("netlist=%s", netlist))
      netlist = "unnamed";
    $display("logic_reset: %0s %0d power-up cases in %0d input orders", netlist, ORDERS * 2 * 16,
             ORDERS);
    #(JUDGE_TIME + 1);
    $display("summary reset %0s cases=%0d unknown_at_power_up=%0d unknowns=%0d mismatches=%0d",
             netlist, cases, unknown_at_power_up, unknowns, mismatches);
    $finish;
  end

endmodule
