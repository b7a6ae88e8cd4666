# ----------------------------------------------------------------------------
# pins.tcl : pin sides of isocan_seq
# ----------------------------------------------------------------------------

# Inputs from the macro pins on the left, controls to the analog blocks on
# the right
set_io_pin_constraint -pin_names {clk pd} -region left:*
set_io_pin_constraint -pin_names {en fc ready} -region right:*
