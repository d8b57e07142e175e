# Keep the hand cells
puts "keep_cells: dont_touch on [llength [get_cells *]] instances and [llength [get_nets *]] nets"
set_dont_touch [get_cells *]
set_dont_touch [get_nets *]
