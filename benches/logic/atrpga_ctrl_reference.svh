// atrpga_ctrl reference decode

// Settled outputs {tc, tcb, tf, tfb, ena, enb} from the gain rule
// Coarse groups are numbered 1 to 4 on tc[0] to tc[3]: group n is on while c <= 4 - n.
function automatic [13:0] reference_outputs(input [3:0] code, input enable);
  integer level, coarse, fine, n;
  reg [3:0] coarse_on;
  reg [1:0] fine_on;
  begin
    level = (code == 4'd15) ? 14 : code;
    coarse = level / 3;
    fine = level % 3;
    for (n = 1; n <= 4; n = n + 1)
      coarse_on[n - 1] = enable && (coarse <= 4 - n);
    fine_on[0] = enable && (fine <= 1);
    fine_on[1] = enable && (fine == 0);
    reference_outputs = {coarse_on, ~coarse_on, fine_on, ~fine_on, enable, !enable};
  end
endfunction

// Output bit names, bit 13 first
function automatic [39:0] output_name(input integer bit_index);
  begin
    case (bit_index)
      13: output_name = "tc3";  12: output_name = "tc2";  11: output_name = "tc1";  10: output_name = "tc0";
      9:  output_name = "tcb3"; 8:  output_name = "tcb2"; 7:  output_name = "tcb1"; 6:  output_name = "tcb0";
      5:  output_name = "tf1";  4:  output_name = "tf0";  3:  output_name = "tfb1"; 2:  output_name = "tfb0";
      1:  output_name = "ena";  0:  output_name = "enb";
      default: output_name = "?";
    endcase
  end
endfunction
