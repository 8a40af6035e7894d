* ---------------------------------------------------------------------------
* andret_column.spice    16-bit column with bitline periphery
* ---------------------------------------------------------------------------

.subckt andret_column
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13
+ WWL14 WWL15 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11
+ RWL12 RWL13 RWL14 RWL15 PCHB WDEN SAE D VREF Q VDD VSS

* storage cells, row r on WWLr and RWLr
xcell0  WWL0  RWL0  wbl rbl sn0 VSS andret_bitcell
xcell1  WWL1  RWL1  wbl rbl sn1 VSS andret_bitcell
xcell2  WWL2  RWL2  wbl rbl sn2 VSS andret_bitcell
xcell3  WWL3  RWL3  wbl rbl sn3 VSS andret_bitcell
xcell4  WWL4  RWL4  wbl rbl sn4 VSS andret_bitcell
xcell5  WWL5  RWL5  wbl rbl sn5 VSS andret_bitcell
xcell6  WWL6  RWL6  wbl rbl sn6 VSS andret_bitcell
xcell7  WWL7  RWL7  wbl rbl sn7 VSS andret_bitcell
xcell8  WWL8  RWL8  wbl rbl sn8 VSS andret_bitcell
xcell9  WWL9  RWL9  wbl rbl sn9 VSS andret_bitcell
xcell10 WWL10 RWL10 wbl rbl sn10 VSS andret_bitcell
xcell11 WWL11 RWL11 wbl rbl sn11 VSS andret_bitcell
xcell12 WWL12 RWL12 wbl rbl sn12 VSS andret_bitcell
xcell13 WWL13 RWL13 wbl rbl sn13 VSS andret_bitcell
xcell14 WWL14 RWL14 wbl rbl sn14 VSS andret_bitcell
xcell15 WWL15 RWL15 wbl rbl sn15 VSS andret_bitcell

* bitline periphery
xpre  PCHB rbl VDD                andret_precharge
xsa   SAE  rbl VREF vrefl Q VDD VSS andret_sense_amp
xwd   D    WDEN wbl VDD VSS       andret_write_driver

.ends andret_column
