* ---------------------------------------------------------------------------
* andret_bitcell.spice    3T gain cell with MIM storage
* ---------------------------------------------------------------------------

.subckt andret_bitcell WWL RWL WBL RBL SN VSS

* write access
* 0.6 um leaks 5.6x less than 0.45 um at ff_hot
xmw WBL WWL SN  VSS sg13_hv_nmos w=0.3u l=0.6u

* read stack
* minimum length has the highest threshold and least gate current
xmr x   SN  VSS VSS sg13_lv_nmos w=0.4u l=0.13u
* matches MR, shares its diffusion
xms RBL RWL x   VSS sg13_lv_nmos w=0.4u l=0.13u

* storage capacitor
* SN is the Metal5 bottom plate and the top plates join in a VSS TopMetal1
* sheet, so the top plate comes first. The MIM is needed because MR's gate
* current at ff_hot would otherwise drain a one in a few us.
xcs VSS SN  cap_cmim w=1.8u l=2.2u

.ends andret_bitcell
