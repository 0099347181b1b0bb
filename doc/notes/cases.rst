============
Review cases
============

1. Design
=========

The fault cases of the design review run as whole-channel transients of
the schematic ring with its extracted wire loads, the other blocks as
schematics and the sequencer in Icarus through d_cosim, as in the channel's
other benches. Each deck resets the channel, lets the start-up calibration
run and then plays its cases one after the other, each followed by a
conversion that must give a good code. ``benches/cases.py`` matches the
logged results to the starts in order and prints every expectation as met
or missed. An expectation is ``good`` (an unflagged result of its mode) or
``flagged`` (an overrange result). A result before its start, of the wrong
mode or flag, a start left without a result and a result left over are
each a miss. ``cases_stop`` also holds every K that its calibrations logged
within two codes of each other. ``make review-cases`` runs the three decks
at tt and ss_hot, six runs at a time.

2. Cases
========

The table below lists the cases with their starts (ns) and expectations.

==============  ======  ================================================  ==============
Deck            Start   Case                                              Expected
==============  ======  ================================================  ==============
``cases``       150     mode F start with no stop                         flagged F
``cases``       240     0.5 ns after it                                   good F
``cases``       300     reset 5 ns into a mode F conversion               no result
``cases``       470     0.5 ns after the calibration that follows         good F
``cases``       520     1.49 ns                                           good F
``cases``       560     0.5 ns, 40 ns after the last start                good F
``cases``       620     1.5 ns, range changed 2 ns after its start        good F
``cases``       830     2 ns after the calibration for mode W             good W
``cases``       890     mode W start with no stop                         flagged W
``cases``       1140    2 ns, 250 ns after the last start                 good W
``cases_slot``  200     199.5 ns                                          good W
``cases_slot``  450     2 ns, 250 ns after the last start                 good W
``cases_slot``  500     stop 0.4 ns before the start, no other stop       flagged W
``cases_slot``  750     2 ns, 250 ns after the last start                 good W
``cases_stop``  14      a start and a stop every 3 ns up to 71 ns,        no result
                        through the first calibration (arm window of
                        its first conversion 37.5 to 42.5 ns)
``cases_stop``  200     a stop with no start                              no result
``cases_stop``  250     2 ns                                              good W
``cases_stop``  300     1 ns                                              good W
``cases_stop``  350     100 ns, range changed 50 ns after the start       good W
``cases_stop``  710     mode F stop 0.4 ns before the start, no other     flagged F
                        stop
``cases_stop``  770     0.5 ns                                            good F
==============  ======  ================================================  ==============

In ``cases`` the ring is started with six taps high, as an unknown
power-up state, and the reset at 10 ns must clear it.

3. Results
==========

The table below gives the runs of ``make review-cases`` (or of one of its
benches through ``signoff sim``) with the cases met, the analysis time of
one core and the deck's commit. Up to eleven other whole-channel runs
shared the eight cores and the memory, so the times are long. Each run
logs its results and calibrations in ``run.log`` in its folder.

==============  ======  ========  =========  ========  ==========================================
Deck            Corner  Commit    Met        Time (s)  Notes
==============  ======  ========  =========  ========  ==========================================
``cases``       tt      37b5ff1   6 of 9     4586      timeline before 2f2fe3b, see below
``cases``       tt      2f2fe3b   9 of 9     5889
``cases``       ss_hot  37b5ff1   not run              killed for memory (channel note, entry 10)
``cases_slot``  tt      37b5ff1   2 of 4               stopped at the 120-minute limit after L and N
``cases_slot``  tt      37b5ff1   2 of 4               run again, L and N met again, unfinished
``cases_slot``  ss_hot  37b5ff1   4 of 4     7148
``cases_stop``  tt      37b5ff1   6 of 6     5199      K 101 and 101
``cases_stop``  ss_hot  2f2fe3b   6 of 6     3080      K 100 and 100
==============  ======  ========  =========  ========  ==========================================

The next table gives the codes of the U1 to U4 cases.

==============  ===============================  ====================  ====================
Deck            Case                             tt                    ss_hot
==============  ===============================  ====================  ====================
``cases_slot``  L, 199.5 ns                      22902                 16114
``cases_slot``  N, 2 ns 250 ns after L           284                   211
``cases_slot``  S, early stop in mode W          not reached           flagged
``cases_slot``  G, 2 ns 250 ns after S           not reached           211
``cases_stop``  K after the starts through the   101 (101 after the    100 (100 after the
                first calibration                range change)         range change)
``cases_stop``  G1, 2 ns after the stray stop    284                   211
``cases_stop``  G2, 1 ns                         169                   130
``cases_stop``  R, 100 ns with a range change    11507                 8102
``cases_stop``  E, early stop in mode F          flagged               flagged
``cases_stop``  F, 0.5 ns                        68                    51
==============  ===============================  ====================  ====================

The second run of ``cases_slot`` at tt logged L and N again and was still
running when the session that made these runs ended, so S and G were not
reached at tt. The early mode W stop is covered there at ss_hot only, and
the early stop at tt by the mode F case of ``cases_stop``.

No stop without its start was taken, no user edge reached a calibration
conversion, and every 199.5 ns input gave its code. In the first run of
``cases`` the calibration for mode W ended 802.5 ns after power-up, later
than the start at 800 ns of the timeline then, which ``cal_hold``
therefore held off, and no result of the start at 1110 ns was logged
before the run ended at 1220 ns. The flagged result of the start with no
stop came at 1162.6 ns and was matched to the first of the three, so all
three were missed. The
serial arithmetic of the re-clocked sequencer holds each calibration
result for eight ``clk`` cycles and each mode W result until about 50 ns
after its ``done``, which the timeline of 2f2fe3b allows for.
``cases_stop`` at ss_hot was first started on the timeline of 37b5ff1,
whose mode F calibration would have ended after the early stop's start at
680 ns, and that run was killed for memory before it got there.

4. The same cases on d4b799e
============================

``cases_stop`` (deck of 37b5ff1) was also run at tt on d4b799e, the
revision before the repairs of section 6 of the design review. It met none
of its six expectations (1389 s of one core). The burst of starts through
the first calibration gave K = 44 against 102 after the range change, the
two conversions after the stray stop gave no result, the 100 ns input with
the range change came out flagged, and the early mode F stop left no
result (channel note, entry 13). ``cases_slot`` on d4b799e was stopped
unfinished to free the cores.
