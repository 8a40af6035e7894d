* ---------------------------------------------------------------------------
* andret_slice.spice         critical slice: column 0 and the rows
* ---------------------------------------------------------------------------
* Written by scripts/netlists.tcl; edit the script, not this file.

.subckt andret_slice CLK A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 WE RE SAE SELF_TIMED VREF Q0 VDD VPP VSS

* control
xctl CLK A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 WE RE SAE SELF_TIMED aq0 aq1 aq2 aq3 dq0 dq1 dq2 dq3 dq4 dq5 dq6 dq7 dq8 dq9 dq10 dq11 dq12 dq13 dq14 dq15 rden wren pchb wden saeg timed done VDD VSS andret_control

* predecoders
xpda aq0 aq1 pa0 pa1 pa2 pa3 VDD VSS andret_predecoder
xpdb aq2 aq3 pb0 pb1 pb2 pb3 VDD VSS andret_predecoder

* estimated predecode and strobe wires
cpa0 pa0 VSS 15.0f
cpa1 pa1 VSS 15.0f
cpa2 pa2 VSS 15.0f
cpa3 pa3 VSS 15.0f
cpb0 pb0 VSS 15.0f
cpb1 pb1 VSS 15.0f
cpb2 pb2 VSS 15.0f
cpb3 pb3 VSS 15.0f
crden rden VSS 17.0f
cwren wren VSS 17.0f
cpchb pchb VSS 15.0f
csaeg saeg VSS 15.0f
cwden wden VSS 33.0f

* replica bitline for the self-timed mode
xrep rden timed pchb done VDD VSS andret_replica
ctimed timed VSS 28.0f
cdone done VSS 28.0f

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

* estimated wordline wires over undrawn columns
crwl0 rwl0 VSS 9.7f
cwwl0 wwl0 VSS 9.7f
crwl1 rwl1 VSS 9.7f
cwwl1 wwl1 VSS 9.7f
crwl2 rwl2 VSS 9.7f
cwwl2 wwl2 VSS 9.7f
crwl3 rwl3 VSS 9.7f
cwwl3 wwl3 VSS 9.7f
crwl4 rwl4 VSS 9.7f
cwwl4 wwl4 VSS 9.7f
crwl5 rwl5 VSS 9.7f
cwwl5 wwl5 VSS 9.7f
crwl6 rwl6 VSS 9.7f
cwwl6 wwl6 VSS 9.7f
crwl7 rwl7 VSS 9.7f
cwwl7 wwl7 VSS 9.7f
crwl8 rwl8 VSS 9.7f
cwwl8 wwl8 VSS 9.7f
crwl9 rwl9 VSS 9.7f
cwwl9 wwl9 VSS 9.7f
crwl10 rwl10 VSS 9.7f
cwwl10 wwl10 VSS 9.7f
crwl11 rwl11 VSS 9.7f
cwwl11 wwl11 VSS 9.7f
crwl12 rwl12 VSS 9.7f
cwwl12 wwl12 VSS 9.7f
crwl13 rwl13 VSS 9.7f
cwwl13 wwl13 VSS 9.7f
crwl14 rwl14 VSS 9.7f
cwwl14 wwl14 VSS 9.7f
crwl15 rwl15 VSS 9.7f
cwwl15 wwl15 VSS 9.7f

* column 0 on all 16 wordlines
xcol wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 pchb wden saeg dq0 VREF Q0 VDD VSS andret_column
cdq0 dq0 VSS 22.0f

* columns 1 to 15: the row-0 cell and the periphery of each, on its own
* bitlines as in the macro, each bitline with its wire load, and each
* written from its own registered data bit
xload1 wwl0 rwl0 lwbl1 lrbl1 lsn1 VSS andret_bitcell
xlpc1 pchb lrbl1 VDD andret_precharge
xlsa1 saeg lrbl1 VREF lvrefl1 lq1 VDD VSS andret_sense_amp
xlwd1 dq1 wden lwbl1 VDD VSS andret_write_driver
clwbl1 lwbl1 VSS 14.0f
clrbl1 lrbl1 VSS 14.0f
cdq1 dq1 VSS 22.0f
xload2 wwl0 rwl0 lwbl2 lrbl2 lsn2 VSS andret_bitcell
xlpc2 pchb lrbl2 VDD andret_precharge
xlsa2 saeg lrbl2 VREF lvrefl2 lq2 VDD VSS andret_sense_amp
xlwd2 dq2 wden lwbl2 VDD VSS andret_write_driver
clwbl2 lwbl2 VSS 14.0f
clrbl2 lrbl2 VSS 14.0f
cdq2 dq2 VSS 22.0f
xload3 wwl0 rwl0 lwbl3 lrbl3 lsn3 VSS andret_bitcell
xlpc3 pchb lrbl3 VDD andret_precharge
xlsa3 saeg lrbl3 VREF lvrefl3 lq3 VDD VSS andret_sense_amp
xlwd3 dq3 wden lwbl3 VDD VSS andret_write_driver
clwbl3 lwbl3 VSS 14.0f
clrbl3 lrbl3 VSS 14.0f
cdq3 dq3 VSS 22.0f
xload4 wwl0 rwl0 lwbl4 lrbl4 lsn4 VSS andret_bitcell
xlpc4 pchb lrbl4 VDD andret_precharge
xlsa4 saeg lrbl4 VREF lvrefl4 lq4 VDD VSS andret_sense_amp
xlwd4 dq4 wden lwbl4 VDD VSS andret_write_driver
clwbl4 lwbl4 VSS 14.0f
clrbl4 lrbl4 VSS 14.0f
cdq4 dq4 VSS 22.0f
xload5 wwl0 rwl0 lwbl5 lrbl5 lsn5 VSS andret_bitcell
xlpc5 pchb lrbl5 VDD andret_precharge
xlsa5 saeg lrbl5 VREF lvrefl5 lq5 VDD VSS andret_sense_amp
xlwd5 dq5 wden lwbl5 VDD VSS andret_write_driver
clwbl5 lwbl5 VSS 14.0f
clrbl5 lrbl5 VSS 14.0f
cdq5 dq5 VSS 22.0f
xload6 wwl0 rwl0 lwbl6 lrbl6 lsn6 VSS andret_bitcell
xlpc6 pchb lrbl6 VDD andret_precharge
xlsa6 saeg lrbl6 VREF lvrefl6 lq6 VDD VSS andret_sense_amp
xlwd6 dq6 wden lwbl6 VDD VSS andret_write_driver
clwbl6 lwbl6 VSS 14.0f
clrbl6 lrbl6 VSS 14.0f
cdq6 dq6 VSS 22.0f
xload7 wwl0 rwl0 lwbl7 lrbl7 lsn7 VSS andret_bitcell
xlpc7 pchb lrbl7 VDD andret_precharge
xlsa7 saeg lrbl7 VREF lvrefl7 lq7 VDD VSS andret_sense_amp
xlwd7 dq7 wden lwbl7 VDD VSS andret_write_driver
clwbl7 lwbl7 VSS 14.0f
clrbl7 lrbl7 VSS 14.0f
cdq7 dq7 VSS 22.0f
xload8 wwl0 rwl0 lwbl8 lrbl8 lsn8 VSS andret_bitcell
xlpc8 pchb lrbl8 VDD andret_precharge
xlsa8 saeg lrbl8 VREF lvrefl8 lq8 VDD VSS andret_sense_amp
xlwd8 dq8 wden lwbl8 VDD VSS andret_write_driver
clwbl8 lwbl8 VSS 14.0f
clrbl8 lrbl8 VSS 14.0f
cdq8 dq8 VSS 22.0f
xload9 wwl0 rwl0 lwbl9 lrbl9 lsn9 VSS andret_bitcell
xlpc9 pchb lrbl9 VDD andret_precharge
xlsa9 saeg lrbl9 VREF lvrefl9 lq9 VDD VSS andret_sense_amp
xlwd9 dq9 wden lwbl9 VDD VSS andret_write_driver
clwbl9 lwbl9 VSS 14.0f
clrbl9 lrbl9 VSS 14.0f
cdq9 dq9 VSS 22.0f
xload10 wwl0 rwl0 lwbl10 lrbl10 lsn10 VSS andret_bitcell
xlpc10 pchb lrbl10 VDD andret_precharge
xlsa10 saeg lrbl10 VREF lvrefl10 lq10 VDD VSS andret_sense_amp
xlwd10 dq10 wden lwbl10 VDD VSS andret_write_driver
clwbl10 lwbl10 VSS 14.0f
clrbl10 lrbl10 VSS 14.0f
cdq10 dq10 VSS 22.0f
xload11 wwl0 rwl0 lwbl11 lrbl11 lsn11 VSS andret_bitcell
xlpc11 pchb lrbl11 VDD andret_precharge
xlsa11 saeg lrbl11 VREF lvrefl11 lq11 VDD VSS andret_sense_amp
xlwd11 dq11 wden lwbl11 VDD VSS andret_write_driver
clwbl11 lwbl11 VSS 14.0f
clrbl11 lrbl11 VSS 14.0f
cdq11 dq11 VSS 22.0f
xload12 wwl0 rwl0 lwbl12 lrbl12 lsn12 VSS andret_bitcell
xlpc12 pchb lrbl12 VDD andret_precharge
xlsa12 saeg lrbl12 VREF lvrefl12 lq12 VDD VSS andret_sense_amp
xlwd12 dq12 wden lwbl12 VDD VSS andret_write_driver
clwbl12 lwbl12 VSS 14.0f
clrbl12 lrbl12 VSS 14.0f
cdq12 dq12 VSS 22.0f
xload13 wwl0 rwl0 lwbl13 lrbl13 lsn13 VSS andret_bitcell
xlpc13 pchb lrbl13 VDD andret_precharge
xlsa13 saeg lrbl13 VREF lvrefl13 lq13 VDD VSS andret_sense_amp
xlwd13 dq13 wden lwbl13 VDD VSS andret_write_driver
clwbl13 lwbl13 VSS 14.0f
clrbl13 lrbl13 VSS 14.0f
cdq13 dq13 VSS 22.0f
xload14 wwl0 rwl0 lwbl14 lrbl14 lsn14 VSS andret_bitcell
xlpc14 pchb lrbl14 VDD andret_precharge
xlsa14 saeg lrbl14 VREF lvrefl14 lq14 VDD VSS andret_sense_amp
xlwd14 dq14 wden lwbl14 VDD VSS andret_write_driver
clwbl14 lwbl14 VSS 14.0f
clrbl14 lrbl14 VSS 14.0f
cdq14 dq14 VSS 22.0f
xload15 wwl0 rwl0 lwbl15 lrbl15 lsn15 VSS andret_bitcell
xlpc15 pchb lrbl15 VDD andret_precharge
xlsa15 saeg lrbl15 VREF lvrefl15 lq15 VDD VSS andret_sense_amp
xlwd15 dq15 wden lwbl15 VDD VSS andret_write_driver
clwbl15 lwbl15 VSS 14.0f
clrbl15 lrbl15 VSS 14.0f
cdq15 dq15 VSS 22.0f

.ends andret_slice
