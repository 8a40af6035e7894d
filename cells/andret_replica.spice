* ---------------------------------------------------------------------------
* andret_replica.spice    replica bitline for the self-timed sense enable
* ---------------------------------------------------------------------------

.subckt andret_replica RDEN TIMED PCHB DONE VDD VSS

* ---------------------------------------------------------------------------
* replica wordline
* ---------------------------------------------------------------------------

* The row's read NAND3 and RWL driver at half width, for a wordline of
* half a row's load, so the replica RWL keeps a data RWL's edges. TIMED
* takes the place of PB, so the replica stays idle in the SAE-pin mode.
xrpr  rsel  RDEN  VDD VDD sg13_lv_pmos w=0.5u l=0.13u   $ half the row's
xrpt  rsel  TIMED VDD VDD sg13_lv_pmos w=0.5u l=0.13u   $ half the row's
xrpa  rsel  VDD   VDD VDD sg13_lv_pmos w=0.5u l=0.13u   $ off, drain load of the row's third leg
xrnr  rsel  RDEN  rs1 VSS sg13_lv_nmos w=0.75u l=0.13u  $ half the row's
xrnt  rs1   TIMED rs2 VSS sg13_lv_nmos w=0.75u l=0.13u  $ half the row's
xrna  rs2   VDD   VSS VSS sg13_lv_nmos w=0.75u l=0.13u  $ on, completes the row's 3-stack

* half of a row's RWL driver
xrwp  rrwl  rsel  VDD VDD sg13_lv_pmos w=2.0u l=0.13u   $ half the row's
xrwn  rrwl  rsel  VSS VSS sg13_lv_nmos w=1.0u l=0.13u   $ half the row's

* Half a wordline: 8 read-select gates, 2 of them in the replica cells, and
* a wire load. Every device of the driver is halved, so the replica RWL
* rises about as the data RWL does, at half the switched charge. The
* drawn replica has no length of wordline: its own rrwl wire extracts to
* 6.9 fF, and a MIM on its precharge, top plate on VSS, brings it to 11.8
* fF, sized for the 7.2 um column pitch of the first layout. A data RWL of
* the drawn array extracts to 28 to 33 fF of wire, so the replica's
* wordline is lighter than half of it and DONE comes early. The self-timed
* rows are measured with the drawn replica and array.
xcrwl VSS   rrwl  cap_cmim w=1.8u l=1.7u                $ 4.9 fF
xgate0  VSS rrwl VSS VSS sg13_lv_nmos w=0.4u l=0.13u   $ MS gate load
xgate1  VSS rrwl VSS VSS sg13_lv_nmos w=0.4u l=0.13u   $ MS gate load
xgate2  VSS rrwl VSS VSS sg13_lv_nmos w=0.4u l=0.13u   $ MS gate load
xgate3  VSS rrwl VSS VSS sg13_lv_nmos w=0.4u l=0.13u   $ MS gate load
xgate4  VSS rrwl VSS VSS sg13_lv_nmos w=0.4u l=0.13u   $ MS gate load
xgate5  VSS rrwl VSS VSS sg13_lv_nmos w=0.4u l=0.13u   $ MS gate load

* ---------------------------------------------------------------------------
* replica bitline
* ---------------------------------------------------------------------------

* Two cells with MR's gate at VDD draw about twice a written one's current,
* so a data one has fallen about half as far as the replica at the trip.
xcell0  VSS rrwl VDD rrbl VDD VSS andret_bitcell
xcell1  VSS rrwl VDD rrbl VDD VSS andret_bitcell

* load cells, MR and MS off as unselected cells
xload0  VSS VSS VSS rrbl VSS VSS andret_bitcell
xload1  VSS VSS VSS rrbl VSS VSS andret_bitcell
xload2  VSS VSS VSS rrbl VSS VSS andret_bitcell
xload3  VSS VSS VSS rrbl VSS VSS andret_bitcell
xload4  VSS VSS VSS rrbl VSS VSS andret_bitcell
xload5  VSS VSS VSS rrbl VSS VSS andret_bitcell
xload6  VSS VSS VSS rrbl VSS VSS andret_bitcell
xload7  VSS VSS VSS rrbl VSS VSS andret_bitcell
xload8  VSS VSS VSS rrbl VSS VSS andret_bitcell
xload9  VSS VSS VSS rrbl VSS VSS andret_bitcell
xload10 VSS VSS VSS rrbl VSS VSS andret_bitcell
xload11 VSS VSS VSS rrbl VSS VSS andret_bitcell
xload12 VSS VSS VSS rrbl VSS VSS andret_bitcell
xload13 VSS VSS VSS rrbl VSS VSS andret_bitcell

* The bitline is drawn as a data column's, and its wire (13 fF extracted)
* is no longer estimated here.
xpre    PCHB rrbl VDD andret_precharge

* ---------------------------------------------------------------------------
* detector
* ---------------------------------------------------------------------------

* Skewed high, so DONE rises once the replica has fallen by about a third
* of VDD.
xdetp   DONE rrbl VDD VDD sg13_lv_pmos w=2.0u l=0.13u   $ drives the return line and the sense gate
xdetn   DONE rrbl VSS VSS sg13_lv_nmos w=0.3u l=0.5u    $ weak, sets the high trip point

.ends andret_replica
