======================
Andret design failures
======================

Each design failure met while building the macro is noted below with its
cause and fix. Every note says which simulation showed it, and whether its
figures come from schematic netlists, from the drawn column and row
extracted by signoff, or from the model.

1 No operating point for the slice
==================================

``signoff sim signoff/andret.toml read --corner tt`` ended with every node at
NaN before the first time step. Gmin stepping and source stepping both
failed, on the slice as first netlisted and again after its load columns were
given bitlines of their own. Each block on its own had an operating point,
and so did the slice without the load cells or without the load periphery.

Cause: the input registers, the strobe toggle pair, the sense amplifiers' SR
latches and the level shifters are all bistable, and no register has a
reset. With the storage nodes and tri-stated write bitlines floating behind
off devices, the slice has no unique DC solution for Newton to find.

Fix: every transistor-level deck powers VDD, VPP and the bench drivers up from
zero in 2 ns and starts the transient from that state (``uic``), so every latch
has a defined start. The first cycle of every sequence is idle, so the
registers hold bench data before the first access. The column-only reads of
``column_mc`` keep an operating point, which converges there.

2 Load columns sharing one bitline pair
=======================================

The first slice put the row-0 cells of the 15 load columns on one shared WBL
and one shared RBL, with their sense amplifiers and write drivers on separate
floating outputs. That is not the macro's loading, since each column of the
macro has its own bitlines with its own precharge, sense amplifier and write
driver. It was found while the operating point above was being traced.

Fix: ``scripts/netlists.tcl`` now gives each load column its own WBL and RBL,
each with its periphery and its 60 um wire load.

3 Sense amplifier decision biased by the previous Q
===================================================

In the sense amplifier's own bench (a one-corner unit deck, run outside CI
and not kept), the StrongARM outputs first drove the upper device of each
NAND stack of the SR latch. The loads on the two outputs then differed with
the held state, which biased the decision toward the previous Q by more than
30 mV.

Fix: each output drives the lower device of its NAND stack, whose source and
drain sit at VSS in either held state, so both outputs carry the same load
whatever Q holds.

4 Level shifter too weak at sf_cold
===================================

In the row's own bench at sf_cold (1.08 V core, 3.6 V boost, run outside CI
and not kept), a 1.0 um pull-down in the cross-coupled level shifter left its
output at 2.66 V against the fully-on long PMOS, close to the WWL driver's
trip point.

Fix: the pull-downs are 3.0 um thick-oxide devices with 0.45 um length, which
hold the node at 0.13 V in that fight, and the cross-coupled PMOS are long and
narrow (0.3/0.8 um).

5 Time step too small on VREF during column_mc
==============================================

The first whole ``signoff run`` in a fresh clone (``.ci/run``, 2026-12-25)
lost 2 of the 60 ``column_mc`` samples: ngspice stopped with "timestep too
small, trouble with node vref" in the slice's levels deck, once at 2.27 ns
(ss_cold sample 11, as the supplies reached their levels) and once at
10.08 us (ss_cold sample 7, as the clock restarted after the hold). The bench
reference was then ramped with the supplies, which let those two samples
through when rerun alone, but the next fresh-clone run lost ss_cold sample 4
at 2.22 ns in the same way. Nominal runs never failed.

First cause found: the kit's rhigh resistor between VREF and each sense
amplifier's reference MIM. Rerun alone, sample 4 still failed with a 10 ns
supply ramp (at 8.47 ns), and went through once the 16 rhigh devices were
replaced by zero-volt sources, with nothing else changed. Only mismatch
samples showed it.

Fix: the series element is an always-on sg13_lv_pmos (0.3/0.5 um, gate at
VSS). A one-point operating-point deck of the device alone at tt, -40 C (run
outside CI and not kept) gave 17 to 24 kohm from 1.32 to 1.08 V, so the
reference gate keeps its 0.6 ns isolation from the line. Samples 4 and 7 rerun alone with it
completed (one levels of 1.016 V and 1.017 V after the hold). The reference
ramp was kept, since the reference comes up with its supply on the chip too.

The third fresh-clone run, with the PMOS, still lost ss_cold samples 14 (at
0.96 ns, trouble with node a0) and 29 (at 2.22 ns, node vref). In both the
bench's PWL sources stood at VDD from time zero, so the kit inverters that
drive the inputs had their gates above their own supply while it ramped. The
resistor was therefore a contributor rather than the whole cause. Every bench
source now starts at zero and rises with the supplies over the same 2 ns.
Samples 14 and 29 rerun alone with that change completed (one levels of
1.016 V and 1.018 V).

6 Write bitline driven toward the next data at a write-to-read change
=====================================================================

A rerun of the read deck at tt with WBL saved showed WBL falling from
1.2 V to 0.74 V within 0.6 ns of the CLK rise of a read that followed a write
of a one, and floating there (schematic). The data register switched the
write driver's data stack about 0.1 ns before WDEN, taken from the write
register through a buffer, turned the driver off. No WWL was high, so no
cell was written, but the enable had no timing margin.

First attempt: WDEN was gated with the strobe or the inverted clock, so the
driver is released at every CLK rise and enabled again once the strobe
rises. The excursion stayed at 458 mV, because the data register's output
still fell 0.1 ns ahead of WDEN at the drivers.

Fix: each data bit is now a master latch, closed at CLK rise like the
register it replaces, and a slave latch whose gate is the inverse of WDEN
taken from the driven WDEN line, so a driver's data cannot move until its
enable has fallen. The read deck's ``wbl_excursion_mv`` went from 458 mV to
0.5 mV at tt (schematic) and is an own row (``wbl_release``) at every corner.

7 Time step too small at power-up with the drawn blocks extracted
=================================================================

Once ``andret_column`` and ``andret_row`` were simulated extracted, the read
deck at tt stopped at 1.65 ns with "timestep too small, trouble with node
vref", reproducibly, during the 2 ns supply ramp. The same deck ran with
either block alone extracted and with a 5 ns ramp (runs of the first 25 ns
by hand, not kept). The next whole ``signoff run`` with 5 ns ramps then lost
the pattern bench at ss_cold and sf_cold (at 2.7 and 1.7 ns, node vref, with
the trapezoidal rule from the start) and the power-up deck at ss_cold in
both supply orders (1 us ramps, node clk), and a later retention deck at
ff_hot stopped at 2.5 ns with a 10 ns ramp. Raising itl4 to 100, lowering
gmin and a 1 Tohm ``rshunt`` changed nothing on the pattern deck (its first
30 ns by hand at each corner); a 10 ns ramp let all five corners through,
and so did reltol 1e-4. The slice's and the macro's latches resolve while
the supplies rise, and at reltol 1e-3 the step control had no room there,
at corners that changed with the ramp.

Fix: every deck brings its supplies up over 10 ns at reltol 1e-4, stops once
they have settled, and goes on at the 1e-3 of the sign-off options
(``stop``, ``option``, ``resume`` in the control section; the second part
took half the iterations of a run at 1e-4 throughout). The power-up deck's
supplies rise in 20 ns, 200 ns apart, since 0.1 and 1 us rises stopped in
their subthreshold part at ss_cold whatever the tolerance.

8 Column bench read its one as a zero at ss_cold
================================================

The first column-alone deck started its cells from ``.ic`` levels and an
operating point. At ss_cold, -40 C, gmin and source stepping both failed,
the transient started from ngspice's own guess, the ``.ic`` levels were lost
and the stored one sat at 44 mV (extracted column). A second cut started from
zero with ``uic`` instead, and still read the one as a zero at tt and ss_cold:
``.ic`` sets the storage node but not the internal node of the kit's
``cap_cmim`` subcircuit, behind its 55 mohm series resistor, so at the first
step the one shared its charge with an empty MIM and fell to 0.34 V.

Fix: ``benches/column_alone.sp`` writes its one and zero through two drawn
rows and the column's own write driver, and reads them back, so no level is
set by ``.ic``. ``column_mc`` keeps ``.ic`` with an operating point, which it
needs for the post-hold levels, and stops the sample if any stepping fails.

9 Pattern bench stopped mid-run after the speed-ups
===================================================

The fresh-clone ``.ci/run`` of commit 1545720 lost the pattern bench at
fs_hot: with the trapezoidal rule after power-up, ngspice stopped at
1.923 us with "timestep too small, trouble with node vref" (extracted column
and row). The other four corners completed. Each sense amplifier's local
reference MIM hangs on VREF through its PMOS, and the kit's ``cap_cmim``
puts a 55 mohm resistor in series with the capacitor, a time constant of a
few femtoseconds, which the undamped trapezoidal rule does not settle.

First attempt: the damped rule (``xmu`` 0.4). Rerun alone, the fs_hot deck
of that run completed in 16.6 CPU-minutes with no bit error, against 21.5
with gear. The next fresh-clone run (commit 54908d2) then lost the pattern
bench at ff_hot (1.683 us) and at a second corner (1.063 us), again on vref.

Second attempt: gear for the whole run, still with KLU and a 2 ns step
limit. The next fresh-clone run (commit 4a18df8) lost the pattern bench at
sf_cold, at 652.245 ns with "trouble with node clk", as the inputs changed
for the next cycle. Rerun to 680 ns by hand, the same deck stopped at the
same step with Sparse in place of KLU, and went through with a 0.5 ns or 1 ns
step limit or with input edges of 0.2 ns instead of 0.1 ns: the failure
depends on the step history, not on one setting.

Fix: the macro decks run as in the first cut, whose pattern bench never
stopped in 15 runs: gear, Sparse and a 0.5 ns step limit, with only the
power-up at reltol 1e-4 added. That costs about a third more CPU time in the
pattern and power benches than the damped trapezoidal rule with a 2 ns
limit, and is the reason the CI budget is missed (see ``cpu_time`` in
``signoff/pending``).

10 Model droop off the column by 13 mV at typical
=================================================

The first model stepped each storage node by its own leakage alone. Against
the extracted column's 10 us holds in the model bench, its droop was off by
12.9 mV at tt and 5.9 mV at ff_hot. The column moves every storage node of a
bitline by 13 to 24 mV at each WBL edge, through MW's overlap, and a write
moves the cells beside the written one by about 3.5% of the written step,
through their shared wiring (extracted column). A one written into row 0
lifts row 1's zero by about 42 mV.

Fix: the model bench measures both effects on the extracted column at each
corner and writes them into the table file (``wbl_rise_mv``,
``wbl_fall_mv``, ``pair_coupling``, ``across_coupling``), and the model
applies them. The error is now 0.01 to 1.3 mV over the five corners (model
against extracted column, model bench design runs).

11 Table runs without an operating point
========================================

The model bench's table deck first left the cells it did not measure, and
RBL, floating. The operating point failed at every corner, and ngspice's
transient fallback put about 2 pS on the storage node, larger than MW's
leakage at the cold corners (extracted column).

Fix: the table deck holds every other storage node and RBL with sources, so
the operating point is unique. In the same bench, ngspice 45 returned a
``meas ... when ... fall=1 td=T`` crossing from before T when T fell inside
the edge (55 ns in place of 61 ns at ss_cold), so that search starts 0.5 ns
before the edge.

12 CI over its CPU budget
=========================

The fresh-clone ``.ci/run`` of commit 7645b08 took 243.3 CPU-minutes and
36.7 minutes on 8 cores, against the plan's 180 (drawn slice) and 210 (model
and logic in). The pattern bench took 33 CPU-minutes a corner against 20.
Note 9 records the first three attempts on it. A 215 ns run of its tt deck
(extracted column and row, rusage) took 2052 time points, 356 of them
rejected, and 8680 Newton iterations, with 12,280 equations: 72% of the time
went to device loads, 20% to Sparse's factoring, and the time points
gathered at the clock's two edges and at the input change 2 ns after the
fall, with only 2 a nanosecond in between.

Fourth attempt: KLU on the macro decks and the inputs moved to the clock's
fall. On the same 215 ns run KLU took the same time points and iterations
and cut the factoring from 34.7 to 7.7 s (20% of the run), and moving the
inputs cut the iterations by 9%. The whole pattern bench then took 20.2 to
21.3 CPU-minutes a corner at ff_hot and sf_cold with no bit error, with four
other runs sharing the machine (design runs, extracted column and row).

The fresh-clone ``.ci/run`` of commit ece5fe2, with the model, the
controller, its flow and the resized sense amplifier in, took 192.0
CPU-minutes and 25.8 minutes on 8 cores, within the plan's 210 and 30. The
pattern bench still takes 22.9 CPU-minutes a corner against its 20, and the
power, power-up and mismatch benches also stay above their own budgets;
they are listed in ``signoff/pending`` as ``bench_budgets``.


13 Sense amplifier offset above the plan's 29 mV
================================================

The plan gave the input pair (1.2/0.27 um) a 3-sigma offset of 29 mV by the
kit's coefficients, and the input rows ask for 59 mV, the 30 mV decision
margin plus that offset. A fixed-seed mismatch run of the amplifier alone
(``sa_offset`` bench, 30 samples at tt, schematic) gave -56.7 to +54.2 mV
at 3 sigma about the mean (sigma 18.5 mV). Cause: the pair's gain into fa
and fb is only about 1 at VREF's common mode, so the latch behind it adds
its own offset. Rerun with one device group mismatched at a time, the latch
NMOS (1.0/0.25 um) carried 54% of the variance, the pair 35% and the latch
PMOS (0.8/0.13 um) 4%.

Each sizing below was drawn, and run on the ``sa_offset`` bench at tt and
on the slice's ``column_alone`` bench at tt, ss_cold and ff_hot (extracted
column), giving the offset and the worst input differential:

===============================================  =================  ==========
Pair, latch NMOS, latch PMOS, local MIM (um)     offset (mV)        input (mV)
===============================================  =================  ==========
1.2/0.27, 1.0/0.25, 0.8/0.13, 4.3 x 4.3          -56.7 to +54.2     79.7
3.0/0.27, 6.0/0.25, 1.6/0.20, 4.3 x 4.3          -29.1 to +13.4     24.9
2.0/0.27, 4.0/0.25, 1.6/0.13, 4.3 x 4.3          -35.8 to +33.5     53.0
1.2/0.27, 3.0/0.25, 1.6/0.13, 4.3 x 4.3          -43.0 to +41.0     87.1
1.2/0.27, 3.0/0.25, 1.6/0.13, 3.0 x 3.0          not rerun          132.3
4.0/0.27, 8.0/0.25, 1.6/0.13, 3.0 x 3.0, tail 3  -27.0 to +24.8     78.2
===============================================  =================  ==========

With the 25 fF local MIM a wider pair cost the zero's margin faster than it
gained in offset. The range crossings then showed the cause: at fast MOS,
125 C and the slow MIM the zero's input fell to 67.7 mV (1.2/3.0 sizing,
read bench), since the MIM holds the reference against SAE's kick while RBL
moves. A 3.0 x 3.0 um MIM (about 14 fF) lets the reference be kicked further
than RBL, which lifted that crossing to 116.6 mV and left room for the
wider pair.

Fix: the last sizing (pair 4.0/0.27 um, latch NMOS 8.0/0.25 um, latch PMOS
1.6/0.13 um, tail 3.0 um, MIM 3.0 x 3.0 um): -27.0 to +24.8 mV, and the
input rows held at 59 mV (design runs, extracted column). With the
trapezoidal rule the slice's row bench stopped at tt with a time step too
small on VREF while the 16 columns' latches powered up; the slice now runs
with the gear rule, as the macro does.

14 Error lines of ngspice not found by the command benches
==========================================================

The model and mismatch benches stop on any line of ngspice's output that
says a run failed. Their pattern began ``^\s*(error|fatal)\b``, but in a Tcl
regular expression ``\b`` is a backspace, not a word boundary, so a line
such as ``Error: unknown subckt`` passed unseen; the other parts of the
pattern (time step too small, failed measures, aborted runs) did work. The
plot script had the same pattern. The project's own test of the search,
written when the two benches' runner was made one file, found it.

Fix: ``\y``, Tcl's word boundary, in ``benches/ngspice.tcl`` (now shared by
both benches) and in ``scripts/plots.tcl``; ``tests/ngspice.test`` holds a
line of each kind. No such line stood in the model or mismatch runs of the
CI run of ece5fe2 (searched in every log and stderr file).

15 Reset restarted the refresh schedule
=======================================

The controller's one reset, rst_n, cleared the refresh timer and row
counter with the user side. A reset during a refresh therefore started the
schedule again at row 0, and the rows behind the restart point waited up to
twice the period. In the self-checking bench around the model (Icarus, tt
tables), one reset in row 15's refresh read left row 15 931 cycles
(18.6 us) between write-backs, and the model then read its stored zero as
ffff. The bench did not see it, because it reset only once, before any
data was written. PERIOD was not checked either: 500 ran at 496, 32 never
raised ready, 16 did not elaborate, and 512 passed every row with
P = 10.24 us, beyond the 10 us that the transistor rows cover, because the
bench checked intervals against P itself and ``refresh_margin`` took half
the model's retention, which its search caps at 200 us.

Fix: a power-on reset por_n clears the schedule, and rst_n clears only
``user_q`` and a read in flight. Refresh goes on through rst_n with ready
low, and the macro sees nothing from the user while it is asserted. PERIOD
must be a multiple of 16, give each row at least 3 cycles, and PERIOD x
20 ns must be at most 10 us, each checked at elaboration
(``tests/period.test`` elaborates 512, 500, 32 and 16, which must fail).
``refresh_margin`` is now min(retention / 2, 10 us) - P. The bench resets
in the read, in the write-back, across the edge between them and in a user
cycle, releases por_n and rst_n in either order, and fails any write-back
interval other than exactly P. The old reset (schedule cleared by rst_n)
fails it with interval violations, and a ready that stays high in rst_n
fails its reset check (both tried by hand on copies of the RTL).

16 Read wordline lifts its own write wordline
=============================================

The pattern bench's highest unselected WWL was 187 mV at ff_hot and 134 mV
at tt (CI run of ece5fe2), against 12.2 mV on the schematic column, and its
source was not traced. A short deck of the pattern bench's parts at ff_hot
(nine cycles: rows 2 and 9 written with ones, each read twice, row 2
written with zeros between), with the extracted column and row and every
wordline saved, placed it in each row's own read (by hand on commit
126adca, about 2.5 CPU-minutes a run). As the row's RWL rises,
its WWL peaks 0.03 to 0.05 ns after RWL's 50% point, at 181 to 187 mV, and
stays above 100 mV for 0.14 to 0.15 ns. Every other unselected WWL stays
below 39 mV in that run, its highest 0.8 ns after the clock rise of the
first write. The deck printed the same 187 mV as the pattern bench.

Cause: each row's RWL and WWL run 0.43 um apart on Metal3 across the
columns, 0.74 fF per column and 0.16 fF in the row, about 12 fF in all.
RWL rises to VDD in about 0.1 ns, faster than WWL's hold-low NMOS
(1.0/0.45 um thick oxide) can hold it. Two reruns of the same deck
confirmed it. With only each row's RWL-to-WWL capacitor removed from the
extracted column and row netlists, the read peak fell to 10 mV. With the
hold-low NMOS doubled to 2.0/0.45 um in the extracted row netlist, it fell
to 117 mV.

Cost: the storage node's leakage out of a one (SN at 1.2 V, WBL at 0 V,
ff, 125 C, DC on the schematic cell) is 65 pA with WWL at 0 V, most of it
MR's gate current, 500 pA at 200 mV and 1.27 nA at 250 mV, and the node
holds 5.0 fF. Integrated over the measured bump, the leakage above its
level at rest takes 4.7 to 5.2 uV from a stored one in each read of its row,
1.2 to 1.3 mV over 10 us of reads every other cycle (250 reads), against
the one's 64.5 mV droop over a 10 us hold (CI run). No bit error follows
at any corner. With the doubled NMOS the loss would be 1.2 to 1.3 uV a
read, 0.3 mV over 10 us.

Fix: not mended here. A wider hold-low NMOS is a change of the drawn row,
with a second thick-oxide finger, more load on lvlb behind the weak
level-shifter PMOS, and every bench on the row to be run again, for about
1 mV in 10 us. The dense core redraws the wordlines, and the spacing of
RWL to WWL (or a shield between them) is the mend to be made there. The
own row ``wwl_unselected`` now holds the peak to 250 mV at every corner,
and the pattern bench gave it 187.1 mV at ff_hot (design run on commit
b634f59). At 250 mV the same bump shape would take 3.4 mV over 10 us of
reads, a tenth of the 35.8 mV by which the one's input after a 10 us hold clears
its 59 mV row (``sense_input_hold``, CI run), with SN's loss counted one
to one at the input. A clock-running 10 us hold, about 90 CPU-minutes on
the slice, is not run in CI.

17 No operating point for a replica sample
==========================================

The first run of the spread bench at ss_cold (``signoff sim
signoff/andret.toml spread --corner ss_cold``) stopped at its eleventh
mismatch sample of the replica alone, where ngspice printed that dynamic
gmin stepping had failed, a line that the command benches take as a failed
run. The nominal replica and the first ten samples had found their
operating point (schematic replica).

Cause: the replica deck started from a DC operating point with the supplies
up, and for that draw gmin stepping did not reach it.

Fix: the replica deck powers its supplies up from zero in 1 ns and starts
the transient from that state (``uic``), as the slice decks do, with RDEN
rising 3 ns after the supplies. All 30 samples then ran at ss_cold.

18 Mismatch bench over its CPU budget under the macro's VREF load
=================================================================

The mismatch bench used to read one column behind a single sense amplifier,
with SAE from a kit inv_1. In the macro 16 amplifiers share VREF and SAEG
comes from the control block's inv_8, so the column deck now carries the
other columns' precharge, sense amplifier and one cell each on VREF and
SAEG, driven through a copy of the control block's sense gate. That is about
720 devices in the deck against about 140 before. Its first form, two
column decks a sample that each wrote, held 10 us and read the 16 cells of
one column, took 90 s a sample at ff_hot (window deck 26 s, column decks
33 and 31 s; design run, extracted column, with two other benches on the
machine). The earlier bench, rerun by hand on the same sample and machine,
took 29 s, of which 20 s went to the slice deck that measures the sample's
sense window. The CI run of ece5fe2 gave that bench 0.55 CPU-minutes a
sample against the plan's 0.4.

In a column deck each read took about 98 accepted and 25 rejected time
points at about 13 ms each, and each hold 219 points at the 50 ns step
limit. The following were tried on the same ff_hot sample.

- A 1 us step limit cut each hold to 31 points. The start levels moved by
  at most 2.1 mV, the ones down, and the reads did not change.
- The trapezoidal rule cut the time points by 27%, but it put the zeros'
  input differential 4.5 to 7 mV above gear at reltol 1e-3 and 7.2 mV above
  gear at reltol 1e-4, so it reads optimistically and gear is kept. The
  earlier column decks ran with the trapezoidal rule.
- Two whole columns in one deck, the checkerboard in one and its inverse in
  the other, read in the same 16 cycles: 32 reads, two holds and one
  power-up a sample, 29 to 32 s.
- The window deck returns to reltol 1e-3 at 11 ns instead of 15 ns, with the
  same window to 0.01 ps at ff_hot and ss_cold and 10% fewer iterations.

Result: 30 samples took 48.4 s a sample at ff_hot (18.6 s in the window
deck, 29.8 s in the column deck) and 52.6 s at ss_cold (24.0 and 28.6 s),
with no read error (design runs on commit 7371bfd, extracted column, with
two to four other benches on the machine). On one sample, rerun by hand in
the same conditions, the bench took 51.3 s and the earlier bench 31.8 s, so
the row would cost about 1.6 times its 32.7 CPU-minutes in CI, about 53.
This is unmet. The column deck needs 16 read cycles to read every row, and
the window deck is the slice itself, most of it spent bringing the
registers up from zero. The window varied between samples by 8.9 ps (sigma)
at ff_hot and 12.7 ps at ss_cold.

Next change: the other 14 columns hold the same data, so their bitlines
were made one node with 14 cells, 14 precharges and one sense amplifier
instance with m=14. On one ff_hot sample, by hand, the column deck fell from
26.3 to 15.2 s with every block at m=14, and the input differentials moved
by 7 mV or less. The cells and precharges had to stay separate, because the
sign-off netlist defines andret_bitcell and andret_precharge twice (once for
the column, once for the replica) and ngspice then stops on m= at their
instances. The first 30-sample run lost ff_hot sample 21 in its fourth read
with a time step too small on VREF, and a 0.5 us step limit in place of
1 us took it through. With both, the 60 samples had no read error and took
39.6 s a sample at ff_hot and 45.7 s at ss_cold, about 25 s of each in the
window deck (design runs on the tree of commit 1808930, extracted column,
with five to seven other simulations on the machine). The fresh-clone
``.ci/run`` of commit dcde85c then took 230.2 CPU-minutes and 32.2 minutes,
over the plan's 210 and 30, with this bench at 43.1 CPU-minutes.

Last change: the window deck was dropped. Every read now takes SAEG at an
edge of the macro's sense window instead: at most 1.5 ns after RWL at
ss_cold, the floor of the ``sense_window`` row, and at least 2.6 ns at
ff_hot, the ceiling of a new row ``sense_window_long`` on the read bench's
runs at the other corners (2.48 ns at ff_hot in the CI run of dcde85c). The
bench fails if a read's own window lies inside its edge. Each edge is harder
than the sample's own window for the data value at risk at that corner. A
first try at ff_hot took the edge at 3.0 ns (SAEG behind the SAE pin with
RWL rising at the clock), 0.65 ns beyond the macro's window, and sample 14
then read a zero wrongly with 22 mV of input. At 2.6 ns every ff_hot sample
had at least 87 mV.
The row's cost in CI is in the README.

19 Time step too small on VREF in the mismatch deck's supply ramp
=================================================================

In the first 30-sample run of the two-column mismatch deck at ss_cold
(design run on commit 1ebeed9, extracted column), sample 8 stopped at
3.37 ns, with VDD at 0.36 V, with "timestep too small, trouble with node
vref". The other 29 samples and all 30 at ff_hot went through. Rerun by
hand, the deck stopped at the same point with Sparse in place of KLU and
with a 50 ns step limit in place of 1 us. Run to 15 ns on each of the 60
samples, reltol 1e-3 from the start (in place of 1e-4 during the ramp) went
through sample 8 but stopped ss_cold samples 12, 23 and 24.

Fix: the deck's first step is 0.01 ns instead of 0.1 ns. All 60 samples then
went through the ramp, sample 8 read without error in 25 s, and the 30-sample
runs at both corners completed with no read error (commit 7371bfd). The
cause inside the circuit was not found.

20 Self-timed mode over the power limit
=======================================

The power bench at tt gave 199.72 uW in the SAE-pin mode, 48.84 uW of it
in the idle cycles, and 204.79 uW with ``--at self_timed=1`` (``signoff sim
signoff/andret.toml power --corner tt``, design runs on commit fb15d0a,
extracted, 3.9 and 4.0 CPU-minutes), so the self-timed mode missed the
specification's 200 uW by 4.8 uW. The SAE-pin mode's idle power had risen by 1.84 uW when the
self-timed parts went in (design runs).

Cause: the replica swings its wordline (about 40 fF), its bitline (about
25 fF) and DONE (about 30 fF, most of it the return line) on every read, at
one read every other cycle. In the SAE-pin mode the clock drives the sense
gate's CLOCK pair, the SELF_TIMED register and the replica's precharge gate
in every cycle.

Three changes were tried and run on the power bench at tt, the first two in
both modes and the third in the self-timed mode only, because the replica
is idle in the other (design runs, extracted, 3.6 to 4.1 CPU-minutes a run):

1. RDEN ended by DONE in the self-timed mode, through a dlygate4sd1 and a
   nor2b on the registered side of the RDEN NAND, so RWL falls about 0.3 ns
   after SAEG. Self-timed 205.07 uW, SAE-pin mode 200.11 uW. Dropped. The
   self-timed deck, cut to 150 ns and run by hand with the wordlines and
   bitlines saved, showed a stored one's RBL at 80 mV when SAEG crossed
   50%, 0.5 ns after RWL rose, so nothing was left to save on the data
   bitlines.
2. The sense gate's CLOCK taken from an and2_1 of the clock and TIMED, and
   the replica's wordline load, NAND3 and RWL driver halved together, so its
   edges are kept. Self-timed 204.27 uW, SAE-pin mode 199.69 uW, with the
   SAE-pin mode's idle power down from 48.84 to 48.52 uW. In the self-timed
   mode the and2 drives the pair in every cycle, and the idle power rose
   from 48.85 to 49.48 uW. The net 0.5 uW is thus about 1.1 uW saved by
   the halved replica wordline less 0.6 uW for the and2. Kept.
3. On top of 2, the replica bitline halved to one cell with MR's gate at
   VDD on 8 cells and 6 fF of wire. Self-timed 203.74 uW. Dropped,
   because it still misses the limit and a single discharging cell doubles
   the variance of the replica's delay that the spread bench covers.

Fix: change 2 is kept, since it costs no timing in either mode. The read
bench at ss_cold, -40 C in the SAE-pin mode gave an access of 2.42 ns
against the 2.5 ns of ``read_access_stretch`` (2.43 ns before). In the
self-timed mode at ss_cold and ff_hot, each at -40 and 125 C, every read
was correct, with at least 73.1 mV of input and a window up to 0.02 ns
longer than before, since the replica wordline now crosses 50% 10 to 24 ps
after the data wordline. The spread bench at ff_hot gave 86.3 mV of input
with an advance of 11 ps and no error, and 81.6 mV with an advance of 38 ps at
ss_cold. All are design runs, extracted, 1.3 to 1.8 CPU-minutes a run. The data wordline's timing
did not change, so the pattern bench was not run again.

Not mended: the self-timed mode still misses the limit by 4.3 uW, and the
row ``selftimed_power`` is pending with its three attempts. The replica's
swing on every read is close to the whole excess, so the mend must come
from the power that both modes share. How that power splits between the
clock, the input registers and latches, the precharge line and the columns
was not measured.

Mended later: the data latches of note 22, with no enable buffer of their
own, took about 24 uW off the power that both modes share, and the row is
met.

21 Model and spread benches without the control block
======================================================

The fresh-clone ``.ci/run`` of commit ab3c996 ended SIGNOFF FAIL for
``andret``: every run of the model and spread benches stopped on "unknown
subckt" for andret_control in the slice's window deck, so ``model_droop``,
``refresh_margin`` and ``selftimed_spread`` gave no value, and the fault
``mw_thin_oxide`` could not be judged. The other rows were met.

Cause: when the window deck was taken out of the mismatch bench, its cell
list was cut to the blocks that the column deck needs, and the edit changed
the identical lists of the model and spread benches with it.

Fix: the model and spread benches list the control block, predecoders and
replica again. Each was run at ff_hot before the next CI run
(``signoff sim``, design runs): ``model_droop`` 1.019 mV, ``refresh_margin``
0.4 us and ``selftimed_spread`` 86.3 mV, as in the CI run of dcde85c.

22 CI over its CPU budget with the self-timed rows
==================================================

The fresh-clone ``.ci/run`` of commit 153c46a took 220.7 CPU-minutes and
31 min 32 s on 8 cores, over the plan's 210 and 30. The self-timed rows had
doubled the read bench's runs from 6 to 12 and added a second power run and
the spread bench. A 215 ns cut of the pattern deck at tt, run alone with
ngspice's ``rusage`` (extracted column and row), took 147 s for 1899 time
points and 7910 Newton iterations, 125 s of it in device loads. Of about
141 accepted points a cycle, about 50 fell in the 3 ns after each clock
edge and 30 at the 0.5 ns step limit in between. KLU, ``maxord=3`` and
``newtrunc`` left the points and iterations as they were, and a 2 ns step
limit saved 5% of the iterations. The time thus follows the number of
devices. The control block had 976 of the macro's 2713 transistors and
about half of the slice's, and 576 of them were its 32 sg13g2_dlhq_1 data
latches, each with its own two-inverter enable buffer.

Fix, in two parts. The read and power decks run both sense-enable modes in
one run each, the self-timed half after the SAE-pin half with SELF_TIMED
switched at a clock fall, so the read bench has 6 runs of 14 cycles in
place of 12 of 8, and the power bench one run of 26 cycles in place of two
of 15. The data latches are the project's own ``andret_data_latch``, a
clocked inverter, an output inverter and a clocked keeper, 10 transistors
on enable pairs shared by the 16 bits. On the same 215 ns cut the pattern
deck then took 131 s (11% less). Design runs (``signoff sim``, extracted,
with up to six other runs on the machine) on the circuits of commit 0673d6c
gave the pattern bench 21.1 CPU-minutes at tt against 22.8 for the circuits
of 153c46a in the same conditions, the power bench 5.5 for both modes
against 4.2 for each mode, and the read bench 2.3 a run for both modes
against 1.9 for one mode, both in the CI run of 153c46a. The setup and hold
of D are no longer the kit latch's, so the ``setup`` bench measures them
(rows ``data_setup`` and ``data_hold``). What the whole run costs is in the
README.

A third change was tried and withdrawn: the slice's 15 load columns as one
bitline node and one amplifier instance with m=15, which took the read bench
to 1.9 CPU-minutes a run. It stood for 15 amplifiers with one instance of
the project's own subcircuit, which ngspice does not scale as 15 copies
(note 23), so the slice keeps its 15 columns.

The shared power fell with the kit latches' enable buffers, which switched
on every clock edge: the power bench gave 176.1 uW in the SAE-pin mode and
180.0 uW in the self-timed mode (design run at tt on the circuits of commit
0673d6c, extracted), against 199.7 and 204.3 uW in the CI run of 153c46a, so
the row ``selftimed_power`` of note 20 is met.

23 Multiplied sense amplifiers without their MIM
================================================

The mismatch and spread benches stood for the other columns' amplifiers
with one instance of ``andret_sense_amp`` with m=14 or m=15 on one bitline
node. A deck of two amplifiers against one with m=2 on the same VREF,
bitline and SAE pulse (by hand, tt, schematic) put the local reference
node's dip at 0.615 V with m=2 against 0.717 V for two instances, and an RC
deck of the kit's ``cap_cmim`` with m=2 had the time constant of a single
capacitor. ngspice multiplies the transistors of such an instance but not
the kit MIM inside it, whose capacitor is a model card with its own length
and width. The merged amplifier's local reference thus had a fifteenth of
its capacitance, so it kicked VREF harder than 15 amplifiers do, and its one
mismatch draw stood for all of them. On the spread bench at ff_hot the
column's input was 96.1 mV with m=15 alone and 93.0 mV with 14 copies of
the MIM beside it (design runs on the circuits of commit 0673d6c,
extracted).

Fix: no bench multiplies a subcircuit of the project's own. The other
columns of the mismatch, spread and column-alone benches are separate
instances, each amplifier on its own bitline with its own wire and cells,
so each has its own MIM and, in the mismatch runs, its own draw. The spread
bench then gave 93.8 mV at ff_hot and 83.0 mV at ss_cold (design runs on the
tree after commit da3d4a1, extracted). In the first 30-sample run of the
mismatch bench so loaded, ff_hot samples 21 and 24 stopped with a time step
too small (on VREF and inside a tie cell) as the second reads began, at the
0.5 us step limit of note 18. Rerun by hand, both went through at 0.2 us and
at 0.1 us, and the bench now holds its step to 0.2 us. The bench's cost is
in the README.

24 Column-alone bench with schematic load columns
=================================================

The fresh-clone ``.ci/run`` of commit 62f27e7 ended SIGNOFF FAIL for
``slice``: its rows ``column_reads`` and ``column_input`` were met, but
only on the schematic, because the column-alone deck then carried the other
15 columns as schematic cells, precharges and amplifiers and took SAEG from
the schematic sense gate. The slice configuration judges its rows on drawn
blocks alone. ``andret`` ended SIGNOFF PASS in the same run.

Fix: the other 15 columns are instances of the drawn ``andret_column``,
written through the same two rows from a data driver of their own, and SAEG
comes from an sg13g2_inv_2 and an sg13g2_inv_8, the sense gate's output
stage, with PCHB and WDEN through an inv_4 as in the control block. Design
runs at tt, ss_cold and ff_hot (extracted) read both words with 79.8, 76.3
and 83.0 mV of input and a window of 1.47 to 1.48 ns.


25 Storage-node islands coupling across a 0.24 um gap
=====================================================

The dense bit cell was first drawn at the planned 3.24 x 3.64 um, with each
storage node on its own Metal5 island (the MIM's bottom plate) and 0.24 um
of space between the islands of neighbouring rows. Magic extracted 0.62 to
0.67 fF between neighbouring islands, about three times the 0.22 fF that a
hand estimate of the facing edges gives. In a transient on the extracted
column at tt with sn6 and sn8 stepped from 0 to 1.2 V and sn7 floating at
zero, sn7 rose by 155 mV, far past the 80 mV zero budget.

Fix: a grounded Metal5 strip, 0.2 um wide and tied down by Via4, runs on the
edge between the islands of neighbouring rows, and the cell grows to 3.24 x
4.08 um (13.2 um2) to keep the wide-Metal5 space on both sides of it. The
same transient gives 6.4 mV. Islands of the same row face each other across
the column edge (0.71 fF each), but every column of a row is written in the
same cycle, so that coupling only adds to C_SN.

26 Row at one cell height
=========================

``andret_row`` was drawn at one cell height (4.08 um), so that the two rows of
a pair would stack rather than stand side by side. The four gate-contact
tracks collapsed to 0.15 um apart, and the kit's deck reported 44 rule
groups, the first NW.c1 and NW.d1 (0.62 um of well around thick-oxide
diffusion), Act.c and Gat.b1. LVS shorted every port to the substrate. The
stack needs 0.75 + 1.50 + 0.35 + 1.46 + 0.35 + 1.00 + 0.62 = 6.03 um from
the NMOS row to the PMOS row's clearance, and even minimum fingers need
4.13 um, so the thick-oxide gates and their contact tracks set the height.

Fix: the row stays two cell heights tall (8.16 um), and the two rows of a
pair stand side by side, the outer row's wordlines crossing the inner row on
Metal4 0.31 um from its RWL.

27 Drawn sense amplifier with an unbalanced reference node
==========================================================

With its own layout key the sense amplifier's offset bench ran on its
extraction, and the 3-sigma bounds came out at -1.4 to +35.8 mV against
-27.0 to +24.8 mV on the schematic (30 samples at tt, design runs). The
amplifier's VREFL carried 6.70 fF of wiring against 2.96 fF on RBL, mostly
the TopMetal1 strap from the local MIM's top plate to the input gate. The
bench feeds RBL through a copy of the reference network, so the extra
capacitance on one side moved the trip point. Adding 3.74 fF to RBL in a copy
of the bench brought the bounds to -21.9 to +15.2 mV.

Fix: the reference PMOS moved up beside the VREFL spine, so the long strap
is gone, the top plate reaches the spine through a short TopMetal1 lead and
Metal5, and RBL carries a mirror of that Metal5 and a Metal4 dummy sized by
extraction. RBL and VREFL now carry 4.871 and 4.870 fF of wiring, and the
bench gives -23.9 to +21.1 mV (design run at tt, extracted). The sense
enable was later moved onto one track (note 30), which left the two inputs
at 4.874 and 4.869 fF.

28 Row-driver fault shorting the supplies in the array
======================================================

The planted fault that puts the row's WWL driver source on VDD cuts the VPP
rail and straps the cut to VDD on Metal2. Rebased onto the redrawn row, it
passed LVS on the row alone but shorted VDD to VPP in the array, because its
strap ran along the row's edge into the mirrored neighbour's via pads.

Fix: the strap runs 0.6 um inside the row's edge, and the patch was checked
with LVS on the row and on the array.

29 Array larger than a latch array
==================================

The array as first drawn by ``layout/array_layout.py`` was 116.31 x 137.44
um (15,986 um2). With the control block placed in the free corner above the
predecoders, that is also the macro's size, against 14,515 um2 for a latch
array of the kit's smallest latch, so the area goal of ``signoff/array.toml``
was missed by 10%. The two rows of a pair stood side by side with a 5.2 um
channel for their ten buses, and the replica's periphery (9.6 x 7.85 um) sat
under the replica column, reaching 6.36 um past it.

Fix: the replica's periphery stands on its precharge in the strip above the
replica column, beside the sense tier, with its active cells moved to rows 14
and 15 next to it. The row buses run on Metal5 over the outer row's left
end, and RDEN reaches the replica on Metal3 between the top row and the
precharge rail rather than under the cores. The array is 104.10 x 136.81 um
(14,242 um2), and the control block's corner is 46.8 x 48.4 um.

30 Macro power over its limit with the array drawn
===================================================

With the macro's benches on the extracted array, the power bench at tt gave
202.0 uW in the SAE-pin mode and 206.2 uW in the self-timed mode, over the
200 uW of the ``power`` and ``selftimed_power`` rows (fresh clone of commit
e253b92, ``signoff run``, extracted array). The estimates of the first cut
had given the predecoder outputs 12 fF each, the strobes 12 fF and the sense
enable about 100 fF. Drawn, the ten row buses ran side by side at 0.5 um
pitch, so each predecoder output extracted to 37 to 53 fF and RDEN and WREN
to 87 and 102 fF (39 fF of it between the two). The amplifier's sense enable
ran on two Metal3 tracks from edge to edge, and SAEG extracted to 186 fF.
The wires from the control block in the array's corner to the write drivers
are estimated at 110 um each, against 30 um before the floor plan was known.

Fix: the buses stand about 1 um apart and 0.84 um from the supply straps,
RDEN and WREN 21 um apart, and each PB bus stops at the last row it serves.
The predecoder outputs now extract to 21 to 28 fF and RDEN and WREN to 70 and
63 fF. The sense enable runs on one track on the amplifier's axis and splits
into the two symmetric tracks only beside the local MIM, so SAEG extracts to
116 fF, with SAE's coupling into RBL and VREFL still within 0.02 fF of each
other. The power bench then gave 190.5 and 194.3 uW (design run at tt on
commit d8a04c2, extracted array).

31 Kit PCell library racing itself in the planted faults' builds
=================================================================

The fresh-clone ``.ci/run`` of commit d8a04c2 ended SIGNOFF FAIL for
``andret``: every row was met, but the ``row_driver_on_vdd`` fault's build
failed with "No such file or directory: '/tmp/bondpad_code_pre.py'" from the
kit's PCell library, so the fault counted as no catch. The three
configurations run side by side, and the planted faults of each rebuild the
layouts at the same time. The kit's library writes a preprocessed copy of a
PCell module into the temporary folder under a fixed name, loads it and
deletes it, so one KLayout process can delete the copy that another is about
to load. The landing CI of commit a366909 had also ended SIGNOFF FAIL for
``andret`` after the last session, with its cause not in the part of the log
that was printed. Its faults' builds drew layouts side by side with the
slice's in the same way, but that log was not seen, so its cause is not
known.

Fix: the Makefile gives every KLayout process that draws a block a
temporary folder of its own (TMPDIR), and prints the checks that did not pass
and every verdict after the configurations' logs, so the end of the CI log
shows the cause of a failure.
