* ---------------------------------------------------------------------------
* andret_write_driver.spice    tri-state write bitline driver
* ---------------------------------------------------------------------------

.subckt andret_write_driver D WDEN WBL VDD VSS

* data and enable complements
* minimum inverters, each drives one stack pair
xmdp db   D    VDD VDD sg13_lv_pmos w=0.84u l=0.13u
xmdn db   D    VSS VSS sg13_lv_nmos w=0.42u l=0.13u
xmep wdb  WDEN VDD VDD sg13_lv_pmos w=0.84u l=0.13u
xmen wdb  WDEN VSS VSS sg13_lv_nmos w=0.42u l=0.13u

* tri-state output, WBL = D
* 2x stacks sized for 15 fF of WBL
xmop1 pu  wdb  VDD VDD sg13_lv_pmos w=2.0u  l=0.13u
xmop2 WBL db   pu  VDD sg13_lv_pmos w=2.0u  l=0.13u
xmon2 WBL db   pd  VSS sg13_lv_nmos w=1.0u  l=0.13u
xmon1 pd  WDEN VSS VSS sg13_lv_nmos w=1.0u  l=0.13u

.ends andret_write_driver
