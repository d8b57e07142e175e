# atrpga_ctrl timing at one Liberty corner
# Every line that run_flow.py reads begins with "sta:".

# Load the routed design
foreach lib $::env(FLOW_LIBERTY) {
  read_liberty $lib
}
read_db $::env(FLOW_ODB)

# Open the make-before-break loops
# Each steering pair is a loop: sel, its nor3 sense, the partner's nand2 B pin, sel_b and
# back. OpenSTA cuts such a loop on its own at an arc of its choosing, and set_disable_timing
# does not move the cut. So the B pins of one gate of every pair (FLOW_CUT, sel_gate or
# sel_b_gate) are disconnected in this session only, and the other gate's interlock path is
# timed whole. run_flow.py runs both cuts at each corner.
unset_dont_touch [get_cells *]
unset_dont_touch [get_nets *]
set cut_pins [get_pins -hierarchical *pair.$::env(FLOW_CUT)/B]
puts "sta: cut $::env(FLOW_CUT) pins [llength $cut_pins]"
foreach pin $cut_pins {
  disconnect_pin [get_full_name [get_nets -of_objects $pin]] $pin
}

# Read the constraints and the extracted wires
# The SPEF still lists the opened pins, which OpenSTA warns about (STA-1651) and skips.
read_sdc $::env(FLOW_SDC)
read_spef $::env(FLOW_SPEF)

# Count the loops STA still cuts itself
sta::redirect_string_begin
report_disabled_edges
set disabled [sta::redirect_string_end]
puts "sta: loop_edges [llength [lsearch -all [split $disabled "\n"] *loop*]]"

# Worst slack of every output
foreach port [all_outputs] {
  set name [get_full_name $port]
  foreach check {max min} {
    set paths [find_timing_paths -to $port -path_delay $check]
    if { [llength $paths] == 0 } {
      puts "sta: port $name $check untimed"
      continue
    }
    set path [lindex $paths 0]
    set start [get_full_name [get_property $path startpoint]]
    set slack [get_property $path slack]
    puts "sta: port $name $check slack [format %.4f $slack] from $start"
  }
}

# Report the critical paths
report_checks -path_delay max -fields {slew cap} -digits 3
report_checks -path_delay min -fields {slew cap} -digits 3
