* area_parent.spice: one kit cell and two instances of an own block
.subckt area_parent A Y VDD VSS
xi   n1 A VDD VSS sg13g2_inv_1
xq1  n1 Y VDD VSS area_child
xq2  n1 Y VDD VSS area_child
xu   n1 Y VDD VSS unknown_block
.ends area_parent
