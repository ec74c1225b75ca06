.subckt block a y vdd vss
xi1 n1 a vdd vss sg13g2_inv_1
xi2 n2 n1 vdd vss sg13g2_inv_1
xb1 y n2 vdd vss sg13g2_buf_1  $ drives the output
xm1 y a vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends block
