* ---------------------------------------------------------------------------
* andret_precharge.spice    read bitline precharge
* ---------------------------------------------------------------------------

.subckt andret_precharge PCHB RBL VDD

* restores 25 fF from VSS well inside the low clock phase
xmp RBL PCHB VDD VDD sg13_lv_pmos w=1.0u l=0.13u

.ends andret_precharge
