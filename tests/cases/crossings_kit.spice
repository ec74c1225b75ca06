* three cells in the form of the kit's standard-cell netlist
.subckt sg13g2_inv_1 Y A VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1
.ends
.subckt sg13g2_buf_1 X A VDD VSS
XN0 n1 A VSS VSS sg13_lv_nmos w=550.00n l=130.00n ng=1
XP0 n1 A VDD VDD sg13_lv_pmos w=840.00n l=130.00n ng=1
XN1 X n1 VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1
XP1 X n1 VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1
.ends
.subckt sg13g2_tiehi L_HI VDD VSS
XP0 L_HI n1 VDD VDD sg13_lv_pmos w=660.00n l=130.00n ng=1
XN0 n1 n1 VSS VSS sg13_lv_nmos w=300.00n l=130.00n ng=1
.ends
