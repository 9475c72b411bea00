# ----------------------------------------------------------------------------
# tie_padding.tcl : placement padding of the tie cell
# ----------------------------------------------------------------------------

# A conb_1 abutted to some cells breaks npc.2, so one site is kept free on
# each side. The padding lives in the placer only and is set again in every
# stage that legalises.
set_placement_padding -masters sky130_fd_sc_hd__conb_1 -left 1 -right 1
