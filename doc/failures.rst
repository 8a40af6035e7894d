=====================
Andret design failures
=====================

Each design failure met while building the macro is noted below with its
cause and fix. Every note says which simulation showed it. Every figure
below comes from schematic netlists simulated in ngspice; none comes from the
model or an extracted layout.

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
