.subckt driver A Y VDD VSS
Xinv Y A VDD VSS sg13g2_inv_1
Xbuf Y2 Y VDD VSS sg13g2_nokit_buf
.ends driver
