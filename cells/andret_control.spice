* ---------------------------------------------------------------------------
* andret_control.spice    input registers, strobes and sense gate
* ---------------------------------------------------------------------------

.subckt andret_control CLK A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10
+ D11 D12 D13 D14 D15 WE RE SAE AQ0 AQ1 AQ2 AQ3 DQ0 DQ1 DQ2 DQ3 DQ4 DQ5 DQ6
+ DQ7 DQ8 DQ9 DQ10 DQ11 DQ12 DQ13 DQ14 DQ15 RDEN WREN PCHB WDEN SAEG VDD VSS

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

xdata0     DQ0   clock D0  tie_high VDD VSS sg13g2_dfrbpq_1
xdata1     DQ1   clock D1  tie_high VDD VSS sg13g2_dfrbpq_1
xdata2     DQ2   clock D2  tie_high VDD VSS sg13g2_dfrbpq_1
xdata3     DQ3   clock D3  tie_high VDD VSS sg13g2_dfrbpq_1
xdata4     DQ4   clock D4  tie_high VDD VSS sg13g2_dfrbpq_1
xdata5     DQ5   clock D5  tie_high VDD VSS sg13g2_dfrbpq_1
xdata6     DQ6   clock D6  tie_high VDD VSS sg13g2_dfrbpq_1
xdata7     DQ7   clock D7  tie_high VDD VSS sg13g2_dfrbpq_1
xdata8     DQ8   clock D8  tie_high VDD VSS sg13g2_dfrbpq_1
xdata9     DQ9   clock D9  tie_high VDD VSS sg13g2_dfrbpq_1
xdata10    DQ10  clock D10 tie_high VDD VSS sg13g2_dfrbpq_1
xdata11    DQ11  clock D11 tie_high VDD VSS sg13g2_dfrbpq_1
xdata12    DQ12  clock D12 tie_high VDD VSS sg13g2_dfrbpq_1
xdata13    DQ13  clock D13 tie_high VDD VSS sg13g2_dfrbpq_1
xdata14    DQ14  clock D14 tie_high VDD VSS sg13g2_dfrbpq_1
xdata15    DQ15  clock D15 tie_high VDD VSS sg13g2_dfrbpq_1

xwrite     write_q clock WE tie_high VDD VSS sg13g2_dfrbpq_1
xread      read_q  clock RE tie_high VDD VSS sg13g2_dfrbpq_1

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

* buf_2: 16 write drivers plus wire, not on a timed path
xwden      WDEN     write_q VDD VSS  sg13g2_buf_2

* nand2_2 and inv_8: 16 sense clocks plus wire, about 140 fF
xsensen    sense_n  SAE     read_sel VDD VSS sg13g2_nand2_2
xsensebuf  SAEG     sense_n VDD VSS  sg13g2_inv_8

.ends andret_control
