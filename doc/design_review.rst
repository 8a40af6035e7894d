=============================
Andret design review findings
=============================

1 Plan review
=============

The plan was reviewed before design work by reading the requirements, the
plan, the locked limits and the kit's model cards. No simulation was run for
the review itself. Each finding below was fixed in the plan, and the table
names the bench or row of ``signoff/andret.toml`` that now covers it. The
figures in the failing cases are the review's hand estimates, not simulation
results.

=====  =====================================================  =================  ===========================================================  ==========================================================
No.    Failing case                                           Severity           Fix                                                          Covered by
=====  =====================================================  =================  ===========================================================  ==========================================================
R1     Ungated SAE fires all 16 sense amplifiers on write     breaks function    SAE is gated with the registered read (RE and not WE) into   ``pattern`` bench: Q is judged at the end of every cycle,
       and idle cycles, and Q is overwritten with zeros.                         SAEG inside ``andret_control``.                              so a change in a write, idle or WE-and-RE cycle is a bit
                                                                                                                                              error (rows ``pattern_typical`` and ``pattern``).
R2     Kickback of 16 sense amplifiers sags the shared VREF   breaks function    A kit ``cap_cmim`` behind about 20 kohm on every sense       ``pattern`` prints ``vref_sag_mv``, with no bit error at
       (1 kohm source) by more than the read margin.                             amplifier's VREF input: 25 fF in the first cut, 14 fF (3.0   any corner; ``read`` and ``retention`` print the sense
                                                                                 x 3.0 um) since the amplifier was resized for offset         margins at the amplifier's own inputs (rows
                                                                                 (doc/failures.rst, note 13). With the larger pair and        ``sense_input``, ``sense_input_slow``,
                                                                                 smaller MIM the sag at SAE rose from 47 to 113 mV at ff_hot  ``sense_input_hold``). The slice carries the 15 other
                                                                                 (CI runs of 7645b08 and ece5fe2); each amplifier sees it     sense amplifiers on VREF.
                                                                                 only through its isolation.
R3     A fixed SAE time makes access time the bench's own     breaks a row       One SAE delay for every corner; each timed read follows a    ``read`` bench (row ``read_access``), with ``one_margin_mv``
       number, and a read of unchanged data gives Q no                           read of the opposite data.                                   and ``zero_margin_mv`` printed.
       edge to measure.
R4     The worst zero read (risen during a hot hold, 15       risk               A third hold: the zero under test among 15 ones with WBL     ``retention`` bench, first hold (``zero_among_ones``).
       leaking ones on its bitline, longest window) was in                       high.
       no bench.
R5     Rising RWL kicks a stored zero's SN through MR's       breaks a row       Zero-kick budget: the zero's peak SN while RWL is high       ``retention`` prints ``zero_peak_mv`` and
       gate-drain overlap up to MR's threshold at ff_hot.                        stays 50 mV below MR's threshold less 3 sigma; MR's length   ``zero_among_ones_peak_mv``.
                                                                                 is chosen for it.
R6     MR's gate tunnelling current was ignored as the        risk               Retention budget with the gate current as the main loss of   ``retention`` prints ``one_droop_mv``.
       main loss of a stored one.                                                a one.
R7     The mismatch row ran the full hold on the slice for    breaks a row and   ``column_mc`` holds and reads columns alone, not the slice.  Row ``column_mismatch``. CI CPU time recorded.
       every sample, over CI's time, and the droop budget     CI                 Since B4 (section 4) each cell is written, held 10 us and
       could not absorb a 3-sigma write transistor.                              read in one column deck, with SAEG at an edge of the
                                                                                 macro's sense window. Droop budgets tightened.
R8     One WBL cannot be held opposite both a one and a       breaks a row       Separate holds for each data value, each judging only the    ``retention`` bench, three holds.
       zero in one hold.                                                         cell under test.
R9     Refresh was set from retention at typical, and the     breaks function    Refresh at half the shortest model retention over all        Corner ``fs_hot`` runs ``pattern``; own row
       fast, hot, low-VDD, high-VPP crossing was in no                           corners; corner ``fs_hot`` added. The controller's P is 9.6  ``refresh_margin`` (``model.refresh_margin_us`` at ff_hot
       corner.                                                                   us (480 cycles), and the model's retention with 3-sigma      and fs_hot); ``refresh_bench``.
                                                                                 leakage is at least 200 us at every corner.
R10    The strobe delay was sized at the fast corner only,    risk               Strobe from a replica of the register and predecoder path,   ``pattern`` prints ``rwl_unselected_mv`` and
       so a stale address can glitch an unselected                               at least 1.3 times that path at every corner.                ``wwl_unselected_mv`` at every corner; own rows
       wordline at slow corners.                                                                                                              ``strobe_ratio`` and ``strobe_ratio_slow`` (A2).
R11    One C_SN and one coupling step in the model miss the   breaks a row       The model integrates tables of dV/dt against SN for each     Row ``model_droop`` at every corner (``model`` bench, at
       droop row by 30 to 75 mV.                                                 WBL level and a step for each stored level, with the         most 1.32 mV in the CI run).
                                                                                 bitline and neighbour coupling measured on the extracted
                                                                                 column (doc/failures.rst, note 10).
=====  =====================================================  =================  ===========================================================  ==========================================================

2 Second review
===============

A second reading of the plan and the specification raised three cases. They
were checked against the design as built; the table gives the outcome.

=====  =====================================================  =================  ===========================================================  ==========================================================
No.    Failing case                                           Severity           Outcome                                                      Covered by
=====  =====================================================  =================  ===========================================================  ==========================================================
S1     The refresh controller has no rule for user accesses,  breaks function    Built. ``rtl/andret_refresh.sv`` holds ``ready`` low for     Row ``refresh_bench`` (``tb/refresh_tb.sv``: seeded random
       so a write-back can restore old data over a user                          the two consecutive cycles of a refresh (read, then          traffic, every read checked, a user write asked for
       write, and a refresh read replaces Q.                                     write-back of the macro's Q through its multiplexer) and     between a refresh read and its write-back); row
                                                                                 keeps user read data in ``user_q``.                          ``refresh_reset``.
S2     Refresh at half the nominal model retention is too     breaks function    Built. The model bench computes retention with MW's leakage  Own row ``refresh_margin``; the interval monitor of
       slow for a 3-sigma leaky write transistor.                                at 3 sigma, and the controller writes every row back         ``tb/refresh_tb.sv`` (row ``refresh_bench``); the fault
                                                                                 exactly P = 9.6 us apart whatever the user does, below the   ``row_counter_wraps``.
                                                                                 10 us hold that the retention and mismatch rows cover.
S3     Slice and column benches could fire SAE at a bench     breaks a row       Fixed. The slice contains the real control block,            Own rows ``sense_window`` (at least 1.5 ns, ss_cold, -40
       time while RWL follows CLK through the control block,                     predecoders and the other columns' periphery as loads, so    and 125 C) and ``sense_window_long`` (at most 2.6 ns,
       so their sense window differs from the macro's.                           its RWL-to-SAEG window is the macro's. ``column_mc`` takes   other corners); ``column_mc`` prints the window it used.
                                                                                 SAEG at the edges that rows hold the macro's window to, 1.5
                                                                                 ns at ss_cold and 2.6 ns at ff_hot, and fails if a read's
                                                                                 window lies inside its edge.
=====  =====================================================  =================  ===========================================================  ==========================================================

3 Repairs after the first cut
=============================

A reading of the first cut's waveforms and CI run gave seven repairs, and a
review of the revised plan (simulation budget, crossings, layout, model and
refresh controller) gave five more findings. The table gives each case, the
fix and the run or row that covers it. The figures quoted come from the
``.ci/run`` named in the README's results section unless the entry says
otherwise.

=====  =====================================================  =================  ===========================================================  ==========================================================
No.    Failing case                                           Severity           Fix                                                          Covered by
=====  =====================================================  =================  ===========================================================  ==========================================================
A1     CI took 242 to 325 CPU-minutes, past the 120-minute    breaks CI          A 300 ns run of the pattern deck at tt (schematic, read      ``.ci/run`` prints its CPU time on its last lines; the
       limit on a 2-core machine.                                                with ngspice's rusage) gave 2,321 time points, 15% rejected  README's CPU table is taken from that run, bench by bench.
                                                                                 steps, 4.0 Newton iterations a point and 81% of the time in
                                                                                 device evaluation. The wordline masks became vectors in the
                                                                                 control section (5%), ``column_mc`` takes its hold levels
                                                                                 from the column alone and its sense window from a 30 ns
                                                                                 slice deck, and the retention holds allow 100 ns steps. The
                                                                                 trapezoidal rule, KLU and a 2 ns step limit in the pattern
                                                                                 bench each let it stop at some corner. KLU on the macro
                                                                                 decks with the inputs moved to the clock's fall kept every
                                                                                 corner (doc/failures.rst, note 12): the fresh-clone CI of
                                                                                 ece5fe2 took 192.0 CPU-minutes and 25.8 minutes on 8 cores.
                                                                                 In the CI run of f5ccce1, with the array drawn, the whole
                                                                                 run took 216.4 CPU-minutes and the pattern bench 24.2 a
                                                                                 corner against 20 (``bench_budgets`` in
                                                                                 ``signoff/pending``).
A2     The strobe replica's ratio to the register and         risk               The read deck swings every address bit (word 15 to 0) in a   Own rows ``strobe_ratio`` and ``strobe_ratio_slow``
       predecoder path (at least 1.3) was never measured.                        write cycle and prints CLK to WREN over CLK to the last      (``read.strobe_ratio``, at least 1.3, every corner).
                                                                                 predecoder output.
A3     The range crossings were not run.                      risk               ``make crossings`` runs each block's shortest bench at the   ``doc/crossings.rst``.
                                                                                 crossings of ``benches/crossings.toml``.
A4     The level shifter's power-up in either supply order    risk               A power-up deck on the macro brings either supply up first,  Own rows ``powerup_wordlines`` (at most 100 mV, from the
       had no bench.                                                             then writes and reads a one and a zero.                      first clock with both supplies up, not during the ramps)
                                                                                                                                              and ``powerup_access`` (no error), tt and ss_cold, both
                                                                                                                                              orders.
A5     ``access_ns`` runs from RWL, so it leaves out the      risk               The read deck prints CLK 50% to Q 50% (``clk_to_q_ns``) at   ``read`` bench at every corner.
       registers and the strobe, and is not what a user                          every corner beside ``access_ns``.
       compares with an SRAM.
A6     At a write-to-read change the data register moved      no timing margin   The data path is a master latch closed at CLK rise and a     Own rows ``wbl_release`` and ``wbl_release_slow``
       the write driver's data stack before WDEN turned the                      slave latch opened only by the driven WDEN line falling, so  (``read.wbl_excursion_mv``, at most 50 mV, every corner).
       driver off, and WBL fell by 0.46 V (schematic, tt).                       the data cannot move while the driver is on.
A7     The sense margin was printed at SAEG's 50% point,      risk               The benches print the differential at the amplifier's own    Own rows ``sense_input``, ``sense_input_slow``,
       outside the reference isolation and before the                            inputs when the latch outputs part by 10% of VDD. The        ``sense_input_hold`` (at least 59 mV, the 30 mV margin
       kickback.                                                                 amplifier alone had a 3-sigma offset of 57 mV, not 29 mV;    plus the 29 mV offset), ``column_input`` in
                                                                                 it was resized (pair 4.0/0.27 um, latch NMOS 8.0/0.25 um)    ``signoff/slice.toml``; ``column_mc`` prints ``input_mv``.
                                                                                 with a 3.0 x 3.0 um local MIM that keeps the zero's margin   The retention bench prints MR's threshold beside the
                                                                                 (doc/failures.rst, note 13).                                 zero's peak SN (row ``zero_kick``).
D1     Nothing compared the refresh period with the model's   breaks a row       The model bench reads ``PERIOD`` from the controller's RTL   Own row ``refresh_margin`` (``model.refresh_margin_us``, at
       retention, and a planted fault could not move a                           and prints retention / 2 - P. The circuit fault is aimed at  least 0 at ff_hot and fs_hot); the fault ``mw_thin_oxide``
       figure that the model takes from the same column.                         that margin, and the refresh bench checks every row's        (fails ``refresh_margin``); ``refresh_bench`` with its
                                                                                 interval against P.                                          interval monitor and the fault ``row_counter_wraps``.
D2     Under a layout fault only labelled nets can be         breaks a row       The column's top cell labels sn0 to sn15, rbl, wbl and       The layout fault ``turned_bit_cell`` in
       probed, so benches reaching inner nodes would stop.                       vrefl on metal, and SN and the local reference are ports of  ``signoff/slice.toml`` (fails ``lvs``).
                                                                                 the bit cell and the amplifier.
D3     The kit's mismatch coefficients give the pair a 29 mV  risk               Budgets use 3.9, 2.2 and 7.0 mV um for lv NMOS, lv PMOS and  Own row ``sense_offset`` (``sa_offset`` bench, 30 samples,
       3-sigma offset, the whole allowance before kickback.                      hv NMOS. The amplifier's own offset is measured by a         tt, both ends of mean +- 3 sigma); rows ``sense_input``
                                                                                 fixed-seed mismatch run of the amplifier alone and held to   and ``zero_kick`` above; ``column_mismatch``.
                                                                                 29 mV.
D4     The pattern bench had no lever on device evaluations   risk to CI         See A1. The pattern bench stays one deck.                    ``.ci/run`` CPU time; README CPU table.
       or time points.
D5     The hardest write (ss, -40 C, 1.32 V, 3.0 V) and the   risk               Added to the crossings. The strobe ratio and window at ss,   ``doc/crossings.rst``; rows ``strobe_ratio_slow`` and
       strobe and window at slow and hot were in no run.                         1.08 V, 125 C are also rows, on the read_access runs.        ``sense_window`` at ss_cold, 125 C.
=====  =====================================================  =================  ===========================================================  ==========================================================


4 Review of the built macro and of the self-timed mode
======================================================

A review of the built macro read its netlists, benches and controller and
ran cases beside them (B1 to B7). A review of the plan for the self-timed
mode and the dense core raised E1 to E5. The table gives each case, the fix
and the run or row that covers it. The figures in the failing cases are the
review's. The rows named are run by ``.ci/run``, whose run is named in the
README's results section.

=====  =====================================================  =================  ===========================================================  ==========================================================
No.    Failing case                                           Severity           Fix                                                          Covered by
=====  =====================================================  =================  ===========================================================  ==========================================================
B1     The mismatch bench put one sense amplifier on VREF     breaks a row       The column deck holds two whole columns and, on VREF and     Row ``column_mismatch`` (``column_mc``, 30 samples at
       behind 1 kohm and drove SAE with an inv_1. In the                         SAEG, the other 14 columns' amplifiers, each on its own      ff_hot and ss_cold); own row ``selftimed_spread``
       macro 16 amplifiers share VREF (113 mV of sag at                          bitline with a cell and a precharge, behind the control      (``spread``) and row ``column_input`` of the slice
       ff_hot in the pattern bench, about 13 mV with one)                        block's own sense gate (doc/failures.rst, notes 18 and 23).  configuration (``column_alone``) under the same loads.
       and SAEG comes from the control block's inv_8.                            The spread and column-alone benches carry the other 15
                                                                                 columns the same way.
B2     The slice's 15 load columns could only store zeros,    risk               Each load column of the slice has its own data input. The    Rows ``sense_input`` and ``sense_input_slow`` (worst of
       and no pattern word had more than 8 ones, so a one                        read deck's first read takes a zero beside 15 ones, and its  the three reads), ``pattern`` and ``pattern_typical``.
       read among 15 ones (the largest kick on VREF) was                         timed one is read in a word of ones. The pattern adds an
       never measured.                                                           all-ones and an all-zeros word (4 cycles).
B3     The pattern bench's highest unselected WWL was 187 mV  risk               Traced to each row's own read: RWL, 0.43 um from WWL on      Own row ``wwl_unselected`` (at most 250 mV, every corner,
       at ff_hot (134 mV at tt), untraced.                                       Metal3, lifts WWL past its 1.0/0.45 um hold-low NMOS for     ``pattern``).
                                                                                 about 0.15 ns. It costs a stored one about 5 uV a read, 1.3
                                                                                 mV over 10 us of reads. It is not mended in the drawn row,
                                                                                 because the dense core redraws the wordlines (note 16).
B4     The mismatch bench started every cell at cell 0's or   risk               Each cell is written, held 10 us with WBL opposite and read  Row ``column_mismatch``.
       cell 1's level from a separate deck, whose mismatch                       in the same deck and draw, so it starts from its own level.
       draw fell on other devices.
B5     The power bench stepped the address every two cycles,  risk to a row      Writes to word 0 and reads of word 15 alternate, so every    Row ``power``; own row ``selftimed_power``, from the
       and the VREF source current was not counted.                              address register and both predecoders switch each cycle.     same run of the power bench.
                                                                                 The VREF current is printed beside VDD and VPP. The data
                                                                                 latches lost their own enable buffers (note 22).
B6     A reset restarted the refresh schedule at row 0, so    breaks function    A power-on reset por_n alone clears the schedule, and rst_n  Rows ``refresh_bench`` (resets in every refresh phase,
       one reset in row 15's refresh read left row 15 18.6                       clears the user side only. PERIOD is checked at              por_n and rst_n in either order, every interval exactly P)
       us between write-backs. PERIOD was not checked.                           elaboration. ``refresh_margin`` is min(retention / 2, 10     and ``refresh_margin``; ``tests/period.test``.
                                                                                 us) - P (note 15).
B7     Documents disagreed with the design: the model tables  risk               ``make tables`` rewrites the tables and names its run. The   ``tests/results.test``, ``tests/model.test``,
       predated the amplifier's resizing, refresh_margin was                     model's figure is ``clk_to_q_ns``. The latch array uses      ``tests/flow.test``; README and datasheet.
       labelled extracted, two figures shared the name                           sg13g2_dlhrq_1, and the empty corner is left out. The flow
       access_ns, the latch array and area estimate were                         times the macro's clock path itself, and the clock-stop
       miscounted, and two figures named no run.                                 limit names its basis.
E1     A clock-running 10 us hold is 500 cycles, about 90     risk to CI         No clock-running hold in CI. The wordline bump was placed    Own row ``wwl_unselected``; note 16.
       CPU-minutes on the slice, and would see only row 0's                      by a short deck instead (B3).
       wordlines.
E2     A kit multiplexer in the SAE-pin path would cost       breaks a row       The choice is folded into the sense gate (an AND-OR-invert   Row ``read_access_stretch`` and every row rerun; own rows
       read_access_stretch its 0.07 ns, and an unregistered                      sized as the NAND2 it replaces), and SELF_TIMED is           ``selftimed_read``, ``selftimed_input``,
       SELF_TIMED changed in a read's low phase would fire                       registered at CLK rise.                                      ``selftimed_clk_to_q``, ``selftimed_spread``.
       SAE from a replica bitline already low.
E3     A replica wordline driven in either mode would         risk to a row      The replica wordline is gated by the registered SELF_TIMED,  Row ``power`` (SAE-pin mode); own row ``selftimed_power``;
       discharge the replica bitline on every read in the                        so the replica is idle in the SAE-pin mode.                  the read deck prints the idle replica wordline's peak.
       SAE-pin mode.
E4     PERIOD = 512 elaborated and gave P = 10.24 us, which   breaks a row       PERIOD x 20 ns at most 10 us, a multiple of 16 and at least  ``tests/period.test`` (512, 500, 32 and 16 fail); row
       every row passed.                                                         3 cycles a row, checked at elaboration.                      ``refresh_margin``.
E5     The dense core as planned does not tile (NBL.b), its   breaks a goal      The amplifiers stand in two tiers over each column pair,     Checks ``drc``, ``lvs`` and ``lef`` and the rule rows of
       area goals are low, and Metal5 islands 0.24 um apart                      6.48 um wide with their wells and tap rails running to both  ``signoff/array.toml`` (the whole array, kit deck and
       couple about 56 mV into a held zero.                                      edges, so abutted pairs share them. A grounded Metal5 strip  ``layout/rules.py``); rows ``retention``, ``zero_kick``
                                                                                 between the islands of neighbouring rows (cell 3.24 x 4.08   and ``model_droop`` on the extracted column; goals
                                                                                 um) brings the lift from 155 mV to 6.4 mV                    ``andret_array.area_um2`` and ``macro_area_um2``.
                                                                                 (doc/failures.rst, note 25). The area goal is a macro below
                                                                                 the latch array; the array is 14,242 um2 with the control
                                                                                 block in its corner (note 29).
=====  =====================================================  =================  ===========================================================  ==========================================================
