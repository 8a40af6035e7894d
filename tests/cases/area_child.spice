* area_child.spice: an own block of one kit cell and two transistors
.subckt area_child A Y VDD VSS
xb   Y  A A VDD VSS sg13g2_nand2_1
xp   Y  A VDD VDD sg13_lv_pmos w=0.84u l=0.13u
xn   Y  A VSS VSS sg13_lv_nmos w=0.42u l=0.13u
.ends area_child
