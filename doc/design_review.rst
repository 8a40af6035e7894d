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
R2     Kickback of 16 sense amplifiers sags the shared        breaks function    A kit ``cap_cmim`` of at least 25 fF on every sense          ``pattern`` prints ``vref_sag_mv``; ``read`` and
       VREF (1 kohm source) by more than the read margin.                        amplifier's VREF input.                                      ``retention`` print the sense margins. The slice carries
                                                                                                                                              the 15 other sense amplifiers on VREF.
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
R7     The mismatch row ran the full hold on the slice for    breaks a row and   ``column_mc`` reads the column only, each SN started from    Row ``column_mismatch``; CI wall time recorded.
       every sample, over CI's time, and the droop budget     CI                 the post-hold level measured on the slice at the sample's
       could not absorb a 3-sigma write transistor.                              corner; droop budgets tightened.
R8     One WBL cannot be held opposite both a one and a       breaks a row       Separate holds for each data value, each judging only the    ``retention`` bench, three holds.
       zero in one hold.                                                         cell under test.
R9     Refresh was set from retention at typical, and the     breaks function    Refresh at half the shortest model retention over all        Corner ``fs_hot`` runs ``pattern``. The model and refresh
       fast, hot, low-VDD, high-VPP crossing was in no                           corners; corner ``fs_hot`` added.                            rows are not built yet and stand in ``signoff/pending``.
       corner.
R10    The strobe delay was sized at the fast corner only,    risk               Strobe from a replica of the register and predecoder path,   ``pattern`` prints ``rwl_unselected_mv`` and
       so a stale address can glitch an unselected                               at least 1.3 times that path at every corner.                ``wwl_unselected_mv`` at every corner.
       wordline at slow corners.
R11    One C_SN and one coupling step in the model miss the   breaks a row       The model integrates tables of dV/dt against SN for each     Row ``model_droop``, not built yet, in ``signoff/pending``.
       droop row by 30 to 75 mV.                                                 WBL level and a step for each stored level.
=====  =====================================================  =================  ===========================================================  ==========================================================

2 Second review
===============

A second reading of the plan and the specification raised three cases. They
were checked against the design as built; the table gives the outcome.

=====  =====================================================  =================  ===========================================================  ==========================================================
No.    Failing case                                           Severity           Outcome                                                      Covered by
=====  =====================================================  =================  ===========================================================  ==========================================================
S1     The refresh controller has no rule for user            breaks function    Not built yet. The controller must hold a ready output low   ``signoff/pending`` rows of the refresh controller.
       accesses, so a write-back can restore old data over                       for the two consecutive cycles of a refresh (read, then
       a user write, and a refresh read replaces Q.                              write-back) and keep user read data in its own register.
S2     Refresh at half the nominal model retention is too     breaks function    Not built yet. The model's retention must use the 3-sigma    ``signoff/pending`` rows of the model and refresh
       slow for a 3-sigma leaky write transistor.                                write-transistor leakage, and the refresh interval,          controller.
                                                                                 including any wait for user accesses, is capped at the
                                                                                 10 us hold that the retention and mismatch rows cover.
S3     Slice and column benches could fire SAE at a bench     breaks a row       Fixed. The slice contains the real control block,            Own row ``sense_window`` (``read.window_ns`` at ss_cold,
       time while RWL follows CLK through the control                            predecoders and the other columns' periphery as loads, so    -40 and 125 C); ``column_mc`` prints the window it used.
       block, so their sense window differs from the                             its RWL-to-SAEG window is the macro's. ``column_mc``
       macro's.                                                                  measures CLK to RWL and RWL to SAEG on the slice for each
                                                                                 sample and fires the column's SAE with that window.
=====  =====================================================  =================  ===========================================================  ==========================================================
