* ---------------------------------------------------------------------------
* andret_macro.spice         16 x 16 gain-cell macro
* ---------------------------------------------------------------------------
* Written by scripts/netlists.tcl; edit the script, not this file.

.subckt andret_macro CLK A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 WE RE SAE SELF_TIMED VREF Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 VDD VPP VSS

* control
xctl CLK A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 WE RE SAE SELF_TIMED aq0 aq1 aq2 aq3 dq0 dq1 dq2 dq3 dq4 dq5 dq6 dq7 dq8 dq9 dq10 dq11 dq12 dq13 dq14 dq15 rden wren pchb wden saeg timed done VDD VSS andret_control

* predecoders
xpda aq0 aq1 pa0 pa1 pa2 pa3 VDD VSS andret_predecoder
xpdb aq2 aq3 pb0 pb1 pb2 pb3 VDD VSS andret_predecoder

* estimated predecode and strobe wires
cpa0 pa0 VSS 12.0f
cpa1 pa1 VSS 12.0f
cpa2 pa2 VSS 12.0f
cpa3 pa3 VSS 12.0f
cpb0 pb0 VSS 12.0f
cpb1 pb1 VSS 12.0f
cpb2 pb2 VSS 12.0f
cpb3 pb3 VSS 12.0f
crden rden VSS 12.0f
cwren wren VSS 12.0f
cpchb pchb VSS 23.0f
cwden wden VSS 23.0f
csaeg saeg VSS 23.0f

* replica bitline for the self-timed mode
xrep rden timed pchb done VDD VSS andret_replica
ctimed timed VSS 23.0f
cdone done VSS 23.0f

* rows
xrow0 pa0 pb0 rden wren rwl0 wwl0 VDD VPP VSS andret_row
xrow1 pa1 pb0 rden wren rwl1 wwl1 VDD VPP VSS andret_row
xrow2 pa2 pb0 rden wren rwl2 wwl2 VDD VPP VSS andret_row
xrow3 pa3 pb0 rden wren rwl3 wwl3 VDD VPP VSS andret_row
xrow4 pa0 pb1 rden wren rwl4 wwl4 VDD VPP VSS andret_row
xrow5 pa1 pb1 rden wren rwl5 wwl5 VDD VPP VSS andret_row
xrow6 pa2 pb1 rden wren rwl6 wwl6 VDD VPP VSS andret_row
xrow7 pa3 pb1 rden wren rwl7 wwl7 VDD VPP VSS andret_row
xrow8 pa0 pb2 rden wren rwl8 wwl8 VDD VPP VSS andret_row
xrow9 pa1 pb2 rden wren rwl9 wwl9 VDD VPP VSS andret_row
xrow10 pa2 pb2 rden wren rwl10 wwl10 VDD VPP VSS andret_row
xrow11 pa3 pb2 rden wren rwl11 wwl11 VDD VPP VSS andret_row
xrow12 pa0 pb3 rden wren rwl12 wwl12 VDD VPP VSS andret_row
xrow13 pa1 pb3 rden wren rwl13 wwl13 VDD VPP VSS andret_row
xrow14 pa2 pb3 rden wren rwl14 wwl14 VDD VPP VSS andret_row
xrow15 pa3 pb3 rden wren rwl15 wwl15 VDD VPP VSS andret_row

* columns
xcol0 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 pchb wden saeg dq0 VREF Q0 VDD VSS andret_column
xcol1 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 pchb wden saeg dq1 VREF Q1 VDD VSS andret_column
xcol2 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 pchb wden saeg dq2 VREF Q2 VDD VSS andret_column
xcol3 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 pchb wden saeg dq3 VREF Q3 VDD VSS andret_column
xcol4 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 pchb wden saeg dq4 VREF Q4 VDD VSS andret_column
xcol5 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 pchb wden saeg dq5 VREF Q5 VDD VSS andret_column
xcol6 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 pchb wden saeg dq6 VREF Q6 VDD VSS andret_column
xcol7 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 pchb wden saeg dq7 VREF Q7 VDD VSS andret_column
xcol8 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 pchb wden saeg dq8 VREF Q8 VDD VSS andret_column
xcol9 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 pchb wden saeg dq9 VREF Q9 VDD VSS andret_column
xcol10 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 pchb wden saeg dq10 VREF Q10 VDD VSS andret_column
xcol11 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 pchb wden saeg dq11 VREF Q11 VDD VSS andret_column
xcol12 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 pchb wden saeg dq12 VREF Q12 VDD VSS andret_column
xcol13 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 pchb wden saeg dq13 VREF Q13 VDD VSS andret_column
xcol14 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 pchb wden saeg dq14 VREF Q14 VDD VSS andret_column
xcol15 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 pchb wden saeg dq15 VREF Q15 VDD VSS andret_column

* estimated data wires
cdq0 dq0 VSS 6.0f
cdq1 dq1 VSS 6.0f
cdq2 dq2 VSS 6.0f
cdq3 dq3 VSS 6.0f
cdq4 dq4 VSS 6.0f
cdq5 dq5 VSS 6.0f
cdq6 dq6 VSS 6.0f
cdq7 dq7 VSS 6.0f
cdq8 dq8 VSS 6.0f
cdq9 dq9 VSS 6.0f
cdq10 dq10 VSS 6.0f
cdq11 dq11 VSS 6.0f
cdq12 dq12 VSS 6.0f
cdq13 dq13 VSS 6.0f
cdq14 dq14 VSS 6.0f
cdq15 dq15 VSS 6.0f

.ends andret_macro
