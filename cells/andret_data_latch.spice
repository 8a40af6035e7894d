* ---------------------------------------------------------------------------
* andret_data_latch.spice    data latch on shared enables
* ---------------------------------------------------------------------------

* Transparent while G is high. G and GB come from one driver pair for all
* 16 bits, so the latch has no local enable buffer of its own.
.subckt andret_data_latch Q D G GB VDD VSS

* input clocked inverter
xip1 ip  D   VDD VDD sg13_lv_pmos w=0.84u l=0.13u  $ twice the n stack, equal edges
xip2 s   GB  ip  VDD sg13_lv_pmos w=0.84u l=0.13u  $ twice the n stack, equal edges
xin2 s   G   in  VSS sg13_lv_nmos w=0.42u l=0.13u  $ drives s alone once the keeper is off
xin1 in  D   VSS VSS sg13_lv_nmos w=0.42u l=0.13u  $ drives s alone once the keeper is off

* output, Q = D
xop  Q   s   VDD VDD sg13_lv_pmos w=1.12u l=0.13u  $ output stage of the kit's dlhq_1
xon  Q   s   VSS VSS sg13_lv_nmos w=0.74u l=0.13u  $ output stage of the kit's dlhq_1

* keeper, on while G is low
xfp1 fp  Q   VDD VDD sg13_lv_pmos w=0.42u l=0.13u  $ holds s only, minimum load on Q
xfp2 s   G   fp  VDD sg13_lv_pmos w=0.42u l=0.13u  $ holds s only, minimum load on Q
xfn2 s   GB  fn  VSS sg13_lv_nmos w=0.42u l=0.13u  $ holds s only, minimum load on Q
xfn1 fn  Q   VSS VSS sg13_lv_nmos w=0.42u l=0.13u  $ holds s only, minimum load on Q

.ends andret_data_latch
