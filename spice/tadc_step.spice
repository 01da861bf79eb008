* tadc step path

* The same kit cells as rtl/tadc_step.sv, from the kit's transistor netlists.
.subckt tadc_step CLK RUNNING CMP UP8 UP7 UP6 UP5 UP4 UP3 UP2 UP1
+ DOWN8 DOWN7 DOWN6 DOWN5 DOWN4 DOWN3 DOWN2 DOWN1
+ D7 D6 D5 D4 D3 D2 D1 D0 T DIRECTION VDDD VSSD

* capture the comparator
* Drive 2: its Q_N carries the eight selects, and its Q is the termination
* bit T itself, because the direction is held at down while the count holds.
xdirection_register T DIRECTIONN CLK CMP RUNNING VDDD VSSD sg13g2_dfrbp_2

* buffer the direction into the counter
* T carries the core's input and this one buffer alone.
xdirection_buffer DIRECTION T VDDD VSSD sg13g2_buf_4

* select the next state and drive the core
* Selects come from Q_N, one inverter ahead of Q, with the inputs swapped.
xselect8 D7 UP8 DOWN8 DIRECTIONN VDDD VSSD sg13g2_mux2_2
xselect7 D6 UP7 DOWN7 DIRECTIONN VDDD VSSD sg13g2_mux2_2
xselect6 D5 UP6 DOWN6 DIRECTIONN VDDD VSSD sg13g2_mux2_2
xselect5 D4 UP5 DOWN5 DIRECTIONN VDDD VSSD sg13g2_mux2_2
xselect4 D3 UP4 DOWN4 DIRECTIONN VDDD VSSD sg13g2_mux2_2
xselect3 D2 UP3 DOWN3 DIRECTIONN VDDD VSSD sg13g2_mux2_2
xselect2 D1 UP2 DOWN2 DIRECTIONN VDDD VSSD sg13g2_mux2_2
xselect1 D0 UP1 DOWN1 DIRECTIONN VDDD VSSD sg13g2_mux2_2

* select line across the eight cells
xselect_wire DIRECTIONN VSSD cparasitic C=10f
.ends tadc_step
