================
Andret crossings
================

The corners of ``signoff/andret.limits.toml`` hold process, supply and
temperature together. The ranges also allow their crossings, and each block's
shortest bench was run once at each of them with ``make crossings``, outside
CI, on 2026-12-25 with the circuits and benches of commit 0549715. The
crossings are the extra corners of
``benches/crossings.toml``; each run is ``signoff sim`` of one bench at one
crossing, and its log is kept in ``build/crossings/``. Every figure below
comes from that run, with ``andret_column`` and ``andret_row`` extracted from
their drawn layout and the rest of the slice as schematic. Each is judged
against the limit of the row that the same figure serves at the regular
corners. No crossing failed, so none became a row of its own.

1 Conditions
============

The crossings are listed in the following table. R and C are the kit's
resistor and MIM corners; an empty cell means typical.

=========================  ====  =======  =========  =======  ======  ==============================
Crossing                   MOS   VDD (V)  Temp (C)   VPP (V)  R, C    Benches
=========================  ====  =======  =========  =======  ======  ==============================
slow_hot                   ss    1.08     125        3.0      wcs     read, write
fast_cold                  ff    1.32     -40        3.6      bcs     read, write, power-up
fast_hot_low_vpp30         ff    1.08     125        3.0      bcs     retention, read
fast_hot_low_vpp36         ff    1.08     125        3.6      bcs     retention, read
fast_hot_passives_slow     ff    1.32     125        3.6      wcs     retention, read
slow_cold_passives_fast    ss    1.08     -40        3.0      bcs     read, write
hardest_write              ss    1.32     -40        3.0      wcs     write
shifter_cold               sf    1.08     -40        3.6               write, power-up
shifter_hot                sf    1.08     125        3.6               write, power-up
=========================  ====  =======  =========  =======  ======  ==============================

2 Read
======

The read deck on the slice gives access time, CLK to Q, the zero's margins at
the sense edge and at the amplifier's inputs, the sense window, the strobe
ratio and the write bitline's move at a write-to-read change. The results
are given in the following table; the limits are those of ``read_access``
(4 ns), ``sense_input`` (59 mV), ``sense_window`` (1.5 ns), ``strobe_ratio``
(1.3) and ``wbl_release`` (50 mV).

=========================  ===========  =============  =========  ==========  ===========  =====  ========  ======
Crossing                   access (ns)  CLK to Q (ns)  zero (mV)  input (mV)  window (ns)  ratio  WBL (mV)  result
=========================  ===========  =============  =========  ==========  ===========  =====  ========  ======
slow_hot                   2.41         3.85           156        80.0        1.84         1.72   0.77      pass
fast_cold                  2.74         3.34           153        86.0        2.52         1.71   1.19      pass
fast_hot_low_vpp30         2.61         3.54           136        93.3        2.27         1.71   0.62      pass
fast_hot_low_vpp36         2.61         3.54           136        93.3        2.27         1.71   0.66      pass
fast_hot_passives_slow     2.71         3.38           118        68.6        2.48         1.71   0.76      pass
slow_cold_passives_fast    2.44         3.89           170        84.5        1.84         1.78   1.55      pass
=========================  ===========  =============  =========  ==========  ===========  =====  ========  ======

The smallest input differential, 68.6 mV, is at fast MOS and hot with the
slow MIM, where the larger local MIM holds the amplifier's reference up
against SAE's kick while RBL moves. It is 9.6 mV above the 59 mV of the 30 mV margin and the
amplifier's 29 mV offset at 3 sigma. With the first cut's 25 fF local MIM
this crossing gave 64.4 mV, and 67.7 mV once the latch was widened, which
led to the present 3.0 x 3.0 um MIM (``doc/failures.rst``, note 13).

3 Retention
===========

The retention deck runs its three 10 us holds with WBL opposite the stored
value. The results are given in the following table; reads must have no
error (``retention``), the input differential must reach 59 mV
(``sense_input_hold``) and the zero's peak storage node while RWL is high
must stay 50 mV below MR's threshold less 51 mV (``zero_kick``).

=========================  ======  ==============  ==============  ================  ===============  ==========  ======
Crossing                   errors  one droop (mV)  zero rise (mV)  kick margin (mV)  MR thresh. (mV)  input (mV)  result
=========================  ======  ==============  ==============  ================  ===============  ==========  ======
fast_hot_low_vpp30         0       26.9            39.0            180               239              98.5        pass
fast_hot_low_vpp36         0       24.8            47.3            184               239              98.6        pass
fast_hot_passives_slow     0       60.5            41.1            174               233              77.6        pass
=========================  ======  ==============  ==============  ================  ===============  ==========  ======

The one droops least at 1.08 V (25 to 27 mV, against 60.5 mV at 1.32 V), since
MR's gate current falls steeply with the stored level, so fast and hot at low
supply is not the shortest retention of a one here. The zero rises more with
the 3.6 V boost than with 3.0 V (47.3 against 39.0 mV).

4 Write
=======

The write deck writes a one over a zero and gives the distance of the stored
one from VDD 3 ns after WWL rises through half its peak, against the 60 mV
of ``write_one_settle``. The results are given in the following table.

=========================  ============  ==============  ======
Crossing                   WWL peak (V)  one short (mV)  result
=========================  ============  ==============  ======
slow_hot                   3.00          0.476           pass
fast_cold                  3.63          0.001           pass
slow_cold_passives_fast    3.03          0.003           pass
hardest_write              3.03          0.056           pass
shifter_cold               3.63          0.001           pass
shifter_hot                3.64          0.027           pass
=========================  ============  ==============  ======

At the hardest write (ss, -40 C, VDD 1.32 V, VPP 3.0 V), where the boost
leaves the write transistor the least overdrive against the largest swing,
the one lands within 0.06 mV of VDD.

5 Power-up
==========

The power-up deck brings either supply up first, 200 ns before the other,
then writes and reads a one and a zero. The highest WWL is taken from the
first clock on, with both supplies up, and not during the ramps. The results
are given in the following table, against the 100 mV of
``powerup_wordlines`` and the no-error of ``powerup_access``. Each figure is
the worse of the two supply orders.

=========================  ================  ===========  ======
Crossing                   highest WWL (mV)  read errors  result
=========================  ================  ===========  ======
fast_cold                  2.41              0            pass
shifter_cold               1.37              0            pass
shifter_hot                1.95              0            pass
=========================  ================  ===========  ======
