# atrpga_ctrl constraints

# Budget the code-to-select delay
# The logic is combinational, so a virtual clock carries the budget. A code change must
# settle within 0.2 us (the stretch limit), and the settle bench measures 0.103 us worst
# from the code pins' edge with this logic simulated at transistor level. Any delay the
# flow adds goes straight into the settling, so the 97 ns left under the stretch limit is
# the budget. It counts the whole logic delay against that margin, although part of the
# 0.103 us is already the logic's own.
create_clock -name budget -period 97
set_input_delay 0 -clock budget [all_inputs]
set_output_delay 0 -clock budget [all_outputs]

# Drive and load
# The benches drive the code pins from buf_2 cells. Every select and enable output is taken
# at 0.5 pF, the switch-gate load that the clkinv_16 drivers are sized for.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.5 [all_outputs]

# Derate cell and wire delays by 5 %
set_timing_derate -early 0.95
set_timing_derate -late 1.05
