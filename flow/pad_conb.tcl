# Placement padding for the tie cell sky130_fd_sc_hd__conb_1: one site left and right, so that no neighbour
# abuts it (abutting cells break the kit's npc.2 rule). Sourced by the flow before each legalisation.
set_placement_padding -masters sky130_fd_sc_hd__conb_1 -left 1 -right 1
