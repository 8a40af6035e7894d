* ---------------------------------------------------------------------------
* andret_row.spice    row decoder and wordline drivers
* ---------------------------------------------------------------------------

.subckt andret_row PA PB RDEN WREN RWL WWL VDD VPP VSS

* read select NAND3
xrpa  rsel PA   VDD VDD sg13_lv_pmos w=1.0u l=0.13u   $ one leg lifts the 6u driver gate
xrpb  rsel PB   VDD VDD sg13_lv_pmos w=1.0u l=0.13u   $ same as xrpa
xrpr  rsel RDEN VDD VDD sg13_lv_pmos w=1.0u l=0.13u   $ same as xrpa
xrnr  rsel RDEN rs1 VSS sg13_lv_nmos w=1.5u l=0.13u   $ 3-stack, sets RWL rise
xrnb  rs1  PB   rs2 VSS sg13_lv_nmos w=1.5u l=0.13u   $ 3-stack, sets RWL rise
xrna  rs2  PA   VSS VSS sg13_lv_nmos w=1.5u l=0.13u   $ 3-stack, sets RWL rise

* RWL driver
xrwp  RWL  rsel VDD VDD sg13_lv_pmos w=4.0u l=0.13u   $ 16 gates plus wire, rise under 150 ps
xrwn  RWL  rsel VSS VSS sg13_lv_nmos w=2.0u l=0.13u   $ holds unselected RWL low

* write select NAND3
xwpa  wselb PA   VDD VDD sg13_lv_pmos w=0.5u l=0.13u  $ light load, one hv gate and one inverter
xwpb  wselb PB   VDD VDD sg13_lv_pmos w=0.5u l=0.13u  $ same as xwpa
xwpw  wselb WREN VDD VDD sg13_lv_pmos w=0.5u l=0.13u  $ same as xwpa
xwnw  wselb WREN ws1 VSS sg13_lv_nmos w=0.75u l=0.13u $ 3-stack at 1.5x the pmos
xwnb  ws1   PB   ws2 VSS sg13_lv_nmos w=0.75u l=0.13u $ 3-stack at 1.5x the pmos
xwna  ws2   PA   VSS VSS sg13_lv_nmos w=0.75u l=0.13u $ 3-stack at 1.5x the pmos

* write select, true phase
xwip  wsel wselb VDD VDD sg13_lv_pmos w=1.0u l=0.13u  $ drives the 3u hv pull-down gate
xwin  wsel wselb VSS VSS sg13_lv_nmos w=0.5u l=0.13u  $ ratio 2:1

* level shifter to VPP
* The pull-downs see only VDD on their gates, so they are ten times wider
* than the long cross-coupled pmos. At sf_cold xlnt holds lvlb at 0.13 V
* against a fully on xlpt (1.0u would leave it at 2.66 V, too close to the trip point).
* With VPP up and VDD not, nothing sets the latch. lvlb can settle between
* the rails, so WWL rises and xwwp and xwwn both draw from VPP until VDD is up.
xlnt  lvlb wsel  VSS VSS sg13_hv_nmos w=3.0u l=0.45u  $ VDD gate only, lvlb 0.13 V in the fight
xlnc  lvl  wselb VSS VSS sg13_hv_nmos w=3.0u l=0.45u  $ mirror of xlnt
xlpt  lvlb lvl   VPP VPP sg13_hv_pmos w=0.3u l=0.8u   $ long and weak, loses to xlnt
xlpc  lvl  lvlb  VPP VPP sg13_hv_pmos w=0.3u l=0.8u   $ mirror of xlpt

* WWL driver
xwwp  WWL  lvlb  VPP VPP sg13_hv_pmos w=2.0u l=0.4u   $ 16 MW gates plus wire, 90% within 1 ns
xwwn  WWL  lvlb  VSS VSS sg13_hv_nmos w=1.0u l=0.45u  $ holds unselected WWL low

.ends andret_row
