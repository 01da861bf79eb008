# tadc pin sides

# The core's ports, CODE and VALID on the right edge
# The counter sits between the core's ports and CODE's, so the two must be
# near each other: with the calibration machine beside it the block is about
# 330 um wide, and CODE on the far edge stretched the code's adder across it.
set_io_pin_constraint -pin_names {cmp t core_clock d[7] d[6] d[5] d[4] d[3] d[2] d[1] d[0] \
  valid code[9] code[8] code[7] code[6] code[5] code[4] code[3] code[2] code[1] code[0]} \
  -region right:*

# The clock, PD and the calibration's ports on the left
set_io_pin_constraint -pin_names {clk pd cal select[2] select[1] select[0] pilot[2] pilot[1] \
  pilot[0] cal_done corr[12] corr[11] corr[10] corr[9] corr[8] corr[7] corr[6] corr[5] \
  corr[4] corr[3] corr[2] corr[1] corr[0]} -region left:*
