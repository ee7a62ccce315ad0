Transient window
================

The whole converter is checked for robust transient runs on a 45-cycle window of ``benches/conv_selftest.sp``. The window covers power-down, the 20-cycle wake-up and the first 23 cycles of the first self-test conversion, where the earlier stops occurred. ``tools/window.py`` writes one copy of the deck for each variant into ``build/window``, with the stop time cut to 45 us, the largest step and the clock edges replaced, and the measurements dropped. It then runs every copy through ``signoff sim`` at the typical corner and reads ngspice's ``rusage all`` from each log. The variants are not CI benches. The target fails if any variant stops.

The window is run with::

    make window

Each largest step (20, 50 and 100 ns) is run with both clock forms. A segmented edge is the 5 ns edge built from ten linear segments that every converter bench uses, and a single ramp is one 5 ns linear edge.

Results
-------

Schematic with estimated wire loads, ``make window`` at tt on the committed netlists (d_cosim delay 100 ps, sequencer precision 1 ns), two variants at a time while other simulations shared the machine. CPU seconds are ngspice's total analysis time, and the counts cover the run up to its end or its stop.

======================  =========  =====  ===============  ===============  =================
Variant                 Completed  CPU s  Accepted points  Rejected points  Newton iterations
======================  =========  =====  ===============  ===============  =================
window_ramp_20n         no         118    17353            6635             178210
window_ramp_50n         yes        140    20098            7979             106659
window_ramp_100n        yes        141    19857            7999             106174
window_segmented_20n    yes        147    23674            7560             108200
window_segmented_50n    yes        147    22740            7538             106811
window_segmented_100n   no         127    18827            6284             179988
======================  =========  =====  ===============  ===============  =================

``window_ramp_20n`` stopped at 37.5013 us and ``window_segmented_100n`` at 38.000 us, both with "timestep too small, cause unrecorded". The segmented 20 ns variant is the committed deck cut to 45 cycles. Alone on the machine it took 155 CPU seconds, that is 526 accepted and 168 rejected points and 2,404 Newton iterations a cycle.

Where the stops are
-------------------

Every stop seen on this window and on the converter benches falls in one of two places:

- Between 1.3 and 2.2 ns into a single-ramp clock edge, where the pin passes the switching point of the clock gate. This stopped ``conv_full`` at tt at 731.5 us, ``conv_selftest`` at fast at 54.50 us and ``wakeup`` at slow at 37.0017 us, all with single-ramp edges.
- Exactly on the first corner of a falling clock edge, after a run of largest steps, with the pin at VDD and the logic idle. The 100 ns segmented variant stops there at 38.000 us.

In both places Newton fails at every step down to the minimum, and no node is named. The ten-segment edges avoid the first kind at 20 ns, because the breakpoints of the segments keep every step across the gate threshold at 0.5 ns.

Changes that did not remove the stops
-------------------------------------

Each was run on the window or on the bench named, at the corner given.

================================================  ==============================================================
Change                                            Result
================================================  ==============================================================
d_cosim delay 2 ns in place of 100 ps             ramp 20, 50, 100 ns and segmented 20, 100 ns complete at tt,
                                                  segmented 50 ns stops at 38.000 us, ``conv_selftest`` with
                                                  single ramps stops at fast, ``wakeup`` at slow, ``conv_full``
                                                  at tt
sequencer precision 1 ps                          segmented 100 ns completes, ramp 100 ns stops at 36.000 us
                                                  after an Icarus time reversal at 24.0027 us
100 fF at CLK, segmented 50 ns, 2 ns delay        completes
200 fF at CLK, ``conv_selftest`` at fast,         stops at 59.50 us, 2.2 ns into a rising edge
single ramps, 2 ns delay
transient iteration limit itl4 = 40               the same points and iterations, so the rejected points are
                                                  rejected for truncation error, not for Newton failures
method=trap, segmented 20 ns                      stops at 12.01 us
method=trap, single ramp 20 ns                    completes with 344 accepted and 128 rejected points a cycle,
                                                  against 526 and 168 with gear, but not robust (row above)
================================================  ==============================================================


The 2 ns delay has a reason of its own. The logic sees an input only when the analog time passes its next whole nanosecond, so its outputs come dated up to one accepted step in the past, and with a delay shorter than that age d_cosim sets a breakpoint behind the accepted point and the step is taken again. The runs above show that this is not the cause of the stops, so the delay stays at 100 ps.

Cost
----

The cost of a conversion was attacked three times, and each attempt is withdrawn. Two-stage delay chains loaded with MIM capacitors cut ``clockgen`` from 92 to 76 MOS but overlapped p1d and p2d at wake-up at slow. Single-ramp clock edges cut the accepted points from 526 to 468 a cycle while the rejected points rose to 179, and they stop runs as shown above. Trapezoidal integration (``method=trap`` in the window decks, run with ``signoff sim`` on a configuration that includes the project's) cut the accepted points by a third with single ramps but stopped the segmented window at 12.01 us. About 85 % of the time points fall in the 40 ns after each clock edge, at the pin crossing, at the p2d to p1e change with the comparator and at the p1d rise, so a real saving needs fewer switching events and devices in those windows.

