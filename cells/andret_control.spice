* ---------------------------------------------------------------------------
* andret_control.spice    input registers, strobes and sense gate
* ---------------------------------------------------------------------------

.subckt andret_control CLK A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10
+ D11 D12 D13 D14 D15 WE RE SAE SELF_TIMED AQ0 AQ1 AQ2 AQ3 DQ0 DQ1 DQ2 DQ3
+ DQ4 DQ5 DQ6 DQ7 DQ8 DQ9 DQ10 DQ11 DQ12 DQ13 DQ14 DQ15 RDEN WREN PCHB WDEN
+ SAEG TIMED DONE VDD VSS

* ---------------------------------------------------------------------------
* clock and tie
* ---------------------------------------------------------------------------

* buf_8: 26 clock pins plus the spine, keeps the port load to one cell
xclock     clock      CLK        VDD VSS sg13g2_buf_8
* estimated wire load, 150 um clock spine along the register row
cclock     clock      VSS        30f
* one tie cell holds every RESET_B high, the macro has no reset
xtie       tie_high   VDD VSS    sg13g2_tiehi

* ---------------------------------------------------------------------------
* input registers
* ---------------------------------------------------------------------------

* dfrbpq_1 throughout: each Q drives at most 15 fF
xaddr0     AQ0   clock A0  tie_high VDD VSS sg13g2_dfrbpq_1
xaddr1     AQ1   clock A1  tie_high VDD VSS sg13g2_dfrbpq_1
xaddr2     AQ2   clock A2  tie_high VDD VSS sg13g2_dfrbpq_1
xaddr3     AQ3   clock A3  tie_high VDD VSS sg13g2_dfrbpq_1

* Each data bit is a master latch, closed at CLK rise like a register, and
* a slave latch that opens only once WDEN is low at the write drivers, so a
* driver's data never moves while the driver is on. The latches share
* their enable pairs, so each has 10 transistors against the kit latch's 18.
* inv_4: 16 master enables plus wire
xdataclk   data_clock_n clock        VDD VSS sg13g2_inv_4
xdataclkp  data_clock   data_clock_n VDD VSS sg13g2_inv_4
* inv_4: 16 slave enables, taken from the driven WDEN line
xrelease   release      WDEN         VDD VSS sg13g2_inv_4
xhold      hold         release      VDD VSS sg13g2_inv_4

xdatam0   data0   D0   data_clock_n data_clock VDD VSS andret_data_latch
xdatam1   data1   D1   data_clock_n data_clock VDD VSS andret_data_latch
xdatam2   data2   D2   data_clock_n data_clock VDD VSS andret_data_latch
xdatam3   data3   D3   data_clock_n data_clock VDD VSS andret_data_latch
xdatam4   data4   D4   data_clock_n data_clock VDD VSS andret_data_latch
xdatam5   data5   D5   data_clock_n data_clock VDD VSS andret_data_latch
xdatam6   data6   D6   data_clock_n data_clock VDD VSS andret_data_latch
xdatam7   data7   D7   data_clock_n data_clock VDD VSS andret_data_latch
xdatam8   data8   D8   data_clock_n data_clock VDD VSS andret_data_latch
xdatam9   data9   D9   data_clock_n data_clock VDD VSS andret_data_latch
xdatam10  data10  D10  data_clock_n data_clock VDD VSS andret_data_latch
xdatam11  data11  D11  data_clock_n data_clock VDD VSS andret_data_latch
xdatam12  data12  D12  data_clock_n data_clock VDD VSS andret_data_latch
xdatam13  data13  D13  data_clock_n data_clock VDD VSS andret_data_latch
xdatam14  data14  D14  data_clock_n data_clock VDD VSS andret_data_latch
xdatam15  data15  D15  data_clock_n data_clock VDD VSS andret_data_latch

xdatas0   DQ0   data0   release      hold       VDD VSS andret_data_latch
xdatas1   DQ1   data1   release      hold       VDD VSS andret_data_latch
xdatas2   DQ2   data2   release      hold       VDD VSS andret_data_latch
xdatas3   DQ3   data3   release      hold       VDD VSS andret_data_latch
xdatas4   DQ4   data4   release      hold       VDD VSS andret_data_latch
xdatas5   DQ5   data5   release      hold       VDD VSS andret_data_latch
xdatas6   DQ6   data6   release      hold       VDD VSS andret_data_latch
xdatas7   DQ7   data7   release      hold       VDD VSS andret_data_latch
xdatas8   DQ8   data8   release      hold       VDD VSS andret_data_latch
xdatas9   DQ9   data9   release      hold       VDD VSS andret_data_latch
xdatas10  DQ10  data10  release      hold       VDD VSS andret_data_latch
xdatas11  DQ11  data11  release      hold       VDD VSS andret_data_latch
xdatas12  DQ12  data12  release      hold       VDD VSS andret_data_latch
xdatas13  DQ13  data13  release      hold       VDD VSS andret_data_latch
xdatas14  DQ14  data14  release      hold       VDD VSS andret_data_latch
xdatas15  DQ15  data15  release      hold       VDD VSS andret_data_latch

xwrite     write_q clock WE tie_high VDD VSS sg13g2_dfrbpq_1
xread      read_q  clock RE tie_high VDD VSS sg13g2_dfrbpq_1

* Registered, so a change in the low phase of a read can never fire SAE
* from a replica bitline that has been low since RWL rose.
xtimed     TIMED   clock SELF_TIMED tie_high VDD VSS sg13g2_dfrbpq_1

* ---------------------------------------------------------------------------
* strobe replica
* ---------------------------------------------------------------------------

* A toggle register flips on every rising edge and a second register copies
* it on the falling edge, so their XOR is CLK delayed on both edges by a kit
* register. The pair settles to the right phase after one clock low phase.
xtoggle    toggle   clock   toggle_n tie_high VDD VSS sg13g2_dfrbpq_1
xtoginv    toggle_n toggle  VDD VSS  sg13g2_inv_1
xclockinv  clock_n  clock   VDD VSS  sg13g2_inv_1
xtrail     trail    clock_n toggle   tie_high VDD VSS sg13g2_dfrbpq_1
xedge      edge     toggle  trail    VDD VSS  sg13g2_xor2_1

* copy of one predecoder leg, same devices and gate loads
xcia       copy_a   edge     VDD VDD  sg13_lv_pmos w=0.84u l=0.13u  $ predecoder inverter
xcib       copy_a   edge     VSS VSS  sg13_lv_nmos w=0.42u l=0.13u  $ predecoder inverter
xcnpa      copy_n   copy_a   VDD VDD  sg13_lv_pmos w=0.84u l=0.13u  $ predecoder NAND2
xcnpb      copy_n   tie_high VDD VDD  sg13_lv_pmos w=0.84u l=0.13u  $ predecoder NAND2
xcnna      copy_n   copy_a   copy_s VSS sg13_lv_nmos w=0.84u l=0.13u $ predecoder NAND2
xcnnb      copy_s   tie_high VSS VSS  sg13_lv_nmos w=0.84u l=0.13u  $ predecoder NAND2
xcdpa      copy_d   copy_a   VDD VDD  sg13_lv_pmos w=0.84u l=0.13u  $ second NAND2 load
xcdpb      copy_d   VSS      VDD VDD  sg13_lv_pmos w=0.84u l=0.13u  $ holds the dummy high
xcdna      copy_d   copy_a   copy_t VSS sg13_lv_nmos w=0.84u l=0.13u $ second NAND2 load
xcdnb      copy_t   VSS      VSS VSS  sg13_lv_nmos w=0.84u l=0.13u  $ second NAND2 load
xcop       copy_p   copy_n   VDD VDD  sg13_lv_pmos w=2.0u  l=0.13u  $ predecoder output
xcon       copy_p   copy_n   VSS VSS  sg13_lv_nmos w=1.0u  l=0.13u  $ predecoder output

* margin stages, restores polarity
xmargin1   margin1  copy_p   VDD VSS  sg13g2_inv_1
xmargin2   margin2  margin1  VDD VSS  sg13g2_inv_1
xstrobe    strobe   margin2  VDD VSS  sg13g2_inv_2

* ---------------------------------------------------------------------------
* read and write strobes
* ---------------------------------------------------------------------------

xselect    read_sel write_q read_q VDD VSS sg13g2_nor2b_1

* inv_4: 16 NAND3 inputs plus a 60 um line, about 50 fF
xreadn     read_n   strobe  read_sel VDD VSS sg13g2_nand2_1
xreadbuf   RDEN     read_n  VDD VSS  sg13g2_inv_4
xwriten    write_n  strobe  write_q  VDD VSS sg13g2_nand2_1
xwritebuf  WREN     write_n VDD VSS  sg13g2_inv_4

* ---------------------------------------------------------------------------
* precharge
* ---------------------------------------------------------------------------

* A shadow strobe runs through a row's NAND3 and inverter, so PCHB falls
* only after the slowest read wordline is low.
xshadown   shadow_n strobe   tie_high VDD VSS sg13g2_nand2_1
xshadow    shadow   shadow_n VDD VSS  sg13g2_inv_1
xrowcopyn  row_n    shadow   tie_high tie_high VDD VSS sg13g2_nand3_1
xrowcopy   row_copy row_n    VDD VSS  sg13g2_inv_1

* inv_4: 16 precharge gates plus a 60 um line, about 45 fF
xprechn    precharge_n clock row_copy VDD VSS sg13g2_nor2_1
xprechbuf  PCHB     precharge_n VDD VSS sg13g2_inv_4

* ---------------------------------------------------------------------------
* write enable and sense gate
* ---------------------------------------------------------------------------

* The write drivers are enabled only while the strobe is high or the clock
* is low, so they let go of WBL at the clock rise, before the data registers
* can switch their data stacks, and drive again once the strobe shows the
* registers settled. The clock-low term keeps WBL driven through a stopped
* clock.
xwdenn     wden_n   strobe  clock_n write_q VDD VSS sg13g2_o21ai_1
* inv_4: 16 write drivers plus wire, about 70 fF, off within 0.1 ns at tt
xwden      WDEN     wden_n  VDD VSS  sg13g2_inv_4

* The SAE pin counts only on reads in the SAE-pin mode. The replica fires
* only on reads in the self-timed mode, through RDEN and TIMED.
xpinsel    pin_sel  TIMED   read_sel VDD VSS sg13g2_nor2b_1
* and2_1 in front of the gate's CLOCK pair, so in the SAE-pin mode the clock
* sees one small input in place of the pair's 3.7 um of gate
xsenseclk  sense_clock clock TIMED VDD VSS sg13g2_and2_1
xsense     SAE pin_sel DONE sense_clock SAEG VDD VSS andret_sense_gate

.ends andret_control
