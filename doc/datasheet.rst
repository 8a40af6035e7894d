================
Andret datasheet
================

Andret is a 256-bit embedded DRAM macro for IHP SG13G2, organised as 16 words
of 16 bits, for a 50 MHz clock from -40 to 125 C, VDD 1.08 to 1.32 V and VPP
3.0 to 3.6 V.

Each figure below names the run that made it. The CI run is the fresh-clone
run of ``.ci/run`` recorded in section 3 of ``README.md``. The design runs
are ``signoff sim`` runs of one bench at one corner, made on 2026-12-25 on
the working tree after commit 7f2980f, with their folders under
``build/signoff/andret.sim.BENCH``. Benches that instantiate
``andret_column`` or ``andret_row`` simulate both as extracted from the drawn
layout (capacitance only), with the control block, predecoders and load
columns as schematic, and their figures are marked *extracted*. A figure
marked *schematic* involves no drawn block, and one marked *model* comes
from the real-number SystemVerilog model. Entries marked *open* were not
available when this datasheet was written, and are filled in from the final
CI run.

1 Design
========

Each bit is a three-transistor gain cell. A thick-oxide write transistor MW
(sg13_hv_nmos, 0.30/0.60 um) connects the write bitline WBL to the storage
node SN, the gate of the read transistor MR (sg13_lv_nmos, 0.40/0.13 um). A
read-select device MS of the same size connects MR to the read bitline RBL,
which a PMOS precharges to VDD. A stored one discharges RBL, and a clocked
StrongARM sense amplifier compares RBL with VREF, so a read is inverting on
the bitline and does not disturb the cell. The write wordline WWL swings to
VPP through a level shifter in each row, and a kit MIM capacitor of
1.8 x 2.2 um is placed over every cell on SN.

The macro is shown in the following block diagram.

::

   A[3:0] D[15:0] WE RE   CLK                             SAE        VREF
        |                  |                               |           |
   +----v-------------+ +--v-------------------------+     |           |
   | input registers  |>| control: strobe replica,   |<----+           |
   +--+---------+-----+ | RDEN WREN PCHB WDEN SAEG   |                 |
      |A        |D,WE   +----------------------------+                 |
   +--v--------+ |    +---------------------------------------------+  |
   | 2 x 2:4   | |    | 16 x 16 cells   RWL[r] (VDD)  WWL[r] (VPP)  |  |
   | predecode | |    |                 WBL[c]        RBL[c]        |  |
   +--+--------+ |    +------^--------------^-----------+-----------+  |
      | PA PB    |           |              |           |              |
   +--v--------------+  write driver x16  precharge x16 |              |
   | 16 rows: NAND3, |       ^                     sense amp x16 <-----+
   | INV, level shift|       D                          |   (local MIM per column)
   +-----------------+                                Q[15:0]

Inputs are registered at CLK rise. The control block delays CLK through a
replica of the register and predecoder path before a wordline opens, so no
row sees a stale address. The read wordline is high in the high clock phase,
and the bitlines are precharged in the low phase. SAE is gated with the
registered read (RE and not WE) into SAEG, so only a read fires the sense
amplifiers, and an SR latch holds Q through write and idle cycles. Each sense
amplifier takes VREF through an always-on PMOS of about 20 kohm onto a local
25 fF MIM, which keeps the kickback of 16 amplifiers off the shared line. The
write drivers release WBL at every CLK rise and hold it while the clock is
stopped low.

The blocks are listed in the following table.

======================  =====  ===============================================================
Block                   Count  Content
======================  =====  ===============================================================
andret_bitcell          256    MW, MR, MS and the SN MIM
andret_precharge        16     PMOS on RBL
andret_sense_amp        16     StrongARM with 1.2/0.27 um NMOS pair, NAND SR latch, VREF PMOS and MIM
andret_write_driver     16     tri-state inverter on WBL
andret_row              16     read NAND3 and inverter to RWL, write NAND3, HV level shifter and inverter to WWL
andret_predecoder       2      2-to-4 decoder of core devices
andret_control          1      input registers and latches, strobe replica, PCHB, WDEN and SAE gate
======================  =====  ===============================================================

2 Ports
=======

The ports are listed in the following table.

=========  =========  ==========================================================================
Port       Direction  Function
=========  =========  ==========================================================================
CLK        input      clock, high phase accesses, low phase precharges
A[3:0]     input      word address, registered at CLK rise
D[15:0]    input      write data, registered at CLK rise
WE         input      write enable, registered, has priority over RE
RE         input      read enable, registered
SAE        input      sense-enable phase, 3 ns after CLK rise at every corner
VREF       input      sense reference, VDD - 150 mV through 1 kohm
Q[15:0]    output     read data, latched at SAE, unchanged by write and idle cycles
VDD        supply     core, 1.08 to 1.32 V
VPP        supply     write wordline, 3.0 to 3.6 V
VSS        ground     substrate and wells
=========  =========  ==========================================================================

3 Timing
========

3.1 Access cycle
----------------

A cycle is one period of CLK, 20 ns at 50 MHz. A write lands on the row
selected at CLK rise, and the data of a read appears on Q after the SAE edge
of the same cycle. The timing is given in the following table. Setup and
hold are taken from the kit's slow Liberty (1.08 V, 125 C, the slowest
library the kit has), worst over its tables, for the register cells that
capture each input (sg13g2_dfrbpq_1 for A, WE and RE, and the master
sg13g2_dlhq_1 latch that closes at CLK rise for D). The macro's own clock
buffer delays the edge at those cells, and that delay at ss_cold is added
to the hold time at the pins. It was measured by hand on a rerun of the
write bench's ss_cold deck with the control block's clock nets saved. No
credit is taken for it in the setup time.

===============================  ===========  ==================  =======================================
Parameter                        Value        Corner              Source
===============================  ===========  ==================  =======================================
clock period                     20 ns                            specification
SAE after CLK rise               3.0 ns       every corner        bench timing (``tsae``)
CLK 50% to RWL 50%               1.45 ns      ss_cold, -40 C      read, design run, extracted
RWL 50% to SAEG 50%              1.82 ns      ss_cold, -40 C      read, design run, extracted
RWL 50% to Q 50% (access)        2.35 ns      ss_cold, -40 C      read, design run, extracted
CLK 50% to Q 50%, slowest        3.80 ns      ss_cold, -40 C      read, design run, extracted
CLK 50% to Q 50%, fastest        3.36 ns      ff_hot              read, CI run, extracted
CLK to register clock            0.115 ns     ss_cold, -40 C      write deck rerun, schematic
CLK to data latch closing        0.201 ns     ss_cold, -40 C      write deck rerun, schematic
setup of A, WE, RE               0.83 ns      slow Liberty        sg13g2_dfrbpq_1 setup_rising
hold of A, WE, RE                0.43 ns      slow Liberty        hold_rising 0.31 ns plus 0.115 ns
setup of D                       0.56 ns      slow Liberty        sg13g2_dlhq_1 setup_falling
hold of D                        0.51 ns      slow Liberty        hold_falling 0.31 ns plus 0.201 ns
===============================  ===========  ==================  =======================================

3.2 Refresh
-----------

The refresh controller ``andret_refresh`` sits between the user and the
macro on the same clock. Its period is ``PERIOD = 480`` cycles of 20 ns,
9.6 us, in ``rtl/andret_refresh.sv``. A row falls due every 30 cycles. Each
refresh takes two consecutive cycles, a read and the write-back of its Q,
with ready held low, so a user request waits at most two cycles and 2 of
every 30 cycles (6.7%) go to refresh. The interval between refreshes of a row
is at most 9.6 us including waits, below the 10 us hold that the retention
and mismatch rows cover. The period must also stay below half the model's
retention with the write transistor's leakage at 3 sigma, which the
project's own ``refresh_margin`` row checks at the hot corners. A stopped clock stops refresh, so the
clock may stop only while every row stays within the period of its last
refresh.

The refresh figures are given in the following table.

===================================  ===========  =========  ===========================================
Figure                               Value        Corner     Source
===================================  ===========  =========  ===========================================
refresh period P                     9.6 us       all        ``rtl/andret_refresh.sv``
row interval                         0.6 us       all        P / 16
model retention, 3-sigma leakage     200 us       ff_hot     model bench, design run, model
model retention, 3-sigma leakage     200 us       fs_hot     model bench, design run, model
refresh margin (retention / 2 - P)   90.4 us      ff_hot     model bench, design run, model
===================================  ===========  =========  ===========================================

The model searches retention only up to 200 us and prints that cap when
both values still read, so 200 us and the margin of 90.4 us are lower
bounds at both hot corners. The
leakage factor at 3 sigma, measured by the bench on MW, was 2.4 at both
hot corners.

4 Results
=========

Every row of the specification at every corner is listed below with its
margin, the distance to its limit that is negative when the row is missed.
The table is printed by ``tclsh scripts/results.tcl build/signoff/andret``
from the values that signoff writes in ``spec/values.csv`` of a whole run.
The Netlist column says whether the bench simulates the drawn blocks
extracted, and whether it is one of the project's command benches.

At the time of writing no whole run had been made on this tree, so the
table below holds only the design runs of the write and read benches at
ss_cold and of the offset bench at tt (``tclsh scripts/results.tcl
build/signoff/andret.sim.write build/signoff/andret.sim.read
build/signoff/andret.sim.sa_offset``). The read bench was run at ss_cold for
every row it serves, so rows whose corners are tt, ff_hot, sf_cold and
fs_hot appear here at ss_cold. The table is open until it is printed from
the final CI run.

.. results table: replace with the output of scripts/results.tcl on the final CI run

===================  ========================  =========  ===============  =========  =============  =========
Row                  Condition                 Value      Limit            Margin     Status         Netlist
===================  ========================  =========  ===============  =========  =============  =========
read_access          ss_cold temp=-40          2.351 ns   at most 4.0 ns   1.649 ns   met            extracted
read_access          ss_cold temp=125          2.337 ns   at most 4.0 ns   1.663 ns   met            extracted
read_access_stretch  ss_cold temp=-40          2.351 ns   at most 2.5 ns   0.149 ns   met (stretch)  extracted
read_access_stretch  ss_cold temp=125          2.337 ns   at most 2.5 ns   0.1631 ns  met (stretch)  extracted
write_one_settle     ss_cold                   0 mV       at most 60 mV    60 mV      met            extracted
sense_window         ss_cold temp=-40          1.822 ns   at least 1.5 ns  0.3221 ns  met            extracted
sense_window         ss_cold temp=125          1.827 ns   at least 1.5 ns  0.3272 ns  met            extracted
strobe_ratio         ss_cold                   1.777      at least 1.3     0.4774     met            extracted
strobe_ratio_slow    ss_cold temp=-40          1.777      at least 1.3     0.4774     met            extracted
strobe_ratio_slow    ss_cold temp=125          1.724      at least 1.3     0.4244     met            extracted
wbl_release          ss_cold                   1.557 mV   at most 50 mV    48.44 mV   met            extracted
wbl_release_slow     ss_cold temp=-40          1.557 mV   at most 50 mV    48.44 mV   met            extracted
wbl_release_slow     ss_cold temp=125          0.77 mV    at most 50 mV    49.23 mV   met            extracted
sense_input          ss_cold                   98.78 mV   at least 59 mV   39.78 mV   met            extracted
sense_input_slow     ss_cold temp=-40          98.78 mV   at least 59 mV   39.78 mV   met            extracted
sense_input_slow     ss_cold temp=125          92.43 mV   at least 59 mV   33.43 mV   met            extracted
sense_offset         tt, 3sigma of 30 samples  -56.69 mV  at most 29 mV    85.69 mV   met            schematic
sense_offset         tt, 3sigma of 30 samples  54.19 mV   at most 29 mV    -25.19 mV  missed         schematic
===================  ========================  =========  ===============  =========  =============  =========

5 Write transistor and storage node
===================================

5.1 Boosted thick-oxide write transistor
----------------------------------------

A thin-oxide write transistor with its wordline at VDD would write a one
only to VDD less its threshold, raised by body effect, and would leak more
from SN when hot. MW is therefore an sg13_hv_nmos with a 0.6 um channel,
whose thick oxide and higher threshold cut the hot leakage, and its wordline
is level-shifted to VPP so that it still passes a full core-level one. At ss_cold (-40 C, VDD
1.08 V, VPP 3.0 V) a stored one is within 0.000 mV of VDD 3 ns after the
WWL rise (write bench, design run, extracted), against the specification's
60 mV.

The boost has three costs. Every row carries a cross-coupled HV level
shifter and an HV inverter on WWL, and the macro needs the second supply
VPP. No thin-oxide device in the row may see more than VDD across two of its
terminals, and the level shifter must come up safely in either supply order,
which the ``powerup_wordlines`` and ``powerup_access`` rows show. The third
cost is a coupling step on SN when WWL falls by the full VPP through MW's
gate overlap, which lowers a written one and pushes a written zero below
VSS. The step and the charge it removes from SN are given for each corner in
the following table. They are taken from the model bench's table files
(``tables_CORNER.txt``), which measure the level at which the WWL starts to
fall and the level 2 ns after it is down on the extracted column, and are
printed by ``tclsh scripts/results.tcl -steps FILES``. The charge is the step
times C_SN at the level after the step.

The figures below come from the model bench's design runs at every corner,
on the extracted column.

.. step table: replace with scripts/results.tcl -steps on the model bench's tables of the final CI run

=======  =======  =========  ===========  ========  =========  ===========
Corner   One (V)  Step (mV)  Charge (fC)  Zero (V)  Step (mV)  Charge (fC)
=======  =======  =========  ===========  ========  =========  ===========
tt       1.19381  -84.84     -0.805       -0.00509  -79.96     -0.742
ss_cold  1.07575  -67.33     -0.678       -0.00486  -106.83    -1.055
ff_hot   1.31241  -89.79     -0.799       -0.00547  -113.73    -0.995
sf_cold  1.07469  -84.90     -0.805       -0.00452  -131.31    -1.219
fs_hot   1.07431  -89.42     -0.848       -0.00466  -129.24    -1.203
=======  =======  =========  ===========  ========  =========  ===========

5.2 Storage node capacitor
--------------------------

Without a capacitor C_SN is about 1.8 fF for a one and 1.1 fF for a zero,
mostly MR's gate. The kit's thin-oxide models carry gate tunnelling, and
MR's gate current of about 1 nA/um^2 at 1.3 V would drain a one in a few
microseconds at ff_hot, at a rate that does not shrink with MR's size. The
kit MIM of 1.8 x 2.2 um over each cell adds about 6 fF. Since the droop
rate is the gate current over C_SN, the MIM slows a one's droop about four
times, and it shrinks the WWL-fall step and RWL's kick on a stored zero
through MR's overlap in about the same ratio. The resulting hold figures
at ff_hot are given in the following table.

=======================================  ========  =================================
Figure                                   Value     Source
=======================================  ========  =================================
one's droop over a 10 us hold            64.0 mV   retention, CI run, extracted
zero's rise over a 10 us hold            44.9 mV   retention, CI run, extracted
one's droop over a 40 us hold            186 mV    retention, CI run, extracted
zero's peak SN while RWL is high         14.9 mV   retention, CI run, extracted
MR's threshold (100 nA x W/L)            233 mV    retention, CI run, schematic
=======================================  ========  =================================

6 Sense amplifier offset
========================

The sense amplifier's offset is untrimmed. It was measured on the amplifier
alone (``benches/sa_offset.sp``) with the kit's mismatch models, one
fixed-seed sample a run. RBL is fed through a copy of the amplifier's own
reference network, so both inputs see the same source and kickback. A
bisection on the input differential, 12 steps from +-100 mV after both ends
are shown to decide opposite ways, finds the differential at the
amplifier's own pins just before SAE rises at which the decision turns. The
results are given in the following table.

===================================  ==================  ==================================
Figure                               Value               Source
===================================  ==================  ==================================
samples                              30                  sa_offset, design run, tt
mean offset                          -1.25 mV            schematic
standard deviation                   18.5 mV             schematic
mean - 3 sigma to mean + 3 sigma     -56.7 to +54.2 mV   schematic
offset without mismatch              2.86 mV             schematic, nominal models
CPU time                             2.6 s a sample      one ngspice thread
===================================  ==================  ==================================

The 3-sigma offset of 54 mV is almost twice the 29 mV that the
``sense_offset`` row allows and that the ``sense_input`` rows assume, so that
row is missed. The 29
mV is the input pair's threshold mismatch alone (3.9 mV um over the square
root of 1.2 x 0.27 um^2, at 3 sigma for two devices). The spread was split by
rerunning the same 30 samples by hand with the kit's mismatch switched off
(``mm_ok=0``) on every device of the amplifier but one group. The latch
NMOS pair (1.0/0.25 um), which sits on the input pair's drains, contributes
more than the input pair itself, as given in the following table.

==============================  ============  ==================
Devices left mismatched         Sigma (mV)    Share of variance
==============================  ============  ==================
latch NMOS xmna, xmnb           13.6          54%
input pair xmia, xmib           10.9          35%
latch PMOS xmpa, xmpb           4.1           5%
reset PMOS xmra to xmrd         1.6           1%
tail and reference PMOS         0.1           0%
none                            0.1           0%
all (the 30 samples above)      18.5          100%
==============================  ============  ==================

The
``column_mismatch`` row, which reads a whole column with every device
mismatched at ff_hot and ss_cold, had no read error in 30 samples at either
corner (CI run), with a worst input differential of 74 mV.

7 Power
=======

Power at 50 MHz comes from the power bench, which runs the whole macro at tt
with one access per cycle, alternating write and read, and averages the
supply currents over 16 cycles. Power with refresh only is estimated from
it, since no bench runs the macro idle. A refresh is two accesses, a read and
a write-back, every 30 cycles, so its share is 2/30 of the power bench's
figure. This leaves out the clock, registers and precharge of the 28 cycles
between refreshes. The figures are given in the following table.

================================  =========  ======  ================================
Condition                         Power      Corner  Source
================================  =========  ======  ================================
50 MHz, write and read alternate  161.5 uW   tt      power, CI run, extracted
of which VDD                      142.1 uW   tt      power, CI run, extracted
of which VPP                      19.4 uW    tt      power, CI run, extracted
refresh accesses only             10.8 uW    tt      estimate, 2/30 of 161.5 uW
idle clock between refreshes      open       tt      not simulated
================================  =========  ======  ================================

8 Area
======

The drawn blocks are measured from the bounding boxes of their GDS files,
which agree with signoff's ``andret_column.area_um2`` and
``andret_row.area_um2`` in the CI run. The macro is estimated with the 16
columns abutted, the 16 rows as 8 side-by-side pairs on the left (each row is
two cell heights tall), and the control block and both predecoders as a strip
of their estimated area. The control block and predecoders are estimated from
their schematics. Each kit cell they use is counted at its LEF size, each own
transistor at a quarter of an sg13g2_nand2_1, and the sum is divided by a
placement density of 0.7. The kit's smallest SRAM macro and a latch array of
the kit's standard cells are given for comparison. The latch array is 256
sg13g2_dlhq_1 latches, a 16-to-1 read multiplexer of five sg13g2_mux4_1 for
each bit of Q and an sg13g2_and2_1 word enable for each word, at the same
density, without its address decoder and input registers. The figures are
printed by ``tclsh scripts/area.tcl`` and given in the following table.

===============================  ==========  ========  ==============================================
Item                             Area (um2)  um2/bit   Source
===============================  ==========  ========  ==============================================
andret_column (7.20 x 79.49 um)  572.33                drawn GDS
andret_row (23.61 x 6.56 um)     154.88                drawn GDS
bit cell (4.96 x 3.28 um)        16.3        16.3      drawn GDS (cell pitch)
andret_control                   2338                  estimate from schematic
andret_predecoder, both          145                   estimate from schematic
array and rows                   12911       50.4      estimate, 162.42 x 79.49 um
macro                            15394       60.1      estimate
RM_IHPSG13_1P_256x8_c3_bm_bist   17547       8.6       kit LEF, 236.8 x 74.1 um, 2048 bits
latch array, 256 bits            15842       61.9      estimate from kit LEF sizes
===============================  ==========  ========  ==============================================

The macro is about 2.6 times the 6,000 um^2 planned, because the bit cell is
4.96 x 3.28 um rather than 2.5 x 3 um (TopMetal1 width and spacing of 1.64 um
around each cell's strap from the MIM to SN) and the column's periphery is
27 um tall. It is about the size of the latch array. The kit's smallest SRAM
macro is 14% larger than the estimated Andret macro, but it holds 2048 bits,
at a seventh of Andret's area per bit.

9 Plots
=======

The plots are made by ``make plots``, outside CI, which needs gnuplot. It
runs the write and read benches at ss_cold and the model bench at ff_hot
with ``signoff sim``, then ``scripts/plots.tcl`` reruns each deck with its
waveforms written out. The slice layout is drawn by ``layout/picture.py``.

.. figure:: write_settle.png

   Write of a one over a zero at ss_cold (-40 C, VDD 1.08 V, VPP 3.0 V),
   write bench, design run, extracted column and row. SN reaches VDD within
   1 ns of the WWL rise and drops by the coupling step as WWL falls.

.. figure:: read_access.png

   Read of a one and of a zero at ss_cold, -40 C, read bench, design run,
   extracted column and row. The traces are CLK, RWL0, SAE, SAEG, RBL,
   VREF, the amplifier's local reference VREFL and Q0.

.. figure:: retention_droop.png

   Stored one and zero over a 10 us hold at ff_hot, model against the
   extracted column, from a design run of the model bench at ff_hot. Its
   ``model_droop`` figure, the larger of the two differences after the
   hold, was 4.3 mV against the specification's 25 mV.

.. figure:: slice_layout.png

   The drawn slice, row 0 on the left of the column, from the GDS of
   ``layout/draw.py``.
