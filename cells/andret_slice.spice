* ---------------------------------------------------------------------------
* andret_slice.spice         critical slice: column 0 and row 0
* ---------------------------------------------------------------------------
* Written by scripts/netlists.tcl; edit the script, not this file.

.subckt andret_slice CLK A0 A1 A2 A3 D0 WE RE SAE VREF Q0 VDD VPP VSS

* control, other data inputs low
xdlo dlo VDD VSS sg13g2_tielo
xctl CLK A0 A1 A2 A3 D0 dlo dlo dlo dlo dlo dlo dlo dlo dlo dlo dlo dlo dlo dlo dlo WE RE SAE aq0 aq1 aq2 aq3 dq0 dq1 dq2 dq3 dq4 dq5 dq6 dq7 dq8 dq9 dq10 dq11 dq12 dq13 dq14 dq15 rden wren pchb wden saeg VDD VSS andret_control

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
cpchb pchb VSS 12.0f
cwden wden VSS 12.0f
csaeg saeg VSS 12.0f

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

* estimated wordline wires
crwl0 rwl0 VSS 9.6f
cwwl0 wwl0 VSS 9.6f
crwl1 rwl1 VSS 9.6f
cwwl1 wwl1 VSS 9.6f
crwl2 rwl2 VSS 9.6f
cwwl2 wwl2 VSS 9.6f
crwl3 rwl3 VSS 9.6f
cwwl3 wwl3 VSS 9.6f
crwl4 rwl4 VSS 9.6f
cwwl4 wwl4 VSS 9.6f
crwl5 rwl5 VSS 9.6f
cwwl5 wwl5 VSS 9.6f
crwl6 rwl6 VSS 9.6f
cwwl6 wwl6 VSS 9.6f
crwl7 rwl7 VSS 9.6f
cwwl7 wwl7 VSS 9.6f
crwl8 rwl8 VSS 9.6f
cwwl8 wwl8 VSS 9.6f
crwl9 rwl9 VSS 9.6f
cwwl9 wwl9 VSS 9.6f
crwl10 rwl10 VSS 9.6f
cwwl10 wwl10 VSS 9.6f
crwl11 rwl11 VSS 9.6f
cwwl11 wwl11 VSS 9.6f
crwl12 rwl12 VSS 9.6f
cwwl12 wwl12 VSS 9.6f
crwl13 rwl13 VSS 9.6f
cwwl13 wwl13 VSS 9.6f
crwl14 rwl14 VSS 9.6f
cwwl14 wwl14 VSS 9.6f
crwl15 rwl15 VSS 9.6f
cwwl15 wwl15 VSS 9.6f

* column 0, wordlines 1 to 15 tied low
xtw1 tw1 VDD VSS sg13g2_tielo
xtr1 tr1 VDD VSS sg13g2_tielo
xtw2 tw2 VDD VSS sg13g2_tielo
xtr2 tr2 VDD VSS sg13g2_tielo
xtw3 tw3 VDD VSS sg13g2_tielo
xtr3 tr3 VDD VSS sg13g2_tielo
xtw4 tw4 VDD VSS sg13g2_tielo
xtr4 tr4 VDD VSS sg13g2_tielo
xtw5 tw5 VDD VSS sg13g2_tielo
xtr5 tr5 VDD VSS sg13g2_tielo
xtw6 tw6 VDD VSS sg13g2_tielo
xtr6 tr6 VDD VSS sg13g2_tielo
xtw7 tw7 VDD VSS sg13g2_tielo
xtr7 tr7 VDD VSS sg13g2_tielo
xtw8 tw8 VDD VSS sg13g2_tielo
xtr8 tr8 VDD VSS sg13g2_tielo
xtw9 tw9 VDD VSS sg13g2_tielo
xtr9 tr9 VDD VSS sg13g2_tielo
xtw10 tw10 VDD VSS sg13g2_tielo
xtr10 tr10 VDD VSS sg13g2_tielo
xtw11 tw11 VDD VSS sg13g2_tielo
xtr11 tr11 VDD VSS sg13g2_tielo
xtw12 tw12 VDD VSS sg13g2_tielo
xtr12 tr12 VDD VSS sg13g2_tielo
xtw13 tw13 VDD VSS sg13g2_tielo
xtr13 tr13 VDD VSS sg13g2_tielo
xtw14 tw14 VDD VSS sg13g2_tielo
xtr14 tr14 VDD VSS sg13g2_tielo
xtw15 tw15 VDD VSS sg13g2_tielo
xtr15 tr15 VDD VSS sg13g2_tielo
xcol wwl0 tw1 tw2 tw3 tw4 tw5 tw6 tw7 tw8 tw9 tw10 tw11 tw12 tw13 tw14 tw15 rwl0 tr1 tr2 tr3 tr4 tr5 tr6 tr7 tr8 tr9 tr10 tr11 tr12 tr13 tr14 tr15 pchb wden saeg dq0 VREF Q0 VDD VSS andret_column
cdq0 dq0 VSS 6.0f

* columns 1 to 15 as cells on row 0
xlwbl lwbl VDD VSS sg13g2_tielo
xlrbl lrbl VDD VSS sg13g2_tiehi
xload1 wwl0 rwl0 lwbl lrbl VSS andret_bitcell
xload2 wwl0 rwl0 lwbl lrbl VSS andret_bitcell
xload3 wwl0 rwl0 lwbl lrbl VSS andret_bitcell
xload4 wwl0 rwl0 lwbl lrbl VSS andret_bitcell
xload5 wwl0 rwl0 lwbl lrbl VSS andret_bitcell
xload6 wwl0 rwl0 lwbl lrbl VSS andret_bitcell
xload7 wwl0 rwl0 lwbl lrbl VSS andret_bitcell
xload8 wwl0 rwl0 lwbl lrbl VSS andret_bitcell
xload9 wwl0 rwl0 lwbl lrbl VSS andret_bitcell
xload10 wwl0 rwl0 lwbl lrbl VSS andret_bitcell
xload11 wwl0 rwl0 lwbl lrbl VSS andret_bitcell
xload12 wwl0 rwl0 lwbl lrbl VSS andret_bitcell
xload13 wwl0 rwl0 lwbl lrbl VSS andret_bitcell
xload14 wwl0 rwl0 lwbl lrbl VSS andret_bitcell
xload15 wwl0 rwl0 lwbl lrbl VSS andret_bitcell

* periphery of columns 1 to 15
xlpc1 pchb lrbl VDD andret_precharge
xlsa1 saeg lrbl VREF lq1 VDD VSS andret_sense_amp
xlwd1 dlo wden lwd1 VDD VSS andret_write_driver
xlpc2 pchb lrbl VDD andret_precharge
xlsa2 saeg lrbl VREF lq2 VDD VSS andret_sense_amp
xlwd2 dlo wden lwd2 VDD VSS andret_write_driver
xlpc3 pchb lrbl VDD andret_precharge
xlsa3 saeg lrbl VREF lq3 VDD VSS andret_sense_amp
xlwd3 dlo wden lwd3 VDD VSS andret_write_driver
xlpc4 pchb lrbl VDD andret_precharge
xlsa4 saeg lrbl VREF lq4 VDD VSS andret_sense_amp
xlwd4 dlo wden lwd4 VDD VSS andret_write_driver
xlpc5 pchb lrbl VDD andret_precharge
xlsa5 saeg lrbl VREF lq5 VDD VSS andret_sense_amp
xlwd5 dlo wden lwd5 VDD VSS andret_write_driver
xlpc6 pchb lrbl VDD andret_precharge
xlsa6 saeg lrbl VREF lq6 VDD VSS andret_sense_amp
xlwd6 dlo wden lwd6 VDD VSS andret_write_driver
xlpc7 pchb lrbl VDD andret_precharge
xlsa7 saeg lrbl VREF lq7 VDD VSS andret_sense_amp
xlwd7 dlo wden lwd7 VDD VSS andret_write_driver
xlpc8 pchb lrbl VDD andret_precharge
xlsa8 saeg lrbl VREF lq8 VDD VSS andret_sense_amp
xlwd8 dlo wden lwd8 VDD VSS andret_write_driver
xlpc9 pchb lrbl VDD andret_precharge
xlsa9 saeg lrbl VREF lq9 VDD VSS andret_sense_amp
xlwd9 dlo wden lwd9 VDD VSS andret_write_driver
xlpc10 pchb lrbl VDD andret_precharge
xlsa10 saeg lrbl VREF lq10 VDD VSS andret_sense_amp
xlwd10 dlo wden lwd10 VDD VSS andret_write_driver
xlpc11 pchb lrbl VDD andret_precharge
xlsa11 saeg lrbl VREF lq11 VDD VSS andret_sense_amp
xlwd11 dlo wden lwd11 VDD VSS andret_write_driver
xlpc12 pchb lrbl VDD andret_precharge
xlsa12 saeg lrbl VREF lq12 VDD VSS andret_sense_amp
xlwd12 dlo wden lwd12 VDD VSS andret_write_driver
xlpc13 pchb lrbl VDD andret_precharge
xlsa13 saeg lrbl VREF lq13 VDD VSS andret_sense_amp
xlwd13 dlo wden lwd13 VDD VSS andret_write_driver
xlpc14 pchb lrbl VDD andret_precharge
xlsa14 saeg lrbl VREF lq14 VDD VSS andret_sense_amp
xlwd14 dlo wden lwd14 VDD VSS andret_write_driver
xlpc15 pchb lrbl VDD andret_precharge
xlsa15 saeg lrbl VREF lq15 VDD VSS andret_sense_amp
xlwd15 dlo wden lwd15 VDD VSS andret_write_driver

.ends andret_slice
