# ============================================================================
# tie_padding.tcl  a free site beside every tie cell
# ============================================================================
# conb_1 beside some cells breaks the kit's npc.2 spacing in the GDS. Every
# step that legalises runs in its own session and sources this first.
set_placement_padding -masters sky130_fd_sc_hd__conb_1 -left 1 -right 1
