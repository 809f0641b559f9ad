# ============================================================================
# floorplan.tcl
# Cells that the flow must keep
# ============================================================================
# The floorplan's timing repair removes buffers that it finds needless, and the
# clock tree must start behind this one.
set_dont_touch [get_cells u_clock]
