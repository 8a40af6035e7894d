* ---------------------------------------------------------------------------
* andret_predecoder.spice    2-to-4 address predecoder
* ---------------------------------------------------------------------------

.subckt andret_predecoder A0 A1 P0 P1 P2 P3 VDD VSS

* address complements
* Minimum inverters are enough: each drives two NAND2 gates nearby.
xma0p a0b A0  VDD VDD sg13_lv_pmos w=0.84u l=0.13u
xma0n a0b A0  VSS VSS sg13_lv_nmos w=0.42u l=0.13u
xma1p a1b A1  VDD VDD sg13_lv_pmos w=0.84u l=0.13u
xma1n a1b A1  VSS VSS sg13_lv_nmos w=0.42u l=0.13u

* P0 = !A1 & !A0
* NAND2 NMOS stack at twice the inverter width, so both edges match
xn0pa n0 a0b VDD VDD sg13_lv_pmos w=0.84u l=0.13u
xn0pb n0 a1b VDD VDD sg13_lv_pmos w=0.84u l=0.13u
xn0na n0 a0b s0  VSS sg13_lv_nmos w=0.84u l=0.13u
xn0nb s0 a1b VSS VSS sg13_lv_nmos w=0.84u l=0.13u
* each output drives the NAND3 inputs of four rows and a 50 um line
xo0p  P0 n0  VDD VDD sg13_lv_pmos w=2.0u  l=0.13u
xo0n  P0 n0  VSS VSS sg13_lv_nmos w=1.0u  l=0.13u

* P1 = !A1 & A0
xn1pa n1 A0  VDD VDD sg13_lv_pmos w=0.84u l=0.13u
xn1pb n1 a1b VDD VDD sg13_lv_pmos w=0.84u l=0.13u
xn1na n1 A0  s1  VSS sg13_lv_nmos w=0.84u l=0.13u
xn1nb s1 a1b VSS VSS sg13_lv_nmos w=0.84u l=0.13u
xo1p  P1 n1  VDD VDD sg13_lv_pmos w=2.0u  l=0.13u
xo1n  P1 n1  VSS VSS sg13_lv_nmos w=1.0u  l=0.13u

* P2 = A1 & !A0
xn2pa n2 a0b VDD VDD sg13_lv_pmos w=0.84u l=0.13u
xn2pb n2 A1  VDD VDD sg13_lv_pmos w=0.84u l=0.13u
xn2na n2 a0b s2  VSS sg13_lv_nmos w=0.84u l=0.13u
xn2nb s2 A1  VSS VSS sg13_lv_nmos w=0.84u l=0.13u
xo2p  P2 n2  VDD VDD sg13_lv_pmos w=2.0u  l=0.13u
xo2n  P2 n2  VSS VSS sg13_lv_nmos w=1.0u  l=0.13u

* P3 = A1 & A0
xn3pa n3 A0  VDD VDD sg13_lv_pmos w=0.84u l=0.13u
xn3pb n3 A1  VDD VDD sg13_lv_pmos w=0.84u l=0.13u
xn3na n3 A0  s3  VSS sg13_lv_nmos w=0.84u l=0.13u
xn3nb s3 A1  VSS VSS sg13_lv_nmos w=0.84u l=0.13u
xo3p  P3 n3  VDD VDD sg13_lv_pmos w=2.0u  l=0.13u
xo3n  P3 n3  VSS VSS sg13_lv_nmos w=1.0u  l=0.13u

.ends andret_predecoder
