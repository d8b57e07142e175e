# Pad the tie cells
# A conb_1 beside some kit cells breaks npc.2, so it gets one site of room on each side
# before every legalisation.
set_placement_padding -masters sky130_fd_sc_hd__conb_1 -left 1 -right 1
