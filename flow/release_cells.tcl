# Release the cells for the supply connection
# global_connect skips every dont_touch instance (ODB-0383) and would leave their VPWR, VGND,
# VPB and VNB pins open, so the mark is lifted for the PDN step and set again after it.
puts "release_cells: dont_touch lifted from [llength [get_cells *]] instances"
unset_dont_touch [get_cells *]
