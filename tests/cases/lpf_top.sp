* netlist that reaches the filter through an include
.subckt other a b
R1 a b 10k
.ends
.include "lpf_cell.sp"
