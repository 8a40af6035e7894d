================
Andret datasheet
================

Andret is a 256-bit embedded DRAM macro for IHP SG13G2, organised as 16 words
of 16 bits, for a 50 MHz clock from -40 to 125 C, VDD 1.08 to 1.32 V and VPP
3.0 to 3.6 V.

Each figure below names the run that made it. The CI run is the fresh-clone
run of ``.ci/run`` recorded in section 3 of ``README.md``, whose build folder
holds every bench's runs under ``build/signoff/andret``. The design runs are
``signoff sim`` runs of one bench at one corner, made on 2026-12-25 by
``make plots`` on commit 0549715, whose circuits and plotted benches are
those of the CI run before the dense core was drawn, with their folders
under ``build/signoff/andret.sim.BENCH``. The macro's benches simulate the
drawn array extracted (capacitance only) with the control block as
schematic, and the slice's benches the drawn column, rows, replica,
predecoders and amplifiers extracted with the control block and the load
columns' cells, precharges and write drivers as schematic. Their figures are
marked *extracted*. A figure marked *schematic* involves no drawn block, and one
marked *model* comes from the real-number SystemVerilog model.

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
3.0 x 3.0 um MIM (about 14 fF by the kit's capacitance per area), which
keeps the kickback of 16 amplifiers off the shared line. The
write drivers release WBL at every CLK rise and hold it while the clock is
stopped low.

The blocks are listed in the following table.

======================  =====  ===============================================================
Block                   Count  Content
======================  =====  ===============================================================
andret_bitcell          256    MW, MR, MS and the SN MIM
andret_precharge        16     PMOS on RBL
andret_sense_amp        16     StrongARM with 4.0/0.27 um NMOS pair, NAND SR latch, VREF PMOS and MIM
andret_write_driver     16     tri-state inverter on WBL
andret_row              16     read NAND3 and inverter to RWL, write NAND3, HV level shifter and inverter to WWL
andret_predecoder       2      2-to-4 decoder of core devices
andret_control          1      input registers and latches, strobe replica, PCHB, WDEN and SAE gate
andret_data_latch       32     master and slave latch of each data bit, on shared enable pairs
andret_sense_gate       1      AND-OR of the SAE pin and the replica, SAEG driver
andret_replica          1      replica read wordline, 16 replica cells, precharge and detector
andret_array            1      all of the above but the control block, drawn and extracted
======================  =====  ===============================================================

The array is drawn by ``layout/array_layout.py`` from the blocks' own
scripts in ``layout/``, and ``layout/lef.py`` writes its LEF abstract from
the GDS. Section 8 gives its floor plan and area.

2 Ports
=======

The ports are listed in the following table.

==========  =========  ========================================================================================
Port        Direction  Function
==========  =========  ========================================================================================
CLK         input      clock, high phase accesses, low phase precharges
A[3:0]      input      word address, registered at CLK rise
D[15:0]     input      write data, registered at CLK rise
WE          input      write enable, registered, has priority over RE
RE          input      read enable, registered
SAE         input      sense-enable phase, 3 ns after CLK rise at every corner, unused while SELF_TIMED is high
SELF_TIMED  input      sense-enable source, registered at CLK rise, low for SAE and high for the replica column
VREF        input      sense reference, VDD - 150 mV through 1 kohm
Q[15:0]     output     read data, latched at SAE, unchanged by write and idle cycles
VDD         supply     core, 1.08 to 1.32 V
VPP         supply     write wordline, 3.0 to 3.6 V
VSS         ground     substrate and wells
==========  =========  ========================================================================================

3 Timing
========

3.1 Access cycle
----------------

A cycle is one period of CLK, 20 ns at 50 MHz. A write lands on the row
selected at CLK rise, and the data of a read appears on Q after the SAE edge
of the same cycle. The timing is given in the following table. Setup and
hold are taken from the kit's slow Liberty (1.08 V, 125 C, the slowest
library the kit has), worst over its tables, for the sg13g2_dfrbpq_1
registers that capture A, WE and RE. The macro's own clock buffer delays the
edge at those cells, and that delay at ss_cold is added to the hold time at
the pins. It was measured by hand on a rerun of the write bench's ss_cold
deck with the control block's clock nets saved, on the tree after commit
7f2980f (schematic control block), before the self-timed mode added one
and2 input to the clock net. No credit is taken for it in the setup time. D is taken by the project's own master latch, whose setup and hold at
the pins the ``setup`` bench measures on the control block alone. It steps
the 16 data inputs at offsets 50 ps apart around four CLK rises and reports
the smallest passing offset, the worse of a rising and a falling D. The
datasheet's figures are the rows ``data_setup`` and ``data_hold``, 0.5 ns
each, which hold the measured figures at ss_cold and ff_hot. In the CI run
of section 4 (schematic control block) the setup was -0.004 ns at ss_cold
and -0.003 ns at ff_hot, so D may change up to the CLK edge, and the hold
was 0.151 ns at ss_cold and 0.103 ns at ff_hot.

===============================  ===========  ==================  =======================================
Parameter                        Value        Corner              Source
===============================  ===========  ==================  =======================================
clock period                     20 ns                            specification
SAE after CLK rise               3.0 ns       every corner        bench timing (``tsae``)
CLK 50% to RWL 50%               1.46 ns      ss_cold, -40 C      read, CI run, extracted
RWL 50% to SAEG 50%              1.85 ns      ss_cold, -40 C      read, CI run, extracted
RWL 50% to Q 50% (access)        2.47 ns      ss_cold, -40 C      read, CI run, extracted
CLK 50% to Q 50%, slowest        3.93 ns      ss_cold, -40 C      read, CI run, extracted
CLK 50% to Q 50%, fastest        3.40 ns      ff_hot              read, CI run, extracted
CLK to register clock            0.115 ns     ss_cold, -40 C      write deck rerun, schematic
setup of A, WE, RE               0.83 ns      slow Liberty        sg13g2_dfrbpq_1 setup_rising
hold of A, WE, RE                0.43 ns      slow Liberty        hold_rising 0.31 ns plus 0.115 ns
setup of D                       0.5 ns       ss_cold, ff_hot     row ``data_setup``, CI run, schematic
hold of D                        0.5 ns       ss_cold, ff_hot     row ``data_hold``, CI run, schematic
===============================  ===========  ==================  =======================================

3.2 Refresh
-----------

The refresh controller ``andret_refresh`` sits between the user and the
macro on the same clock. Its period is ``PERIOD = 480`` cycles of 20 ns,
9.6 us, in ``rtl/andret_refresh.sv``. A row falls due every 30 cycles. Each
refresh takes two consecutive cycles, a read and the write-back of its Q,
with ready held low, so a user request waits at most two cycles and 2 of
every 30 cycles (6.7%) go to refresh. The interval between refreshes of a row
is exactly 9.6 us, below the 10 us hold that the retention and mismatch
rows cover. The period must also stay below half the model's retention with
the write transistor's leakage at 3 sigma. The project's own
``refresh_margin`` row checks min(retention / 2, 10 us) - P at the hot
corners.

PERIOD is checked at elaboration. It must be a multiple of 16, give every
row at least 3 cycles, and PERIOD x 20 ns must be at most 10 us, so the
accepted values run from 48 to 496 cycles in steps of 16.

The controller's resets and handshake are given in the following table.
Both resets are asynchronous and active low.

=========  =========  ===========================================================
Port       Direction  Function
=========  =========  ===========================================================
por_n      input      power-on reset, clears the refresh schedule and user side
rst_n      input      user reset, clears user_q and a read in flight only
ready      output     high when the request presented in this cycle is taken
=========  =========  ===========================================================

Refresh goes on through rst_n with ready low, so every row keeps its exact
interval. por_n restarts the schedule at row 0, which leaves some rows up to
2 P without a write-back, so it is asserted only at power-up, before any
data is written. The two resets may be released in either order. A request
must be held until ready is high at a rising edge.

A stopped clock stops refresh and lengthens every row's interval by the
stop. The clock may stop for at most 10 us - P, 0.4 us or 20 cycles, where
10 us is the hold of the ``retention`` row at ff_hot (extracted), the
longest hold that any transistor row covers.

The refresh figures are given in the following table.

===================================  ===========  =========  ===========================================
Figure                               Value        Corner     Source
===================================  ===========  =========  ===========================================
refresh period P                     9.6 us       all        ``rtl/andret_refresh.sv``
row interval                         0.6 us       all        P / 16
model retention, 3-sigma leakage     200 us       ff_hot     model bench, CI run, model
model retention, 3-sigma leakage     200 us       fs_hot     model bench, CI run, model
refresh margin (retention / 2 - P)   90.4 us      ff_hot     model bench, CI run, model
refresh margin, hold-bounded         0.4 us       ff_hot     model bench, design run of d594304, model
clock stop, longest                  0.4 us       all        10 us ``retention`` hold less P
===================================  ===========  =========  ===========================================

The model searches retention only up to 200 us and prints that cap when
both values still read, so 200 us and the margin of 90.4 us are lower
bounds at both hot corners. The CI run took the margin as retention / 2 - P.
The row now takes min(retention / 2, 10 us) - P, which gave 0.4 us at ff_hot
in a design run of the model bench, the same as the longest clock stop. The
leakage factor at 3 sigma, measured by the bench on MW, was 2.44 at ff_hot
and 2.42 at fs_hot (CI run).

3.3 Self-timed sense enable
---------------------------

SELF_TIMED chooses the source of the sense enable. It is registered at CLK
rise like RE and WE, so a change takes effect from the next cycle. While it
is low, the SAE pin fires the sense amplifiers on reads as in section 3.1,
and every row of the specification is judged in this mode. While it is high,
the SAE pin is ignored and a replica column fires them, so the macro needs
only CLK and VREF.

The replica (``andret_replica``) is a seventeenth column, placed beyond the
last data column with its periphery in the strip above it, beside the sense
tier. Its read wordline is driven from RDEN by a row's read NAND3 and RWL
driver at half width and carries eight read-select gates and 11.8 fF of wire
and MIM, against 28 to 33 fF of wire on a data wordline of the drawn array. The registered SELF_TIMED is the
NAND3's second input, so the replica wordline stays low in the SAE-pin mode.
The replica bitline carries 16 cells like a data bitline and is precharged
with the data bitlines. Two of the cells have MR's gate tied to VDD and
discharge it at about twice the rate of a stored one, and the other 14 are
load only. A skewed inverter raises DONE once the replica bitline has fallen
by about a third of VDD.

The sense gate (``andret_sense_gate``) is one AND-OR-invert gate and the
inv_8 SAEG driver, so SAEG is SAE and a read in the SAE-pin mode, or DONE
and CLK. CLK reaches the gate through an AND with the registered SELF_TIMED,
so in the SAE-pin mode it switches one small gate input. The SAE pin passes
the same two stages as before, with SAE on the top device, so the SAE-pin
mode's access time is unchanged. CLK ends the self-timed pulse at its fall,
because DONE stays high until the replica bitline has been precharged again.
Note that SELF_TIMED must be registered. Taken straight from the pin, a
change in the low phase of a read would fire SAEG from a replica bitline
that has been low since RWL rose, when a zero's bitline has sagged far
enough to read as a one.

The read timing in both modes is given in the following table. The figures
come from the read bench in the CI run of section 4, whose deck reads its
three words with SELF_TIMED low (the specification's rows) and then again
with SELF_TIMED high (the ``selftimed_*`` rows) at every corner, with the
column, rows, replica and amplifiers extracted. Window is RWL 50% to SAEG 50%, access is RWL 50%
to Q 50%, CLK-Q is CLK 50% to Q 50%, and the input differential is the
worst of the three reads at the amplifier's own pins. All 6 runs read their
six words without error. In the self-timed reads the replica wordline
crossed 50% 15 to 39 ps after the data wordline. In the SAE-pin reads the
replica wordline stayed below 2.3 mV.

========  =========  ===========  ============  ============  ============  ===========
Corner    Temp (C)   Mode         Window (ns)   Access (ns)   CLK-Q (ns)    Input (mV)
========  =========  ===========  ============  ============  ============  ===========
tt        25         SAE pin      2.29          2.63          3.55          115.0
tt        25         self-timed   0.52          0.88          1.79          114.3
ss_cold   -40        SAE pin      1.85          2.47          3.93          99.9
ss_cold   -40        self-timed   0.83          1.45          2.90          101.8
ss_cold   125        SAE pin      1.88          2.46          3.91          112.4
ss_cold   125        self-timed   0.84          1.43          2.88          111.4
ff_hot    125        SAE pin      2.49          2.73          3.40          133.6
ff_hot    125        self-timed   0.39          0.63          1.30          134.8
sf_cold   -40        SAE pin      2.08          2.57          3.74          106.0
sf_cold   -40        self-timed   0.67          1.16          2.33          107.4
fs_hot    125        SAE pin      2.10          2.55          3.73          122.1
fs_hot    125        self-timed   0.67          1.12          2.29          121.1
========  =========  ===========  ============  ============  ============  ===========

The self-timed CLK to Q is 1.0 to 2.1 ns shorter than the SAE-pin mode's.
Its window follows the cell, from 0.39 ns at ff_hot to 0.84 ns at ss_cold,
where the SAE pin's fixed delay leaves the slow corner the shortest window.
A stored one is all but fully discharged when SAEG rises. Note that the
self-timed window is below the 1.5 ns that the ``sense_window`` row holds
the SAE-pin mode to, since that budget is set for a weak one against a
fixed edge.

The whole macro was run in the self-timed mode once, by the pattern bench at
tt with ``--at self_timed=1`` (design run on commit 683607d, before the
replica wordline was halved and the pattern gained its all-ones and
all-zeros words, extracted). It wrote and read its 100 cycles with no error in 1328 checked bits, Q held
through write, idle and WE-and-RE cycles, and the highest unselected RWL and
WWL were 75.5 and 146.8 mV (66.1 and 133.2 mV in the SAE-pin mode's run of
the same tree). The pattern rows stay in the SAE-pin mode. The zero's input
differential is set by the kickback of SAE on RBL and the local reference,
not by the window, so it is within a millivolt or two of the SAE-pin mode's.

The replica's own mismatch moves SAEG. The ``spread`` bench draws 30
fixed-seed mismatch samples of the replica and its detector alone (seeds 1
to 30, with the corner's mismatch sections of the kit's MOS libraries),
takes the earliest edge as the mean less 3 sigma of RDEN to DONE, and reads a
column with the slice's self-timed window shortened by that advance. The
column reads a one and a zero beside 15 columns reading ones, then a one and
a zero beside 15 columns reading zeros, every cell started at its level
after a 10 us hold. The other columns are loaded as in the macro, with their
amplifiers on VREF and SAEG, a cell and a precharge each on their bitlines,
and SAEG driven by the control block's sense gate. The SAE pin is placed so
that SAEG comes at the early edge or at most 20 ps before it, and the bench
fails otherwise. The results of the CI run of section 4 (column, rows,
replica and amplifiers extracted) are given in the following table.

=======  =======  =======  =======  =====  ======  ======  ======  =====  ======  ======
Corner   Nominal  Mean     Sigma    Adv.   Window  Early   Column  Input  Margin  Errors
         (ns)     (ns)     (ps)     (ns)   (ns)    (ns)    (ns)    (mV)   (mV)    (bits)
=======  =======  =======  =======  =====  ======  ======  ======  =====  ======  ======
ss_cold  0.618    0.616    7.9      0.025  0.845   0.819   0.809   110.3  186.8   0
ff_hot   0.264    0.264    2.1      0.007  0.395   0.389   0.378   137.8  112.9   0
=======  =======  =======  =======  =====  ======  ======  ======  =====  ======  ======

Nominal, mean and sigma are RDEN 50% to DONE 50% of the replica alone, and
the advance (Adv.) is the nominal less the earliest edge (the mean less 3 sigma), or
zero where the earliest edge is later than the nominal. Window is RWL to
SAEG on the slice in the self-timed mode from the window deck (a 12 ns
clock), and the early window is that less the advance. Column is the
earliest RWL-to-SAEG time of the column deck's four reads. Input is at the
amplifier's pins and margin at the sense edge, the worst of the four reads.
The spread moves SAEG by at most 25 ps, and the zero's input is set by the
kickback of SAE rather than by the window, so the row ``selftimed_spread``
holds with 51.3 mV to spare at ss_cold. On the earlier layout (a
4.96 x 3.28 um cell, replica schematic) the figures were 83.0 and 93.8 mV
(CI run of commit 1a5d93c).

The SAE-pin mode is the one that the specification's rows cover, and the
SAE pin can place the sense edge anywhere in the high phase, for example to
margin a read in test. The self-timed mode needs no sense timing from the
chip, saves about 1 ns of CLK to Q, and follows the cell over process,
supply and temperature. It costs 3.8 uW at the power bench's pattern,
because the replica swings on every read, and stays 5.7 uW inside the
specification's 200 uW (section 7).

4 Results
=========

Every row of the specification at every corner is listed below with its
margin, the distance to its limit that is negative when the row is missed.
The table is printed by ``tclsh scripts/results.tcl build/signoff/andret``
from the values that signoff writes in ``spec/values.csv`` of a whole run.
The Netlist column says whether the bench simulates the drawn blocks
extracted, and whether it is one of the project's command benches. The
table below is that script's output on the fresh-clone ``.ci/run`` of
commit f5ccce1 (2026-12-26), whose verdict was SIGNOFF PASS. The mismatch row is given for
each of its 30 samples at both corners, and the offset row at both ends of
its mean +- 3 sigma.

====================  ========================  ============  ====================  ============  =============  ============================
Row                   Condition                 Value         Limit                 Margin        Status         Netlist
====================  ========================  ============  ====================  ============  =============  ============================
pattern_typical       tt                        0 bits        at most 0 bits        0 bits        met            extracted
pattern               tt                        0 bits        at most 0 bits        0 bits        met            extracted
pattern               ss_cold                   0 bits        at most 0 bits        0 bits        met            extracted
pattern               ff_hot                    0 bits        at most 0 bits        0 bits        met            extracted
pattern               sf_cold                   0 bits        at most 0 bits        0 bits        met            extracted
pattern               fs_hot                    0 bits        at most 0 bits        0 bits        met            extracted
retention             ff_hot hold_us=10         0 bits        at most 0 bits        0 bits        met            extracted
retention_40us        ff_hot hold_us=40         0 bits        at most 0 bits        0 bits        met (stretch)  extracted
read_access           ss_cold temp=-40          2.472 ns      at most 4.0 ns        1.528 ns      met            extracted
read_access           ss_cold temp=125          2.463 ns      at most 4.0 ns        1.537 ns      met            extracted
read_access_stretch   ss_cold temp=-40          2.472 ns      at most 2.5 ns        0.0276 ns     met (stretch)  extracted
read_access_stretch   ss_cold temp=125          2.463 ns      at most 2.5 ns        0.0365 ns     met (stretch)  extracted
write_one_settle      ss_cold                   0.004 mV      at most 60 mV         60 mV         met            extracted
column_mismatch       ff_hot sample 1           0 bits        at most 0 bits        0 bits        met            command, extracted
column_mismatch       ff_hot sample 2           0 bits        at most 0 bits        0 bits        met            command, extracted
column_mismatch       ff_hot sample 3           0 bits        at most 0 bits        0 bits        met            command, extracted
column_mismatch       ff_hot sample 4           0 bits        at most 0 bits        0 bits        met            command, extracted
column_mismatch       ff_hot sample 5           0 bits        at most 0 bits        0 bits        met            command, extracted
column_mismatch       ff_hot sample 6           0 bits        at most 0 bits        0 bits        met            command, extracted
column_mismatch       ff_hot sample 7           0 bits        at most 0 bits        0 bits        met            command, extracted
column_mismatch       ff_hot sample 8           0 bits        at most 0 bits        0 bits        met            command, extracted
column_mismatch       ff_hot sample 9           0 bits        at most 0 bits        0 bits        met            command, extracted
column_mismatch       ff_hot sample 10          0 bits        at most 0 bits        0 bits        met            command, extracted
column_mismatch       ff_hot sample 11          0 bits        at most 0 bits        0 bits        met            command, extracted
column_mismatch       ff_hot sample 12          0 bits        at most 0 bits        0 bits        met            command, extracted
column_mismatch       ff_hot sample 13          0 bits        at most 0 bits        0 bits        met            command, extracted
column_mismatch       ff_hot sample 14          0 bits        at most 0 bits        0 bits        met            command, extracted
column_mismatch       ff_hot sample 15          0 bits        at most 0 bits        0 bits        met            command, extracted
column_mismatch       ff_hot sample 16          0 bits        at most 0 bits        0 bits        met            command, extracted
column_mismatch       ff_hot sample 17          0 bits        at most 0 bits        0 bits        met            command, extracted
column_mismatch       ff_hot sample 18          0 bits        at most 0 bits        0 bits        met            command, extracted
column_mismatch       ff_hot sample 19          0 bits        at most 0 bits        0 bits        met            command, extracted
column_mismatch       ff_hot sample 20          0 bits        at most 0 bits        0 bits        met            command, extracted
column_mismatch       ff_hot sample 21          0 bits        at most 0 bits        0 bits        met            command, extracted
column_mismatch       ff_hot sample 22          0 bits        at most 0 bits        0 bits        met            command, extracted
column_mismatch       ff_hot sample 23          0 bits        at most 0 bits        0 bits        met            command, extracted
column_mismatch       ff_hot sample 24          0 bits        at most 0 bits        0 bits        met            command, extracted
column_mismatch       ff_hot sample 25          0 bits        at most 0 bits        0 bits        met            command, extracted
column_mismatch       ff_hot sample 26          0 bits        at most 0 bits        0 bits        met            command, extracted
column_mismatch       ff_hot sample 27          0 bits        at most 0 bits        0 bits        met            command, extracted
column_mismatch       ff_hot sample 28          0 bits        at most 0 bits        0 bits        met            command, extracted
column_mismatch       ff_hot sample 29          0 bits        at most 0 bits        0 bits        met            command, extracted
column_mismatch       ff_hot sample 30          0 bits        at most 0 bits        0 bits        met            command, extracted
column_mismatch       ss_cold sample 1          0 bits        at most 0 bits        0 bits        met            command, extracted
column_mismatch       ss_cold sample 2          0 bits        at most 0 bits        0 bits        met            command, extracted
column_mismatch       ss_cold sample 3          0 bits        at most 0 bits        0 bits        met            command, extracted
column_mismatch       ss_cold sample 4          0 bits        at most 0 bits        0 bits        met            command, extracted
column_mismatch       ss_cold sample 5          0 bits        at most 0 bits        0 bits        met            command, extracted
column_mismatch       ss_cold sample 6          0 bits        at most 0 bits        0 bits        met            command, extracted
column_mismatch       ss_cold sample 7          0 bits        at most 0 bits        0 bits        met            command, extracted
column_mismatch       ss_cold sample 8          0 bits        at most 0 bits        0 bits        met            command, extracted
column_mismatch       ss_cold sample 9          0 bits        at most 0 bits        0 bits        met            command, extracted
column_mismatch       ss_cold sample 10         0 bits        at most 0 bits        0 bits        met            command, extracted
column_mismatch       ss_cold sample 11         0 bits        at most 0 bits        0 bits        met            command, extracted
column_mismatch       ss_cold sample 12         0 bits        at most 0 bits        0 bits        met            command, extracted
column_mismatch       ss_cold sample 13         0 bits        at most 0 bits        0 bits        met            command, extracted
column_mismatch       ss_cold sample 14         0 bits        at most 0 bits        0 bits        met            command, extracted
column_mismatch       ss_cold sample 15         0 bits        at most 0 bits        0 bits        met            command, extracted
column_mismatch       ss_cold sample 16         0 bits        at most 0 bits        0 bits        met            command, extracted
column_mismatch       ss_cold sample 17         0 bits        at most 0 bits        0 bits        met            command, extracted
column_mismatch       ss_cold sample 18         0 bits        at most 0 bits        0 bits        met            command, extracted
column_mismatch       ss_cold sample 19         0 bits        at most 0 bits        0 bits        met            command, extracted
column_mismatch       ss_cold sample 20         0 bits        at most 0 bits        0 bits        met            command, extracted
column_mismatch       ss_cold sample 21         0 bits        at most 0 bits        0 bits        met            command, extracted
column_mismatch       ss_cold sample 22         0 bits        at most 0 bits        0 bits        met            command, extracted
column_mismatch       ss_cold sample 23         0 bits        at most 0 bits        0 bits        met            command, extracted
column_mismatch       ss_cold sample 24         0 bits        at most 0 bits        0 bits        met            command, extracted
column_mismatch       ss_cold sample 25         0 bits        at most 0 bits        0 bits        met            command, extracted
column_mismatch       ss_cold sample 26         0 bits        at most 0 bits        0 bits        met            command, extracted
column_mismatch       ss_cold sample 27         0 bits        at most 0 bits        0 bits        met            command, extracted
column_mismatch       ss_cold sample 28         0 bits        at most 0 bits        0 bits        met            command, extracted
column_mismatch       ss_cold sample 29         0 bits        at most 0 bits        0 bits        met            command, extracted
column_mismatch       ss_cold sample 30         0 bits        at most 0 bits        0 bits        met            command, extracted
power                 tt                        190.5 uW      at most 200 uW        9.504 uW      met            extracted
model_droop           tt                        0.02 mV       at most 25 mV         24.98 mV      met            model, tables from extracted
model_droop           ss_cold                   0.012 mV      at most 25 mV         24.99 mV      met            model, tables from extracted
model_droop           ff_hot                    0.187 mV      at most 25 mV         24.81 mV      met            model, tables from extracted
model_droop           sf_cold                   0.049 mV      at most 25 mV         24.95 mV      met            model, tables from extracted
model_droop           fs_hot                    0.236 mV      at most 25 mV         24.76 mV      met            model, tables from extracted
refresh_bench         tt                        0 errors      at most 0 errors      0 errors      met            command, no circuit
refresh_reset         tt                        0 outputs     at most 0 outputs     0 outputs     met            command, no circuit
flow_slack_slow       tt                        0.37 ns       at least 0 ns         0.37 ns       met            command, no circuit
flow_slack_fast       tt                        0.112 ns      at least 0 ns         0.112 ns      met            command, no circuit
flow_violations       tt                        0 violations  at most 0 violations  0 violations  met            command, no circuit
sense_window          ss_cold temp=-40          1.854 ns      at least 1.5 ns       0.3537 ns     met            extracted
sense_window          ss_cold temp=125          1.875 ns      at least 1.5 ns       0.3753 ns     met            extracted
sense_window_long     tt                        2.291 ns      at most 2.6 ns        0.3089 ns     met            extracted
sense_window_long     ff_hot                    2.491 ns      at most 2.6 ns        0.1091 ns     met            extracted
sense_window_long     sf_cold                   2.084 ns      at most 2.6 ns        0.5163 ns     met            extracted
sense_window_long     fs_hot                    2.099 ns      at most 2.6 ns        0.5006 ns     met            extracted
strobe_ratio          tt                        1.634         at least 1.3          0.3343        met            extracted
strobe_ratio          ff_hot                    1.625         at least 1.3          0.3253        met            extracted
strobe_ratio          sf_cold                   1.68          at least 1.3          0.3797        met            extracted
strobe_ratio          fs_hot                    1.616         at least 1.3          0.3161        met            extracted
strobe_ratio_slow     ss_cold temp=-40          1.656         at least 1.3          0.3561        met            extracted
strobe_ratio_slow     ss_cold temp=125          1.641         at least 1.3          0.3414        met            extracted
wbl_release           tt                        29.99 mV      at most 50 mV         20.01 mV      met            extracted
wbl_release           ff_hot                    20.32 mV      at most 50 mV         29.68 mV      met            extracted
wbl_release           sf_cold                   18.34 mV      at most 50 mV         31.66 mV      met            extracted
wbl_release           fs_hot                    32.35 mV      at most 50 mV         17.65 mV      met            extracted
wbl_release_slow      ss_cold temp=-40          26.39 mV      at most 50 mV         23.61 mV      met            extracted
wbl_release_slow      ss_cold temp=125          32.94 mV      at most 50 mV         17.06 mV      met            extracted
sense_input           tt                        115 mV        at least 59 mV        55.96 mV      met            extracted
sense_input           ff_hot                    133.6 mV      at least 59 mV        74.59 mV      met            extracted
sense_input           sf_cold                   106 mV        at least 59 mV        46.99 mV      met            extracted
sense_input           fs_hot                    122.1 mV      at least 59 mV        63.11 mV      met            extracted
sense_input_slow      ss_cold temp=-40          99.94 mV      at least 59 mV        40.94 mV      met            extracted
sense_input_slow      ss_cold temp=125          112.4 mV      at least 59 mV        53.44 mV      met            extracted
sense_offset          tt, 3sigma of 30 samples  -24.96 mV     -29 to 29 mV          4.04 mV       met            extracted
sense_offset          tt, 3sigma of 30 samples  21.07 mV      -29 to 29 mV          7.928 mV      met            extracted
sense_input_hold      ff_hot hold_us=10         136.8 mV      at least 59 mV        77.79 mV      met            extracted
zero_kick             ff_hot hold_us=10         174.5 mV      at least 50 mV        124.5 mV      met            extracted
powerup_wordlines     tt vdd_first=0            13 mV         at most 100 mV        87 mV         met            extracted
powerup_wordlines     tt vdd_first=1            13 mV         at most 100 mV        87 mV         met            extracted
powerup_wordlines     ss_cold vdd_first=0       8.355 mV      at most 100 mV        91.65 mV      met            extracted
powerup_wordlines     ss_cold vdd_first=1       8.355 mV      at most 100 mV        91.65 mV      met            extracted
wwl_unselected        tt                        114.8 mV      at most 250 mV        135.2 mV      met            extracted
wwl_unselected        ss_cold                   72.3 mV       at most 250 mV        177.7 mV      met            extracted
wwl_unselected        ff_hot                    160.1 mV      at most 250 mV        89.89 mV      met            extracted
wwl_unselected        sf_cold                   79.21 mV      at most 250 mV        170.8 mV      met            extracted
wwl_unselected        fs_hot                    94.16 mV      at most 250 mV        155.8 mV      met            extracted
powerup_access        tt vdd_first=0            0 bits        at most 0 bits        0 bits        met            extracted
powerup_access        tt vdd_first=1            0 bits        at most 0 bits        0 bits        met            extracted
powerup_access        ss_cold vdd_first=0       0 bits        at most 0 bits        0 bits        met            extracted
powerup_access        ss_cold vdd_first=1       0 bits        at most 0 bits        0 bits        met            extracted
refresh_margin        ff_hot                    0.4 us        at least 0 us         0.4 us        met            model, tables from extracted
refresh_margin        fs_hot                    0.4 us        at least 0 us         0.4 us        met            model, tables from extracted
data_setup            ss_cold                   -0.004 ns     at most 0.5 ns        0.504 ns      met            command, schematic
data_setup            ff_hot                    -0.0025 ns    at most 0.5 ns        0.5025 ns     met            command, schematic
data_hold             ss_cold                   0.1511 ns     at most 0.5 ns        0.3489 ns     met            command, schematic
data_hold             ff_hot                    0.1028 ns     at most 0.5 ns        0.3972 ns     met            command, schematic
selftimed_read        tt                        0 bits        at most 0 bits        0 bits        met            extracted
selftimed_read        ff_hot                    0 bits        at most 0 bits        0 bits        met            extracted
selftimed_read        sf_cold                   0 bits        at most 0 bits        0 bits        met            extracted
selftimed_read        fs_hot                    0 bits        at most 0 bits        0 bits        met            extracted
selftimed_read_slow   ss_cold temp=-40          0 bits        at most 0 bits        0 bits        met            extracted
selftimed_read_slow   ss_cold temp=125          0 bits        at most 0 bits        0 bits        met            extracted
selftimed_input       tt                        114.3 mV      at least 59 mV        55.34 mV      met            extracted
selftimed_input       ff_hot                    134.8 mV      at least 59 mV        75.77 mV      met            extracted
selftimed_input       sf_cold                   107.4 mV      at least 59 mV        48.37 mV      met            extracted
selftimed_input       fs_hot                    121.1 mV      at least 59 mV        62.11 mV      met            extracted
selftimed_input_slow  ss_cold temp=-40          101.8 mV      at least 59 mV        42.78 mV      met            extracted
selftimed_input_slow  ss_cold temp=125          111.4 mV      at least 59 mV        52.37 mV      met            extracted
selftimed_clk_to_q    tt                        1.791 ns      at most 3.0 ns        1.209 ns      met            extracted
selftimed_clk_to_q    ff_hot                    1.304 ns      at most 3.0 ns        1.696 ns      met            extracted
selftimed_spread      ff_hot                    137.8 mV      at least 59 mV        78.8 mV       met            command, extracted
selftimed_spread      ss_cold                   110.3 mV      at least 59 mV        51.3 mV       met            command, extracted
selftimed_power       tt                        194.3 uW      at most 200 uW        5.663 uW      met            extracted
====================  ========================  ============  ====================  ============  =============  ============================

The rows of the array's configuration (``signoff/array.toml``) and of the
slice's (``signoff/slice.toml``) in the same run are given in the following
two tables. Both configurations ended SIGNOFF PASS, and the array's goals
(``andret_array.area_um2`` 14,242 um2 against 14,300, ``macro_area_um2``
14,242 um2 against 14,515) were met.

===================  =========  ============  ====================  ============  ======  ==================
Row                  Condition  Value         Limit                 Margin        Status  Netlist
===================  =========  ============  ====================  ============  ======  ==================
array_reads          tt         0 bits        at most 0 bits        0 bits        met     extracted
array_reads          ss_cold    0 bits        at most 0 bits        0 bits        met     extracted
array_reads          ff_hot     0 bits        at most 0 bits        0 bits        met     extracted
kit_rule_latchup     tt         13.52 um      at most 20 um         6.48 um       met     command, extracted
kit_rule_wide_metal  tt         0 violations  at most 0 violations  0 violations  met     command, extracted
===================  =========  ============  ====================  ============  ======  ==================

===================  =========  ============  ====================  ============  ======  ==================
Row                  Condition  Value         Limit                 Margin        Status  Netlist
===================  =========  ============  ====================  ============  ======  ==================
column_reads         tt         0 bits        at most 0 bits        0 bits        met     extracted
column_reads         ss_cold    0 bits        at most 0 bits        0 bits        met     extracted
column_reads         ff_hot     0 bits        at most 0 bits        0 bits        met     extracted
column_input         tt         115.3 mV      at least 59 mV        56.31 mV      met     extracted
column_input         ss_cold    104.3 mV      at least 59 mV        45.27 mV      met     extracted
column_input         ff_hot     131.4 mV      at least 59 mV        72.37 mV      met     extracted
row_wwl_rise         tt         0.2017 ns     at most 1.0 ns        0.7983 ns     met     extracted
row_wwl_rise         ss_cold    0.297 ns      at most 1.0 ns        0.703 ns      met     extracted
row_wwl_rise         ff_hot     0.1662 ns     at most 1.0 ns        0.8338 ns     met     extracted
kit_rule_latchup     tt         13.52 um      at most 20 um         6.48 um       met     command, extracted
kit_rule_latchup     tt         3.212 um      at most 20 um         16.79 um      met     command, extracted
kit_rule_wide_metal  tt         0 violations  at most 0 violations  0 violations  met     command, extracted
===================  =========  ============  ====================  ============  ======  ==================

5 Write transistor and storage node
===================================

5.1 Boosted thick-oxide write transistor
----------------------------------------

A thin-oxide write transistor with its wordline at VDD would write a one
only to VDD less its threshold, raised by body effect, and would leak more
from SN when hot. MW is therefore an sg13_hv_nmos with a 0.6 um channel,
whose thick oxide and higher threshold cut the hot leakage, and its wordline
is level-shifted to VPP so that it still passes a full core-level one. At ss_cold (-40 C, VDD
1.08 V, VPP 3.0 V) a stored one is within 0.004 mV of VDD 3 ns after the
WWL rise (write bench, CI run, extracted), against the specification's
60 mV.

The boost has three costs. Every row carries a cross-coupled HV level
shifter and an HV inverter on WWL, and the macro needs the second supply
VPP. No thin-oxide device in the row may see more than VDD across two of its
terminals. The first write and read after power-up are correct in either
supply order (``powerup_access``). The ``powerup_wordlines`` row holds the
WWLs from the first clock on, with both supplies up, and does not cover the
ramps. While VPP is up and VDD is not, the level shifters are not held, so
the WWLs rise above that row's 100 mV and the row drivers draw current from
VPP until VDD is up. This was seen at ff_hot in a run by hand of the slice,
VPP first, with its row and column extracted (not kept). Neither supply is
in its range then, and the macro holds no data yet. The third cost is a
coupling step on SN when WWL falls by the full VPP through MW's gate
overlap, which lowers a written one and pushes a written zero below VSS. The
step and the charge it removes from SN are given for each corner in the
following table. They are taken from the model bench's table files
(``tables_CORNER.txt``), which measure the level at which the WWL starts to
fall and the level 2 ns after it is down on the extracted column, and are
printed by ``tclsh scripts/results.tcl -steps FILES``. The charge is the
step times C_SN at the level after the step.

The figures below come from the model bench's CI runs at every corner, on
the extracted column.

=======  =======  =========  ===========  ========  =========  ===========
Corner   One (V)  Step (mV)  Charge (fC)  Zero (V)  Step (mV)  Charge (fC)
=======  =======  =========  ===========  ========  =========  ===========
ff_hot   1.31366  -84.18     -0.812       -0.00503  -132.56    -1.256
fs_hot   1.07453  -87.04     -0.891       -0.00456  -126.60    -1.273
sf_cold  1.07488  -79.66     -0.815       -0.00442  -125.22    -1.256
ss_cold  1.07586  -63.24     -0.684       -0.00394  -101.86    -1.082
tt       1.19404  -80.76     -0.826       -0.00495  -78.36     -0.786
=======  =======  =========  ===========  ========  =========  ===========

5.2 Storage node capacitor
--------------------------

Without a capacitor C_SN would be about 1.8 fF for a one and 1.1 fF for a
zero, mostly MR's gate (the plan's estimate, not simulated here). The kit's
thin-oxide models carry gate tunnelling, and MR's gate current of about
1 nA/um^2 at 1.3 V (the plan's figure) would drain a one in a few
microseconds at ff_hot, at a rate that does not shrink with MR's size. With
the kit MIM of 1.8 x 2.2 um over each cell, C_SN is 10.03 fF at 0 V and
10.23 fF at 1.2 V (model bench's tt table, CI run, extracted column). SN is
the MIM's bottom plate, a Metal5 island under the VSS sheet of top plates,
and the grounded Metal5 strips between the islands of neighbouring rows and
the Metal4 shield over the wordlines add to it. Writing a neighbour moves a
held storage node by 0.10% of the neighbour's swing within a mirrored pair
and 0.40% across the pair boundary (the model's coupling table at tt), so
both neighbours of a held zero written to one lift it by about 6 mV. Since the droop
rate is the gate current over C_SN, the MIM slows a one's droop about four
times, and it shrinks the WWL-fall step and RWL's kick on a stored zero
through MR's overlap in about the same ratio. The resulting hold figures
at ff_hot are given in the following table.

=======================================  ========  =================================
Figure                                   Value     Source
=======================================  ========  =================================
one's droop over a 10 us hold            60.2 mV   retention, CI run, extracted
zero's rise over a 10 us hold            48.2 mV   retention, CI run, extracted
one's droop over a 40 us hold            179 mV    retention, CI run, extracted
zero's peak SN while RWL is high         7.0 mV    retention, CI run, extracted
MR's threshold (100 nA x W/L)            232 mV    retention, CI run, schematic
=======================================  ========  =================================

6 Sense amplifier offset
========================

The sense amplifier's offset is untrimmed. It was measured on the amplifier
alone (``benches/sa_offset.sp``), drawn and extracted, with the kit's mismatch models, one
fixed-seed sample a run. RBL is fed through a copy of the amplifier's own
reference network, so both inputs see the same source and kickback. A
bisection on the input differential, 12 steps from +-100 mV after both ends
are shown to decide opposite ways, finds the differential at the
amplifier's own pins just before SAE rises at which the decision turns. The
results of the CI run are given in the following table.

===================================  ==================  ==================================
Figure                               Value               Source
===================================  ==================  ==================================
samples                              30                  sa_offset, CI run, tt
mean offset                          -1.94 mV            extracted amplifier
standard deviation                   7.67 mV             extracted amplifier
mean - 3 sigma to mean + 3 sigma     -25.0 to +21.1 mV   extracted amplifier
smallest and largest sample          -16.4 and +12.9 mV  extracted amplifier
CPU time                             3 s a sample        one ngspice thread
===================================  ==================  ==================================

Both ends lie within the 29 mV that the ``sense_offset`` row allows and
that the ``sense_input`` rows assume. On the schematic the same bench gave
-27.0 to +24.8 mV (CI run of commit 1a5d93c). The drawn amplifier's RBL and
VREFL carry 4.874 and 4.869 fF of wiring, balanced by extraction, because a
first drawing with 3.7 fF more on VREFL gave -1.4 to +35.8 mV
(``doc/failures.rst``, note 27). The amplifier was resized to get
there. In its first sizing (input pair 1.2/0.27 um, latch NMOS 1.0/0.25 um,
latch PMOS 0.8/0.13 um) the same bench gave -56.7 to +54.2 mV (sigma
18.5 mV; design run on the tree after commit 7f2980f, schematic). The spread of that sizing was split by rerunning the same 30
samples by hand with the kit's mismatch switched off (``mm_ok=0``) on every
device of the amplifier but one group, as given in the following table. The
latch NMOS pair, which sits on the input pair's drains, contributed more
than the input pair itself, since the pair's gain into its drains is only
about 1.

==============================  ============  ==================
Devices left mismatched         Sigma (mV)    Share of variance
==============================  ============  ==================
latch NMOS xmna, xmnb           13.6          54%
input pair xmia, xmib           10.9          35%
latch PMOS xmpa, xmpb           4.1           5%
reset PMOS xmra to xmrd         1.6           1%
tail and reference PMOS         0.1           0%
none                            0.1           0%
all (the 30 samples)            18.5          100%
==============================  ============  ==================

The present amplifier has a 4.0/0.27 um input pair, 8.0/0.25 um latch NMOS,
1.6/0.13 um latch PMOS and a 3.0 um tail. A wider pair kicks RBL and the
local reference apart when SAE rises, so the local MIM was cut from
4.3 x 4.3 um to 3.0 x 3.0 um, which lets the reference be kicked further
than RBL and gives the zero its margin back. The sizings tried and their
figures are in ``doc/failures.rst``, note 13.

The ``column_mismatch`` row reads whole columns with every device
mismatched, in 30 fixed-seed samples at ff_hot and at ss_cold
(``benches/column_mc.tcl``). Each sample writes two extracted columns, one
with the checkerboard and one with its inverse, and reads every cell of
both. The other 14 columns are present on VREF and SAEG, each as its sense
amplifier, precharge and one cell on its own read bitline, and SAEG is
driven by the control block's own sense gate in the SAE-pin mode. The amplifiers thus see the macro's reference and
sense-enable loads. Those 14 columns read ones with the even rows and zeros
with the odd rows. Each amplifier has its own mismatch draw. An earlier
form stood for the 14 with one amplifier instance at m=14 on one bitline,
which ngspice does not scale as 14 amplifiers (``doc/failures.rst``, note 23).

Each cell starts its read from the level that its own 10 us hold left in the
same sample, because the write, the hold and the reads are one transient
with one mismatch draw. The write bitline is held at the level opposite the
cells under test for the whole hold, and no start level is taken from
another deck or another cell. SAEG is taken at an edge of the macro's
sense window rather than at the sample's own window. At ss_cold every read
is taken at most 1.5 ns after RWL, the shortest window that the
``sense_window`` row allows, which is the hard case for a one, and a zero's
bitline does not leak when cold. At ff_hot every read is taken at least
2.6 ns after RWL, the longest window that the ``sense_window_long`` row
allows at the other corners, which is the hard case for a zero's leaking
bitline, and a one's bitline is down within 0.5 ns when hot. The macro's
own window is 1.85 to 1.88 ns at ss_cold and 2.49 ns at ff_hot (read bench,
CI run of section 4, extracted). It moved by 8.9 ps (sigma) at ff_hot and
12.7 ps at ss_cold between the 30 samples of the earlier per-sample window
decks (design runs on commit 7371bfd, extracted). The bench fails if a read's own RWL-to-SAEG window lies inside its edge. The
results of the CI run of section 4 (extracted columns) are given in the
following table.

=======================================  ==================  ==================
Figure                                   ff_hot              ss_cold
=======================================  ==================  ==================
samples, 32 reads each                   30                  30
read errors                              0                   0
worst margin at SAEG 50%                 66.1 mV             152.7 mV
worst input differential                 133.4 mV            102.9 mV
lowest one at the start of its read      1.122 V             0.992 V
highest zero at the start of its read    -7.0 mV             -77.4 mV
RWL 50% to SAEG 50% in the column deck   2.80 to 2.81 ns     1.45 to 1.47 ns
=======================================  ==================  ==================

The margin at SAEG is RBL against the local reference at SAEG's 50%
point. At ff_hot it is the smaller because a zero's bitline has leaked for
2.8 ns by then and the other amplifiers have kicked VREF, while the
amplifier's input differential, which decides the read, stays above 133 mV.
On the earlier layout (a 4.96 x 3.28 um cell, schematic amplifiers beside
the column) the worst input was 92.2 mV at ff_hot and 74.1 mV at ss_cold
(CI run of commit 1a5d93c). The start levels are each sample's lowest one and
highest zero, in the sample's own draw after its 10 us hold.

7 Power
=======

Power at 50 MHz comes from the power bench, which runs the whole macro at tt
with one access per cycle. Writes to word 0 and reads of word 15 alternate,
so every address register and both predecoders switch in every cycle. The
written data is 0x5555 and 0xAAAA in turn, so every WBL swings, and word 15
holds ones, so every read discharges its RBL. The bench averages the supply
currents over two periods of that pattern (8 cycles), then runs two idle
cycles with the clock running and averages the second. That gives the
power of the clock, registers, precharge and leakage between accesses.
Power with refresh only is one read and one write-back every 30 cycles,
taken as two cycles of the alternating pattern, and 28 idle cycles. The
current of the VREF source is reported beside the two supplies. It is not
part of the specification's power, which counts VDD and VPP.

The figures of the CI run of section 4 (the drawn array extracted, the
control block schematic, the wires between them estimated) are given in the
following table. The power deck runs its 11
alternating cycles in the SAE-pin mode (row ``power``), then 11 more with
SELF_TIMED high (own row ``selftimed_power``), averaged over their last 8,
and ends with its two idle cycles in the SAE-pin mode.

================================  ============  ============  ======
Condition                         SAE-pin mode  Self-timed    Corner
================================  ============  ============  ======
50 MHz, write and read alternate  190.5 uW      194.3 uW      tt
of which VDD                      172.9 uW      176.7 uW      tt
of which VPP                      17.6 uW       17.6 uW       tt
VREF source, same cycles          0.070 uA      0.041 uA      tt
50 MHz, idle, clock running       37.2 uW       not run       tt
refresh only, 50 MHz clock        47.4 uW       not run       tt
================================  ============  ============  ======

The SAE-pin mode is 9.5 uW inside the specification's 200 uW with every
address bit switching in every cycle, and the self-timed mode 5.7 uW. The
drawn array costs 14.4 uW more than the earlier layout's columns and rows
with estimated wires between them (176.1 uW, CI run of commit 1a5d93c). The
row buses, the strobes and the sense enable are drawn wires now, about 1 um
apart, and the wires from the control block in the array's corner to the
write drivers are estimated at 110 um. The array as first drawn gave 202.0
and 206.2 uW (``signoff run`` in a fresh clone of e253b92, extracted), until the buses were spread and the sense enable was moved onto
one track in each amplifier (``doc/failures.rst``, note 30). The self-timed
mode's extra 3.8 uW is mostly the replica's wordline, bitline and DONE,
which swing on every read. Complementary addresses cost 5.4 uW over the
earlier pattern, which stepped the address every two cycles (197.7 against
192.3 uW, design run on commit a2f4e81 and the CI run of commit ece5fe2). An
averaging window of 16 cycles on the same pattern gave 197.3 uW against
197.7 uW (design run), so the 8-cycle window does not lower the figure.

8 Area
======

The array is measured from the bounding box of its drawn GDS, which agrees
with signoff's ``andret_array.area_um2`` in the CI run. The control block
stays schematic and is estimated from it: each kit cell at its LEF size,
each own transistor at a quarter of an sg13g2_nand2_1, and the sum divided
by a placement density of 0.7. It is placed in the free corner of the array
above the predecoders and beside the sense tier (46.8 x 48.4 um), so the
macro's box is the array's. The kit's smallest SRAM macro and a latch array
of the kit's standard cells are given for comparison. The latch array is 256
sg13g2_dlhrq_1 latches (the kit's smallest), a 16-to-1 read multiplexer of
five sg13g2_mux4_1 for each bit of Q and an sg13g2_and2_1 word enable for
each word, at the same density, without its address decoder and input
registers. The figures are printed by ``tclsh scripts/area.tcl`` and given
in the following table.

=====================================  ==========  ========  ================================================
Item                                   Area (um2)  um2/bit   Source
=====================================  ==========  ========  ================================================
bit cell (3.24 x 4.08 um)              13.2        13.2      drawn GDS (cell pitch)
andret_array (104.10 x 136.81 um)      14242                 drawn GDS
andret_control                         1890                  estimate from schematic, in the array's corner
macro                                  14242       55.6      drawn array with the control block in its corner
RM_IHPSG13_1P_256x8_c3_bm_bist         17547       8.6       kit LEF, 236.8 x 74.1 um, 2048 bits
latch array, 256 bits                  14515       56.7      estimate from kit LEF sizes
=====================================  ==========  ========  ================================================

The cells take 3,380 um2 of the macro. The rest is the periphery of a
16-word array: the two-tier sense block (60.78 um tall over the columns),
the row stack (49.02 um wide, each row two cell heights tall, so the rows of
a pair stand side by side) and the columns' precharge and write drivers.
The macro is 2% smaller than the latch array. The kit's smallest SRAM macro
is 23% larger, but it holds 2048 bits, at about a sixth of Andret's area per
bit. The bit cell is 3.24 x 4.08 um, against the 3.24 x 3.64 um planned,
because a grounded Metal5 strip between the storage-node islands of
neighbouring rows keeps a held zero from being lifted by its neighbours
(``doc/failures.rst``, note 25). The first floor plan of the array was
15,986 um2 (note 29).

9 Plots
=======

The plots are made by ``make plots``, outside CI, which needs gnuplot. It
runs the write and read benches at ss_cold and the model bench at ff_hot
with ``signoff sim``, then ``scripts/plots.tcl`` reruns each deck with its
waveforms written out. The array's layout is drawn by ``layout/picture.py``.
The three waveform plots were made on the earlier layout (a 4.96 x 3.28 um
bit cell), before the dense core was drawn, and were not remade on it.

.. figure:: write_settle.png

   Write of a one over a zero at ss_cold (-40 C, VDD 1.08 V, VPP 3.0 V),
   write bench, design run on commit 0549715, extracted column and row. SN reaches VDD within
   1 ns of the WWL rise and drops by the coupling step as WWL falls.

.. figure:: read_access.png

   Read of a one and of a zero at ss_cold, -40 C, read bench, design run on commit 0549715,
   extracted column and row. The traces are CLK, RWL0, SAE, SAEG, RBL,
   VREF, the amplifier's local reference VREFL and Q0.

.. figure:: retention_droop.png

   Stored one and zero over a 10 us hold at ff_hot, model against the
   extracted column, from a design run of the model bench at ff_hot on
   commit 0549715. Its ``model_droop`` figure, the larger of the two
   differences after the hold, was 1.02 mV against the specification's
   25 mV.

.. figure:: array_layout.png

   The drawn array, 104.10 x 136.81 um, from the GDS of
   ``layout/array_layout.py`` drawn by the CI run of section 4. The row
   stack is on the left, the predecoders above it, the column cores on the
   right under the two-tier sense block, and the replica column at the
   right edge with its periphery above it.
