* area_devices.spice: two kit cells, three own transistors, one outside
.subckt part A Y VDD VSS
xa   n1 A  VDD VSS sg13g2_inv_1
xb   Y  n1 A VDD VSS sg13g2_nand2_1
xp   Y  n1 VDD VDD sg13_lv_pmos w=0.84u l=0.13u  $ an own device
xn   Y  n1 VSS VSS sg13_lv_nmos w=0.42u
+    l=0.13u
xh   Y  n1 VSS VSS sg13_hv_nmos w=0.3u l=0.6u
cw   Y  VSS 2f
.ends part
.subckt other A VDD VSS
xc   A  A VDD VSS sg13g2_inv_1
.ends other
