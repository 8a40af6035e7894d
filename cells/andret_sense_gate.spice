* ---------------------------------------------------------------------------
* andret_sense_gate.spice    sense enable gate, SAE pin or replica
* ---------------------------------------------------------------------------

.subckt andret_sense_gate SAE PIN DONE CLOCK SAEG VDD VSS

* SAE-pin branch
* sized as the nand2_2 it replaces, SAE on the top device, so the pin's
* path to SAEG keeps its delay
xnsae  sense_n SAE   pin_s  VSS sg13_lv_nmos w=1.44u l=0.13u ng=2  $ nand2_2 top device
xnpin  pin_s   PIN   VSS    VSS sg13_lv_nmos w=1.44u l=0.13u ng=2  $ nand2_2 bottom device

* replica branch
* CLOCK ends the pulse at CLK fall, since DONE stays high until the
* replica bitline is precharged again
xndone sense_n DONE  done_s VSS sg13_lv_nmos w=1.44u l=0.13u ng=2  $ same edge rate as the pin branch
xnclk  done_s  CLOCK VSS    VSS sg13_lv_nmos w=1.44u l=0.13u ng=2  $ same edge rate as the pin branch

* pull-up
xpsae  sense_n SAE   up     VDD sg13_lv_pmos w=2.24u l=0.13u ng=2  $ nand2_2 pmos, two in series only for the reset
xppin  sense_n PIN   up     VDD sg13_lv_pmos w=2.24u l=0.13u ng=2  $ nand2_2 pmos, two in series only for the reset
xpdone up      DONE  VDD    VDD sg13_lv_pmos w=2.24u l=0.13u ng=2  $ nand2_2 pmos, two in series only for the reset
xpclk  up      CLOCK VDD    VDD sg13_lv_pmos w=2.24u l=0.13u ng=2  $ nand2_2 pmos, two in series only for the reset

* 16 sense clocks plus wire, about 140 fF
xbuf   SAEG    sense_n VDD VSS sg13g2_inv_8

.ends andret_sense_gate
