* ---------------------------------------------------------------------------
* andret_sense_amp.spice    StrongARM comparator with SR output latch
* ---------------------------------------------------------------------------

.subckt andret_sense_amp SAE RBL VREF VREFL Q VDD VSS

* reference input
* The reference gate sits behind about 20 kohm on its own MIM, so that during
* the decision it is kicked like the floating RBL rather than held by the
* 1 kohm source. The MIM also keeps this amplifier's kickback off the
* shared VREF line.
* The series element is an always-on PMOS. A kit rhigh of the same value
* stopped mismatch runs of the slice with a time step too small on VREF.
* 17 to 24 kohm from 1.32 to 1.08 V at -40 C, 0.6 ns against a 10 ns reset
xmrr VREFL VSS   VREF VDD sg13_lv_pmos w=0.3u l=0.5u
* 9 um^2, about 14 fF at typical, about half of RBL's load, so SAE kicks
* the reference further down than RBL. That lifts the zero's margin at the
* inputs (with the 1.2 um pair at fast, 125 C and the slow MIM, from 68 to
* 117 mV against 25 fF), while the one's stays near VDD.
xcr  VREFL VSS       cap_cmim     w=3.0u l=3.0u

* tail and input pair
* wide against the pair, so the pair sets the decision time
xmt  tail SAE   VSS  VSS sg13_lv_nmos w=3.0u l=0.13u
* 1.08 um^2 each. With the latch below, the amplifier's offset is within
* 27 mV at 3 sigma (sa_offset, tt). Each um of width costs about 20 mV of
* the zero's input margin at ff_hot, so the pair is no wider than that.
xmia fa   RBL   tail VSS sg13_lv_nmos w=4.0u l=0.27u
xmib fb   VREFL tail VSS sg13_lv_nmos w=4.0u l=0.27u

* regenerative latch
* 0.25 um NMOS has 0.15 V less threshold than 0.13 um at ss_cold.
* 2.0 um^2 each: at 1.0 um wide these carried over half the amplifier's
* offset variance, since the pair's gain into fa and fb is only about 1.
xmna outa outb  fa   VSS sg13_lv_nmos w=8.0u l=0.25u
xmnb outb outa  fb   VSS sg13_lv_nmos w=8.0u l=0.25u
* loaded by one NAND input each; 1.6 um halves their share of the offset
xmpa outa outb  VDD  VDD sg13_lv_pmos w=1.6u l=0.13u
xmpb outb outa  VDD  VDD sg13_lv_pmos w=1.6u l=0.13u

* reset to VDD while SAE is low
* small, restores well inside the low clock phase
xmra outa SAE   VDD  VDD sg13_lv_pmos w=0.5u l=0.13u
xmrb outb SAE   VDD  VDD sg13_lv_pmos w=0.5u l=0.13u
xmrc fa   SAE   VDD  VDD sg13_lv_pmos w=0.5u l=0.13u
xmrd fb   SAE   VDD  VDD sg13_lv_pmos w=0.5u l=0.13u

* SR output latch, Q = 1 when RBL < VREF
* Each latch output drives the lower device of its NAND stack. That device
* has source and drain at VSS in either held state, so outa and outb see
* the same load whatever Q was. Driving the upper device instead biased
* the decision toward the previous Q by more than 30 mV.
* 0.8 um, 0.5 ns SAE to Q at ss_cold
xmsp1 set  outb VDD  VDD sg13_lv_pmos w=0.8u l=0.13u
xmsp2 set  rst  VDD  VDD sg13_lv_pmos w=0.8u l=0.13u
xmsn2 set  rst  sset VSS sg13_lv_nmos w=0.8u l=0.13u
xmsn1 sset outb VSS  VSS sg13_lv_nmos w=0.8u l=0.13u
* mirror of the set gate
xmrp1 rst  outa VDD  VDD sg13_lv_pmos w=0.8u l=0.13u
xmrp2 rst  set  VDD  VDD sg13_lv_pmos w=0.8u l=0.13u
xmrn2 rst  set  srst VSS sg13_lv_nmos w=0.8u l=0.13u
xmrn1 srst outa VSS  VSS sg13_lv_nmos w=0.8u l=0.13u

* output driver
* drives a buffer input and 10 fF
xmop Q    rst   VDD  VDD sg13_lv_pmos w=1.2u l=0.13u
xmon Q    rst   VSS  VSS sg13_lv_nmos w=0.6u l=0.13u

.ends andret_sense_amp
