* clugain_dec: gain code to thermometer switch lines, from sg13g2_stdcell

.subckt clugain_dec g[2] g[1] g[0] sw1[2] sw1[1] sw1[0] sw2[1] sw2[0] vdd vss

* stage 1, code 1 and up
xcode1 sw1_0_b g[2] g[1] g[0] vdd vss sg13g2_nor3_1
xdrive1 sw1[0] sw1_0_b vdd vss sg13g2_inv_4

* stage 1, code 2 and up
xcode2 sw1_1_b g[2] g[1] vdd vss sg13g2_nor2_1
xdrive2 sw1[1] sw1_1_b vdd vss sg13g2_inv_4

* stage 1, code 3 and up
xcode3 sw1_2_b g[1] g[0] g[2] vdd vss sg13g2_a21oi_1
xdrive3 sw1[2] sw1_2_b vdd vss sg13g2_inv_4

* stage 2, code 4 and up
xdrive4 sw2[0] g[2] vdd vss sg13g2_buf_4

* stage 2, code 5 and up
xcode5 sw2_1_b g[1] g[0] g[2] vdd vss sg13g2_o21ai_1
xdrive5 sw2[1] sw2_1_b vdd vss sg13g2_inv_4

.ends clugain_dec
