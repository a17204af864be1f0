# ============================================================================
# tie_padding.tcl : keep a site free beside each tie cell
# ============================================================================

# Abutted to some cells, the tie cell breaks npc.2 in the kit's DRC.
set_placement_padding -masters sky130_fd_sc_hd__conb_1 -left 1 -right 1
