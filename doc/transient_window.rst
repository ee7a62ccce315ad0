Transient window
================

The whole converter is checked for robust transient runs on a 45-cycle window of ``benches/conv_selftest.sp``. The window covers power-down, the 20-cycle wake-up and the first 23 cycles of the first self-test conversion, where the earlier stops occurred. ``tools/window.py`` writes one copy of the deck for each variant into ``build/window``, with the stop time cut to 45 us, the largest step and the clock edges replaced, and the measurements dropped. It then runs every copy through ``signoff sim`` at the typical corner and reads ngspice's ``rusage all`` from each log. The variants are not CI benches. The target fails if any variant stops.

The window is run with::

    make window

Each largest step (20, 50 and 100 ns) is run with both clock forms. A segmented edge is the 5 ns edge built from ten linear segments that every converter bench uses, and a single ramp is one 5 ns linear edge.

Results
-------

Schematic of the blocks other than the first integrator, whose core (``ota1``, ``int1_sc``) is simulated from its extracted layout as in every bench, ``make window`` at tt on the committed netlists (d_cosim delay 100 ps, sequencer precision 1 ns), two variants at a time while other simulations shared the machine. CPU seconds are ngspice's total analysis time, and the counts cover the run up to its end or its stop.

======================  =========  =====  ===============  ===============  =================
Variant                 Completed  CPU s  Accepted points  Rejected points  Newton iterations
======================  =========  =====  ===============  ===============  =================
window_ramp_20n         yes        149    20789            7805             106084
window_ramp_50n         no         144    18931            7445             202748
window_ramp_100n        no         104    13231            5212             142640
window_segmented_20n    yes        152    23528            7413             107330
window_segmented_50n    yes        148    22591            7412             106062
window_segmented_100n   yes        153    22340            7428             105659
======================  =========  =====  ===============  ===============  =================

``window_ramp_50n`` stopped at 43.000 us and ``window_ramp_100n`` at 31.000 us, both with "timestep too small, cause unrecorded", both exactly on the first corner of a falling clock edge. The segmented 20 ns variant is the committed deck cut to 45 cycles, 523 accepted and 165 rejected points and 2,385 Newton iterations a cycle. Each run is deterministic: the same deck gives the same counts to the last point when it is run again.

An earlier run of the same target, recorded here before, stopped ``window_ramp_20n`` at 37.5013 us and ``window_segmented_100n`` at 38.000 us, and completed the two ramp variants that stop now. The segmented 100 ns window with the schematic first integrator in place of the extracted one (a scratch configuration without the ``layout`` keys) also completed, with 22768 accepted and 7752 rejected points, so the set of stopping variants moves with small changes of the netlist while the kind of stop stays.

Where the stops are
-------------------

Every stop seen on this window and on the converter benches falls in one of two places:

- Between 1.3 and 2.2 ns into a single-ramp clock edge, where the pin passes the switching point of the clock gate. This stopped ``conv_full`` at tt at 731.5 us, ``conv_selftest`` at fast at 54.50 us and ``wakeup`` at slow at 37.0017 us, all with single-ramp edges, and ``window_ramp_20n`` in the earlier run.
- Exactly on the first corner of a falling clock edge, which is also where the repeating clock source starts its period, after a run of largest steps, with the pin at VDD and the logic idle. ``window_ramp_50n``, ``window_ramp_100n`` and the earlier ``window_segmented_100n`` stop there.

The ten-segment edges avoid the first kind at 20 ns, because the breakpoints of the segments keep every step across the gate threshold at 0.5 ns.

What the stop on a corner is
----------------------------

The stop of ``window_ramp_100n`` at 31.000 us was taken apart with scratch copies of its deck (``build/work/window/x``), run with ngspice in the directory that ``signoff sim`` prepares. None of them is a bench. The results:

- ngspice 45 (``NIiter``) raises the iteration limit of a time point to 100 whatever itl4 says, so the run tries each step until iteration 101. The last point counts 1,212 iterations, twelve attempts of 101: the first step after the corner, then cuts by 8 down to the smallest step, 1e-11 of the largest (1e-18 s at 100 ns). The reported 1.25e-19 s is that smallest step cut once more. Every attempt from the first to the smallest runs to the limit.
- The Newton iterate is not a number. ``set ngdebug`` prints "non-convergence, node clk is nan" for each failed iteration, but only its first ten messages in a run, and the gmin stepping of the operating point spends all ten. With ``stop when time = 2n``, then ``set ngdebug`` and ``resume``, the run stops at the same 31.000 us and the ten messages come from the first failed iterations after the corner; later iterations are not reported. ngspice records no node for a NaN, which is why the stop reads "cause unrecorded". ``mdump`` after the stop shows NaN in 6,717 entries of the factored matrix. clk is the first node in the matrix that no source fixes, so the message names the first NaN, not necessarily its origin.
- The last accepted point, 31.000 us, is clean: all 1,124 unknowns (``save all``, written from 30.9 us on) are finite, and every node voltage lies between -0.1 and 1.3 V.
- ``stop when time = 31u`` halts the run on the corner, which is already a breakpoint, and an unchanged ``resume`` stops again at 31.000 us with the same NaN. This gives a clean comparison from one state. Holding the clock at VDD from there (``alter @vclk[pwl]``) lets the run go on, so the edge is needed. Changing ``rclk`` from 1 kohm to 10 ohm, 100 ohm or 1.1 kohm at that instant lets the run pass the edge and reach 31.3 us each time, and so does the 2 fF wire estimate at ``request1``, the output of the clock gate, raised to 2.2 fF. Raising the 10 fF load on DRDY, far from the clock, to 11 fF leaves the NaN and the stop as they were. A 10 % change at the clock gate is enough, a change elsewhere is not.
- The same change from the start of the run does not remove the stops: with ``rclk`` at 50 ohm in ``conv_selftest``, ``make window``'s six variants (run with ``tools/window.py`` into a scratch folder, three at a time while eight other simulations shared the machine) completed except ``window_ramp_50n``, which stopped at 36.000 us, again on a falling corner.

So the stop is a NaN that appears after the corner, with attempts that run to the limit at every step size, from a state whose values are all finite, and it goes away when the clock is held or an element at the clock gate is changed by 10 % at that instant. The NaN therefore comes from the clock gate at the pin (``xgate_p1``, ``xgate_n1`` and ``request1`` in ``clockgen``), but which device first produces it is not known. The elements on the pin are ``rclk``, the gates of ``xgate_p1`` and ``xgate_n1`` in ``clockgen`` (PSP, with internal gate nodes) and the input of the ``adc_bridge``, which loads no matrix entry.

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
transient iteration limit itl4 = 40               the same points and iterations: ngspice raises any limit
                                                  below 100 to 100, so itl4 = 40 changes nothing
method=trap, segmented 20 ns                      stops at 12.01 us
method=trap, single ramp 20 ns                    completes with 344 accepted and 128 rejected points a cycle,
                                                  against 526 and 168 with gear, but not robust (row above)
KLU in place of SPARSE (``.option klu``),         stops at 36.000 us, on a falling corner
ramp 100 ns
``rclk`` 50 ohm in place of 1 kohm, all six       ramp 50 ns stops at 36.000 us on a falling corner, the
variants                                          other five complete (section above)
``adc_bridge`` in_low 0.4 vdd, in_high 0.6 vdd,   passes 31.000 us, but the bridge gives X inside the band
ramp 100 ns to 31.3 us                            instead of keeping its state, Verilog counts 1 to X and
                                                  X to 0 each as a falling edge, and RST rose again at
                                                  29.003 us: not a usable input model
code-model input limiting widened                 passes 31.000 us, but the time points part from the
(``convstep=100 convabsstep=100``), ramp 100 ns   unchanged run at 2.5 us, so the run says nothing about
to 31.3 us                                        the stop; not run on the window
sequencer replaced by a ``d_source`` playing its  passes 31.000 us, but without d_cosim's own step
recorded output events, with and without the      truncations the time points part from the unchanged run
``adc_bridge``, ramp 100 ns to 31.3 us            before 30 us, so analog and bridge causes stay unsplit
10 fF wire estimate at CLK in ``clockgen``,       ramp 100 ns stops at 34.000 us on a falling corner, ramp
window (segmented 50 and 100 ns not finished)     50 ns at 14.5012 us, 1.2 ns into a rising edge; ramp and
                                                  segmented 20 ns complete
================================================  ==============================================================


The 2 ns delay has a reason of its own. The logic sees an input only when the analog time passes its next whole nanosecond, so its outputs come dated up to one accepted step in the past, and with a delay shorter than that age d_cosim sets a breakpoint behind the accepted point and the step is taken again. The runs above show that this is not the cause of the stops, so the delay stays at 100 ps.

Cost
----

The cost of a conversion was attacked three times, and each attempt is withdrawn. Two-stage delay chains loaded with MIM capacitors cut ``clockgen`` from 92 to 76 MOS but overlapped p1d and p2d at wake-up at slow. Single-ramp clock edges cut the accepted points from 526 to 468 a cycle while the rejected points rose to 179, and they stop runs as shown above. Trapezoidal integration (``method=trap`` in the window decks, run with ``signoff sim`` on a configuration that includes the project's) cut the accepted points by a third with single ramps but stopped the segmented window at 12.01 us. About 85 % of the time points fall in the 40 ns after each clock edge, at the pin crossing, at the p2d to p1e change with the comparator and at the p1d rise, so a real saving needs fewer switching events and devices in those windows.

