* ---------------------------------------------------------------------------
* andret_array.spice         drawn core: columns, rows, replica, predecoders
* ---------------------------------------------------------------------------
* Written by scripts/netlists.tcl; edit the script, not this file.

.subckt andret_array AQ0 AQ1 AQ2 AQ3 RDEN WREN PCHB WDEN SAEG TIMED DONE D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 VREF Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 VDD VPP VSS

* predecoders
xpda AQ0 AQ1 pa0 pa1 pa2 pa3 VDD VSS andret_predecoder
xpdb AQ2 AQ3 pb0 pb1 pb2 pb3 VDD VSS andret_predecoder

* rows
xrow0 pa0 pb0 RDEN WREN rwl0 wwl0 VDD VPP VSS andret_row
xrow1 pa1 pb0 RDEN WREN rwl1 wwl1 VDD VPP VSS andret_row
xrow2 pa2 pb0 RDEN WREN rwl2 wwl2 VDD VPP VSS andret_row
xrow3 pa3 pb0 RDEN WREN rwl3 wwl3 VDD VPP VSS andret_row
xrow4 pa0 pb1 RDEN WREN rwl4 wwl4 VDD VPP VSS andret_row
xrow5 pa1 pb1 RDEN WREN rwl5 wwl5 VDD VPP VSS andret_row
xrow6 pa2 pb1 RDEN WREN rwl6 wwl6 VDD VPP VSS andret_row
xrow7 pa3 pb1 RDEN WREN rwl7 wwl7 VDD VPP VSS andret_row
xrow8 pa0 pb2 RDEN WREN rwl8 wwl8 VDD VPP VSS andret_row
xrow9 pa1 pb2 RDEN WREN rwl9 wwl9 VDD VPP VSS andret_row
xrow10 pa2 pb2 RDEN WREN rwl10 wwl10 VDD VPP VSS andret_row
xrow11 pa3 pb2 RDEN WREN rwl11 wwl11 VDD VPP VSS andret_row
xrow12 pa0 pb3 RDEN WREN rwl12 wwl12 VDD VPP VSS andret_row
xrow13 pa1 pb3 RDEN WREN rwl13 wwl13 VDD VPP VSS andret_row
xrow14 pa2 pb3 RDEN WREN rwl14 wwl14 VDD VPP VSS andret_row
xrow15 pa3 pb3 RDEN WREN rwl15 wwl15 VDD VPP VSS andret_row

* columns
xcol0 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 PCHB WDEN SAEG D0 VREF Q0 VDD VSS andret_column
xcol1 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 PCHB WDEN SAEG D1 VREF Q1 VDD VSS andret_column
xcol2 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 PCHB WDEN SAEG D2 VREF Q2 VDD VSS andret_column
xcol3 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 PCHB WDEN SAEG D3 VREF Q3 VDD VSS andret_column
xcol4 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 PCHB WDEN SAEG D4 VREF Q4 VDD VSS andret_column
xcol5 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 PCHB WDEN SAEG D5 VREF Q5 VDD VSS andret_column
xcol6 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 PCHB WDEN SAEG D6 VREF Q6 VDD VSS andret_column
xcol7 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 PCHB WDEN SAEG D7 VREF Q7 VDD VSS andret_column
xcol8 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 PCHB WDEN SAEG D8 VREF Q8 VDD VSS andret_column
xcol9 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 PCHB WDEN SAEG D9 VREF Q9 VDD VSS andret_column
xcol10 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 PCHB WDEN SAEG D10 VREF Q10 VDD VSS andret_column
xcol11 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 PCHB WDEN SAEG D11 VREF Q11 VDD VSS andret_column
xcol12 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 PCHB WDEN SAEG D12 VREF Q12 VDD VSS andret_column
xcol13 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 PCHB WDEN SAEG D13 VREF Q13 VDD VSS andret_column
xcol14 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 PCHB WDEN SAEG D14 VREF Q14 VDD VSS andret_column
xcol15 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 PCHB WDEN SAEG D15 VREF Q15 VDD VSS andret_column

* replica column
xrep RDEN TIMED PCHB DONE VDD VSS andret_replica

.ends andret_array
