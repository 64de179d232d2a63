* three cells in the kit's pin order, with one device each, and a fill cell without devices
.subckt sg13g2_a21o_1 X A1 A2 B1 VDD VSS
XN0 X A1 VSS VSS sg13_lv_nmos w=1u l=130n
.ends
.subckt sg13g2_inv_1 Y A VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=740n l=130n
.ends
.subckt sg13g2_buf_1 X A VDD VSS
XN0 X A VSS VSS sg13_lv_nmos w=740n l=130n
.ends
.subckt sg13g2_fill_1 VDD VSS
.ends
