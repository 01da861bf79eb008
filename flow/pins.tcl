# tadc pin sides

# The core's ports on the right edge, the user's on the left
set_io_pin_constraint -pin_names {cmp t core_clock d[7] d[6] d[5] d[4] d[3] d[2] d[1] d[0]} \
  -region right:*
set_io_pin_constraint -pin_names {clk pd valid code[9] code[8] code[7] code[6] code[5] \
  code[4] code[3] code[2] code[1] code[0]} -region left:*
