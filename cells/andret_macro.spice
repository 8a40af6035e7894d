* ---------------------------------------------------------------------------
* andret_macro.spice         16 x 16 gain-cell macro
* ---------------------------------------------------------------------------
* Written by scripts/netlists.tcl; edit the script, not this file.

.subckt andret_macro CLK A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 WE RE SAE SELF_TIMED VREF Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 VDD VPP VSS

* control
xctl CLK A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 WE RE SAE SELF_TIMED aq0 aq1 aq2 aq3 dq0 dq1 dq2 dq3 dq4 dq5 dq6 dq7 dq8 dq9 dq10 dq11 dq12 dq13 dq14 dq15 rden wren pchb wden saeg timed done VDD VSS andret_control

* array
xarr aq0 aq1 aq2 aq3 rden wren pchb wden saeg timed done dq0 dq1 dq2 dq3 dq4 dq5 dq6 dq7 dq8 dq9 dq10 dq11 dq12 dq13 dq14 dq15 VREF Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 VDD VPP VSS andret_array

* estimated wires from the control block to the array's edge
caq0 aq0 VSS 4.0f
caq1 aq1 VSS 4.0f
caq2 aq2 VSS 4.0f
caq3 aq3 VSS 4.0f
crden rden VSS 4.0f
cwren wren VSS 4.0f
cpchb pchb VSS 4.0f
csaeg saeg VSS 4.0f
cwden wden VSS 22.0f
cdq0 dq0 VSS 22.0f
cdq1 dq1 VSS 22.0f
cdq2 dq2 VSS 22.0f
cdq3 dq3 VSS 22.0f
cdq4 dq4 VSS 22.0f
cdq5 dq5 VSS 22.0f
cdq6 dq6 VSS 22.0f
cdq7 dq7 VSS 22.0f
cdq8 dq8 VSS 22.0f
cdq9 dq9 VSS 22.0f
cdq10 dq10 VSS 22.0f
cdq11 dq11 VSS 22.0f
cdq12 dq12 VSS 22.0f
cdq13 dq13 VSS 22.0f
cdq14 dq14 VSS 22.0f
cdq15 dq15 VSS 22.0f
ctimed timed VSS 28.0f
cdone done VSS 28.0f

.ends andret_macro
