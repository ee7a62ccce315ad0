Transient window
================

The whole converter is checked for robust transient runs on a 45-cycle window of ``benches/conv_selftest.sp``. The window covers power-down, the 20-cycle wake-up and the first 23 cycles of the first self-test conversion, where the earlier stops occurred. ``tools/window.py`` writes one copy of the deck for each variant into ``build/window``, with the stop time cut to 45 us, the largest step and the clock edges replaced, ngspice held to one thread and the measurements dropped. It then runs every copy through ``signoff sim`` at the typical corner and reads ngspice's ``rusage all`` from each log. The variants are not CI benches. The target fails if any variant stops.

The window is run with::

    make window

Each largest step (20, 50 and 100 ns) is run with both clock forms. A segmented edge is the 5 ns edge built from ten linear segments that every converter bench uses, and a single ramp is one 5 ns linear edge.

Results
-------

Every variant completes with the clock source of ``benches/clock_edges.sp`` as it stands (section "Runaway Newton attempts"). ``make window`` at tt on the netlists that commit 0754e26 gives the benches, two variants at a time:

======================  =========  =====  ===============  ===============  =================
Variant                 Completed  CPU s  Accepted points  Rejected points  Newton iterations
======================  =========  =====  ===============  ===============  =================
window_ramp_20n         yes        140    20558            7543             104512
window_ramp_50n         yes        140    19737            7593             103249
window_ramp_100n        yes        135    19534            7587             102874
window_segmented_20n    yes        137    23083            7055             106715
window_segmented_50n    yes        137    22249            7093             105343
window_segmented_100n   yes        135    22059            7079             104995
======================  =========  =====  ===============  ===============  =================

The results below, on earlier netlists and clock sources, are kept for the record.

``make window`` at tt on the netlists of commit 54f0e71, which commit 9115046 carries unchanged, with the clock generator of two bias-starved ramps (49 MOS), the 44-MOS comparator, the five-MOS OTA replicas of both CMFB loops and ngspice's sparse solver. Every block other than the first integrator is a schematic, and ``ota1`` and ``int1_sc`` come from their extracted layouts as in every bench. The six variants ran four at a time on eight cores that four other simulations shared. CPU seconds are ngspice's total analysis time, and the counts cover the run up to its end or its stop.

======================  ===============  =====  ===============  ===============  =================
Variant                 Completed        CPU s  Accepted points  Rejected points  Newton iterations
======================  ===============  =====  ===============  ===============  =================
window_ramp_20n         yes              130    18586            7737             103710
window_ramp_50n         no, 5.5015 us    16     1385             576              18088
window_ramp_100n        no, 17.0015 us   51     6144             2652             75116
window_segmented_20n    yes              129    21259            7247             102944
window_segmented_50n    yes              129    20399            7249             101929
window_segmented_100n   no, 31.000 us    91     13833            4967             141028
======================  ===============  =====  ===============  ===============  =================

``window_ramp_50n`` stopped 1.5 ns into a rising clock edge, ``window_ramp_100n`` 1.5 ns into a falling one and ``window_segmented_100n`` exactly on the first corner of a falling edge, all with "timestep too small, cause unrecorded". Three of the six variants complete, so the target is not met. The segmented 20 ns variant is the committed deck cut to 45 cycles. It needs 472 accepted and 161 rejected points and 2,288 Newton iterations a cycle.

On the netlists of commit 254044a, before the CMFB replicas, the same three variants stopped, ``window_ramp_50n`` at 31.5015 us, 1.5 ns into a rising edge, and ``window_ramp_100n`` and ``window_segmented_100n`` at 31.000 and 36.000 us on falling corners, and the segmented 20 ns variant needed 474 accepted and 159 rejected points and 2,282 iterations a cycle, against 521, 157 and 2,266 before the clock generator was redesigned.

Two earlier netlists of the new generator gave other sets of stops. On commit ffd3456 (the early phase 1 gate and the phase 2 ramp's pull-up on CLK, KLU in the conversion decks) ``window_ramp_20n`` stopped at 9.5015 us and ``window_segmented_100n`` at 36.000 us, and the other four completed. On its first netlist (2 um pull-ups in the early-phase gates, the old comparator, no KLU) ``window_ramp_50n`` and ``window_ramp_100n`` stopped at 28.5015 us, 1.5 ns into a rising edge, and the other four completed. So the stops stayed at the clock pin, and they still move between variants with small changes of the netlist.

Cost of a cycle
---------------

Every figure in this section is a 45-cycle window at tt with the extracted first integrator. Pairs that are compared ran side by side, because the CPU time of one netlist moves by up to 18 % with the load on the machine while the counts repeat exactly.

Without a clock generator
~~~~~~~~~~~~~~~~~~~~~~~~~

A scratch copy of the segmented 20 ns window on the netlists of commit ac10794 had the 84 MOS of ``clockgen`` removed, and each of its outputs (ena, enb, the twelve phases and complements) came from a ``pwl`` source. Every source edge took 0.5 ns and was centred on the 50 % crossing that the real generator gave in a reference run of the same window, so the switches saw the same phases, including the reset and chop sequence. Both copies completed, and the 21 comparator decisions of the window were the same in both. The copy is not a bench. It bounds what any clock generator can save.

===================================  =========  ===============  ===============  =================  ===========
Window, per cycle                    PSP MOS    Accepted points  Rejected points  Newton iterations  CPU s
===================================  =========  ===============  ===============  =================  ===========
with the four-stage generator        285        520.9            157.2            2,266              3.97, 4.50
outputs from sources                 201        503.1            52.9             1,706              2.08, 2.11
===================================  =========  ===============  ===============  =================  ===========

The two CPU figures are two batches. Removing the generator leaves the accepted points almost as they were and removes two thirds of the rejected points and a quarter of the iterations. The points of a cycle are set by the switches and the amplifiers, and the generator's own edges add rejected steps. The 285 PSP devices are ngspice's inventory of the window. The 293 quoted in the older sections below count the eight NMOS delay loads that MIM capacitors replaced.

Redesigned clock generator
~~~~~~~~~~~~~~~~~~~~~~~~~~

The clock generator now has 49 MOS in place of 84. Each phase has one node that the bias currents ramp down at its start and up at its end, and the early phase, the delayed phase and the gated phases tap that ramp at different levels. Its rejected points did not fall as far as its device count.

==================================  ============  =============  =============  =============  ================
Window (segmented 20 ns), per       commit        new            commit         commit         outputs from
cycle                               ac10794       generator      ffd3456        254044a        sources
==================================  ============  =============  =============  =============  ================
clock generator, comparator         84, 51 MOS    49, 51 MOS     49, 44 MOS     49, 44 MOS     none, 51 MOS
KLU                                 no            no             yes            no             no
PSP MOS                             285           250            243            243            201
Accepted points                     521           458            463            474            503
Rejected points                     157           145            147            159            53
Newton iterations                   2,266         2,182          2,207          2,282          1,706
CPU s, first batch                  4.60          3.89
CPU s, second batch                 4.11                         2.78
CPU s, third batch                  4.21                                        3.62
==================================  ============  =============  =============  =============  ================

In the first batch the new generator (its first netlist, with 2 um pull-ups in the early-phase gates) saved 15 % of the CPU time against the old netlist, almost all of it from the 35 devices, since the iterations fell by 4 % only. KLU (``.option klu`` in each transient deck) took 146 to 134 CPU seconds on the window in a pair of its own, 8 % less, with the same counts to within 0.1 %. In the second batch the netlist of commit ffd3456 took 32 % less CPU time than that of commit ac10794, a gain that the third batch did not repeat. KLU then stopped ``conv_selftest`` at slow (``doc/design_failures.rst``) and left the conversion decks. The netlist of commit 254044a, whose CLK drives the EN-gated NAND alone, needs 3 % more iterations than that of commit ffd3456 and as many as the four-stage generator, so its saving is that of its 42 fewer devices: in the third batch, a pair run side by side with four other simulations on six cores, it took 163.0 CPU seconds against 189.6, 14 % less. On a quiet machine the old netlist needed 3.39 to 3.46 CPU seconds a cycle, which puts the present one near 2.9.

The clean-clone runs alone do not show the saving on ``conv_full``. At tt it took 65.3 minutes for its 1,048 cycles in the 8-core clean-clone CI run of commit f3b8b73, mostly alone on the machine (3.7 seconds a cycle), and 63.0 minutes in the two-core run of commit 254044a, against 58.8 minutes in the clean-clone run of commit 595fcec. Both gave the word 109,010, 2 counts under the ideal loop's 109,012. A copy of the deck with ``rusage all`` ran for both netlists side by side at tt (``signoff sim`` on a configuration that includes each commit's own, two of six busy cores): per cycle, commit ac10794 needed 542 accepted and 169 rejected points, 2,387 iterations and 4.10 CPU seconds (4,296 s in all), and commit f3b8b73 490, 168, 2,387 and 3.54 (3,707 s), 14 % less for the same iterations. So the machine ran slower than in the run of commit 595fcec, and the full conversion saves what the window saves.

The aim of 2.0 CPU seconds a cycle is not met, and five attempts are recorded:

1. The lean clock generator (84 to 49 MOS) saved 15 % in the first batch and 14 % in the third, with the comparator's cut below.
2. The comparator lost 7 MOS (y is taken from its set-reset latch, and the plus select needs no gate of its own), and KLU went into every transient deck for a further 8 %. KLU stopped ``conv_selftest`` at slow and was taken out of the conversion decks again.
3. Single-ramp clock edges, which cut the accepted points by 13 % against the segmented edges in the run above, raised the rejected points by 5 %, left the iterations within 1 % and cost more CPU time (``window_ramp_20n`` against ``window_segmented_20n``), and two single-ramp variants stop. The benches keep the segmented edges.
4. The CMFB replicas of both OTAs were cut from 19 and 8 MOS to 5 each (section below), 7 % less CPU time for the same iterations.
5. ngspice's charge tolerance raised to 1e-13 without KLU, on the netlist of commit 8a3e7a0: every run stopped (section below).

The bound shows why 2.0 is out of reach of the clock generator. On the netlist of commit ac10794 one iteration cost about 1.5 ms of CPU on a quiet machine, 5.4 us a device, and the third batch shows the same cost a device on the new netlist. With 243 devices (commit 254044a) a cycle of 2.0 CPU seconds allows about 1,520 iterations, which is below the 1,706 that the converter needs when its clock comes from ideal sources. The generator adds about 580 iterations a cycle through its rejected steps, and a generator that added none would still leave the cycle at about 2.2 seconds. Below that, devices must leave the amplifiers, the switch networks or the bias.

Five-MOS replicas
~~~~~~~~~~~~~~~~~

The 40 um input pair of ``ota1`` is drawn as common-centroid segments that the extraction keeps as separate devices, so the extracted ``ota1`` holds 59 PSP devices, and with the two CMFB replicas (19 and 8 MOS) the window of commit 8a3e7a0 held 284. The replicas now have 5 MOS each, which leaves 267 (59 in ``ota1``, 49 in ``clockgen``, 44 in ``comparator``, 31 each in ``int1_sc`` and ``int2_sc``, 19 in ``bias``, 12 in ``ota2``, 5 in each replica and 12 in the three kit buffers). The two netlists ran side by side on the segmented 20 ns window, each through ``signoff sim`` at tt beside one other simulation.

=====================  ==============  ==============
Window, per cycle      commit 8a3e7a0  commit 9115046
=====================  ==============  ==============
PSP MOS                284             267
Accepted points        474             472
Rejected points        161             161
Newton iterations      2,290           2,288
CPU s                  3.05            2.83
=====================  ==============  ==============

Charge tolerance on the present netlist
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``.options chgtol=1e-13`` without KLU was added to scratch copies of ``conv_selftest`` and ``conv_full`` on the netlists of commit 8a3e7a0 and run through ``signoff sim``. ``conv_selftest`` stopped at 7.03554 us at tt and at 9.04694 us at slow, 36 and 47 ns after a falling clock edge, and ``conv_full`` at tt stopped at 7.03554 us as well. ``tools/window.py`` on the same copy stopped all six variants, five of them in the wake-up between 3.1 and 7.1 us and ``window_ramp_100n`` at 38.000 us. The charge tolerance stays at ngspice's default.

Where the stops are
-------------------

Every stop seen on this window and on the converter benches falls in one of three places:

- Between 1.3 and 2.2 ns into a single-ramp clock edge, where the pin passes the switching point of the clock gate. This stopped ``conv_full`` at tt at 731.5 us, ``conv_selftest`` at fast at 54.50 us and ``wakeup`` at slow at 37.0017 us, all with single-ramp edges, ``window_ramp_20n`` in an earlier run and ``window_ramp_50n`` in the run above.
- Exactly on the first corner of a falling clock edge, which is also where the repeating clock source starts its period, after a run of largest steps, with the pin at VDD and the logic idle. ``window_ramp_100n`` and ``window_segmented_100n`` in the run above stop there.
- At the start of phase 1, when the falling ramp of p1db turns p1e on, 35 to 47 ns after a falling clock edge. This is where ``conv_selftest`` stops at slow on every netlist since the CMFB replicas, and where the charge tolerance of 1e-13 stopped the conversions at tt (sections below).

The ten-segment edges avoid the first kind at 20 ns, because the breakpoints of the segments keep every step across the gate threshold at 0.5 ns.

With the new clock generator the stops at the pin fall in the same two places. On its first netlist the pin drove the clock gate (``xgate_p1``, ``xgate_n1``), the early phase 1 gate and the phase 2 ramp's pull-up. On commit 254044a it drives the EN-gated NAND alone (``xgate_p1``, ``xgate_n1``), and the window stops in both places all the same. A scratch copy of the first netlist took the sequencer's clock from a kit buffer (``sg13g2_buf_1`` on VDDD) in place of the pin, so that the ``adc_bridge`` saw a sharp edge. ``window_ramp_50n`` and ``window_ramp_100n`` then stopped earlier, at 13.0015 and 14.0015 us, 1.5 ns into a falling edge. There the pin is at 0.84 V, above the buffer's threshold, so the buffer and the bridge had not switched. The stop needs no event in the logic, only the PMOS at the pin starting to conduct. The runaway attempts below place the first runaway of the corner stops in ``clockgen``.

Stops at the start of phase 1
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At slow, ``conv_selftest`` stops with "timestep too small, cause unrecorded" between 43.3 and 43.8 ns after a falling clock edge on every netlist that refreshes the CMFB from replicas: 14.0427 us with the 19-MOS ota1 replica (commit ce50619), 7.0437, 13.0434 and 22.0433 us with three changes to that replica (``doc/design_failures.rst``), 79.0433 us with the five-MOS replicas and their level capacitors and 52.0438 us without them (commit 54f0e71). The same place stopped ``wakeup`` at slow at 18.04 us with a 50 fF MIM on the old replica's booster output, at 10.0435 us with 1 pF and 0.5 pF MIM on the five-MOS replicas' levels and at 14.0434 us with MOS gate capacitors there. Tt and fast complete on all of them, and slow completed before the replicas.

A copy of the slow run that saved every node from 78.8 us (the run folder of ``signoff sim`` with ngspice started in it) shows the state at the last accepted point, 79.0433 us. Phase 2 has ended, p1db falls on its bias ramp through 0.67 V at 23 mV/ns, p1e is just leaving 0 V, the comparator is precharged and the last steps were 1.8 to 4.4 ns. The next attempt takes p1e up through the comparator's tail, the bottom-plate switches of both integrators and the chain of phase 1, and never converges. Raising the four StrongARM wire loads from 2 to 10 fF, adding a clock breakpoint 25 ns after each edge so that the step restarts short before phase 1, and taking the 55 mohm series resistor out of the kit's MIM model each moved the chgtol stop at tt to another cycle (6.039, 29.041 and 34.036 us), always at the start of phase 1, so none of them removes it.

The largest step does not decide it either. Copies of ``conv_selftest`` at slow on commit 9115046 with a largest step of 5, 8, 10, 12 and 15 ns in place of 20 ns completed with 5 and 15 ns and stopped at the start of phase 1 with 8, 10 and 12 ns, at 37.0434, 85.0432 and 77.0437 us.

Why a stop is final
~~~~~~~~~~~~~~~~~~~

After a Newton solve fails, ngspice's transient loop (``dctran.c``) cuts the step by eight and tries again from the last iterate of the failed attempt, not from the last accepted point. Built-in SPICE models do not see that iterate in the first iteration of the new attempt, because they extrapolate their terminal voltages from the accepted states (``MODEINITPRED``). The kit's PSP devices are loaded through OSDI (``osdiload.c``), which evaluates every device at the last iterate. Once an iterate holds a NaN, or a voltage at which the model returns one, every later attempt starts from it and runs to the iteration limit, down to the smallest step: the "timestep too small, cause unrecorded" seen here, where each attempt counts 101 iterations. This reading of ngspice's source fits the stops above. A Newton failure at a hard step, which a run with built-in models would survive by a shorter step, ends an OSDI run when its last iterate is not finite. The NaN shows at ``clk`` only because that is the first node of the matrix that no source fixes.

``set ngdebug`` also shows a NaN in the first iterations of the operating point of every deck that holds the integrators (``conv_selftest``, ``powerdown``, ``int1_step``, ``ota1_loop``, ``ota2_loop``), and none in the decks of the clock generator, the comparator, the bias or the logic alone. The NaN comes from the first Newton solve, which starts with every node at 0 V and every MOS at zero gate bias, where the capacitor plates that only switches reach have almost no conductance. In a copy of ``wakeup`` cut to 5 ns at tt, run on the scratch kit of ``psp103-report``, the first iterate puts the top plate of the second integrator's DAC capacitor (``xint2.xsc.dtp``) at -1.5e6 V and the top plate of Cs1 (``xint1.xsc.tp``) at -3.9e5 V, and in the second iterate the junctions of the refresh and reset switches of ``int2_sc`` return NaN at about 1e8 V, the drain of ``xint2.xsc.xsno_n`` first. ``int1_step``, cut to 5 ns in the same way, and ``ota2_loop`` run alike on that kit: the first iterate of ``int1_step`` puts ``xint2.xsc.dtp`` at -3.1e6 V, and the first NaN falls on the drain junction of the DAC switch on that plate in ``ota2_loop`` (``xb.xsc.xdpn``, -5.1e8 V) and, once the runaway has spread, on the reset driver of the clock generator in ``int1_step`` (``xclk.xpr_n``, -5.1e7 V). The operating point recovers because each gmin step restarts from a finite solution. The converter decks that needed ngspice's transient operating point failed later, in the last solve of the gmin stepping, which ``gshunt=1e-12`` now holds (``doc/design_failures.rst``, "Operating point reached only through the transient fallback").

Runaway Newton attempts
-----------------------

A scratch build of the kit's PSP103 source with one added report block prints a line after the instance name for every evaluation whose terminal differences exceed 10 V ("runaway") or whose currents or charges are not finite ("nonfinite"). The block only prints, and the model computes its loaded values as the kit's build does. ``tools/runaways.py`` reads the ngspice log of such a run and counts the attempts, the time points and the cycles with runaways, the nonfinite evaluations and the first device that ran away in each attempt::

    python3 tools/runaways.py build/.../run.log --json counts.json

An attempt is one time value with at least one runaway line, because ngspice sets the circuit time once for each attempt at a step and keeps it through every Newton iteration of that attempt. A time point is the accepted solution that a run of attempts starts from, a cycle is one microsecond from a falling clock edge, and the place of an attempt is given as the time after the last falling edge. The operating point (time 0) is counted apart. In the segmented 20 ns window at tt on commit 9a4f5e5, run once more with every accepted time written out, each runaway time was either exactly one accepted point or lay between two neighbouring accepted points.

The report block does not leave the numbers exactly as they were. At slow and fast the reporting runs repeat the counts of the plain runs exactly, but at tt they differ by 10 of 21,259 accepted points on commit 9a4f5e5 and by 11 of 22,744 on commit 4c8354d. A run that stops with the kit's build can therefore stop elsewhere, or not at all, with the reporting build (below).

Before and after the flat corners
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Both netlists were run on the segmented 20 ns window at tt, slow and fast through ``signoff sim``, with the schematic blocks and the extracted first integrator as in every bench. Commit 9a4f5e5 is the netlist before the flat corners and commit 4c8354d the netlist with them (commit adeb0a8), whose window ``tools/window.py`` writes from ``benches/clock_edges.sp``. The window of each commit is the committed ``conv_selftest`` deck cut to 45 us by that commit's own ``tools/window.py``, with ``set num_threads=1`` added. Every run completed.

======  =======  ========  ======  ======  ===========  =====================  =============================
Corner  Commit   Attempts  Time    Cycles  Nonfinite    After the falling      First device (attempts)
                           points          evaluations  edge (ns)
======  =======  ========  ======  ======  ===========  =====================  =============================
tt      9a4f5e5  3         3       2       0            133.2, 133.8, 41.5     ``xcmp.xqn_n1`` (2),
                                                                               ``xcmp.xlatch_pn``
tt      4c8354d  1         1       1       0            41.3                   ``xcmp.xset_p``
slow    9a4f5e5  47        42      31      0            19.7 to 21.0 (17),     ``xcmp.xfoot`` (16),
                                                        25.4 to 25.5 (2),      ``xcmp.xqn_n1`` (7),
                                                        44.4 to 44.5 (3),      ``xcmp.xq_n1`` (4), 17 others
                                                        50.4 to 52.6 (24),
                                                        59.8 (1)
slow    4c8354d  0         0       0       0
fast    9a4f5e5  1         1       1       0            705.4 (cycle 2)        ``xint2.xsc.xdnn``
fast    4c8354d  2         2       2       0            705.4 (cycle 2), 36.3  ``xint2.xsc.xdnn``,
                                                                               ``xcmp.xreset_p``
======  =======  ========  ======  ======  ===========  =====================  =============================

The flat corners remove every runaway at slow. Before them, 24 attempts ran away at the start of phase 1 and the decision (50.4 to 52.6 ns, all but one in the comparator's latch, precharge and set-reset devices) and 17 where p2d falls at the end of phase 2 (19.7 to 21.0 ns), 13 of them first in the DAC select foot ``xcmp.xfoot``, whose node has no wire estimate. Every attempt of these runs recovered, and none gave a nonfinite value. At every corner the operating point prints hundreds of thousands of runaway and nonfinite lines (670,879 and 658,163 at tt, the same on both commits), the first of them in ``xint2.xsc.xsno_n``, and it recovers as described above.

The same six runs with the kit's own build gave, for the 45 cycles:

=======  ==========  ========  ========  ==========  =====
Corner   Commit      Accepted  Rejected  Newton      CPU s
                     points    points    iterations
=======  ==========  ========  ========  ==========  =====
tt       9a4f5e5     21,259    7,247     102,944     136.5
tt       4c8354d     22,744    7,085     106,249     158.4
slow     9a4f5e5     20,434    6,565     100,986     163.8
slow     4c8354d     21,576    6,207     97,680      150.0
fast     9a4f5e5     21,864    7,657     107,353     157.0
fast     4c8354d     23,166    7,437     109,727     153.5
=======  ==========  ========  ========  ==========  =====

The runs went two at a time, each pair of one corner overlapping, with other simulations on the machine. The flat corners add 25 to 33 accepted points a cycle (6 to 7 %) and change the iterations by -3 to +3 %. The reporting build took 183 to 195 CPU seconds for the same windows, except one run of 144 s.

Window on commit 4c8354d
~~~~~~~~~~~~~~~~~~~~~~~~

``make window`` at tt on commit 4c8354d, with ``set num_threads=1`` in the window decks, two variants at a time:

======================  ===============  =====  ===============  ===============  =================
Variant                 Completed        CPU s  Accepted points  Rejected points  Newton iterations
======================  ===============  =====  ===============  ===============  =================
window_ramp_20n         yes              171    19992            7532             108002
window_ramp_50n         no, 24.5015 us   90     10258            3999             116600
window_ramp_100n        no, 43.000 us    164    18070            7215             207708
window_segmented_20n    yes              171    22744            7085             106249
window_segmented_50n    no, 34.000 us    126    16463            5368             160450
window_segmented_100n   yes              186    21684            7106             105098
======================  ===============  =====  ===============  ===============  =================

``window_ramp_50n`` stopped 1.5 ns into a rising edge, the two others on the first corner of a falling edge. With the reporting build the three variants gave:

======================  ================  ========  ======  ===========  =================================================
Variant                 Completed         Attempts  Cycles  Nonfinite    Where, first device
                                                            evaluations
======================  ================  ========  ======  ===========  =================================================
window_ramp_50n         no, 31.000 us     98        29      341,217      44 attempts in the first 6 ns of a falling edge
                                                                         and 51 of a rising one, 1.7 or 3.5 ns into it;
                                                                         fatal attempt 5.000 ns after the falling edge
                                                                         at 31 us, first ``xclk.xs_p``
window_segmented_50n    yes               10        6       0            5.000 ns after the falling edges at 31, 34,
                                                                         36, 38 and 43 us, first ``xclk.xs_p`` each
                                                                         time, then 0.625 ns on the retry
window_ramp_100n        yes               147       41      0            52 attempts in the first 6 ns of a falling edge
                                                                         and 84 of a rising one, 1.7 or 3.5 ns into it
======================  ================  ========  ======  ===========  =================================================

In the fatal attempt of ``window_ramp_50n`` the first iteration that ran away put ``ramp_source`` in ``clockgen`` at 15.0 V, the node that the 1.5 uA source ``xs_p`` feeds and the two ramp switches ``xa1_p1`` and ``xa2_p1`` share, and the two ramp stacks and the phase 2 gates followed. Its first nonfinite value came in the same attempt, so no retry recovered. The twelve retries, down to a step of 6.25e-20 s, returned nonfinite values in all 267 devices in each of their 101 iterations. The last three print the same time at the report's 13 digits and count as one attempt. This is where the stops on a falling corner start, which the sections above could not place.

The lost corner at the period start
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each attempt that ran away 5.000 ns after a falling edge was the first step after the corner at the start of the period, and it was a tenth of the largest step (5 ns at 50 ns), so it crossed the whole falling edge at once. After an accepted point at a breakpoint, ngspice limits the next step to a tenth of the smaller of the last step and the gap to the next breakpoint. The gap should have been the 0.5 ns to the next segment corner, which the source sets as its next breakpoint when it accepts a point. In ngspice's source (``vsrcacct.c``) the source finds that corner by wrapping the time into the period, the time less the period times the whole number of periods in it. Where that division rounds down, the wrapped time equals the end of the period, no corner of the source lies after it, and the source sets no breakpoint until its next accepted point. This reading fits what the runs show, and the accepted times of the segmented 20 ns window on commit 9a4f5e5 show it: after the corners at 31, 34, 36, 38 and 43 us the first step was 0.048, 0.064, 0.29, 0.051 and 0.26 ns, and after every other corner from 2 to 44 us it was 0.050 ns. These are the cycles of the runaways of ``window_segmented_50n``, of the stop of ``window_ramp_100n`` (43 us) and ``window_segmented_50n`` (34 us) above, and of the corner stops at 31, 34, 36 and 38 us in the earlier sections. The cycles depend only on the corners of the clock source, which is why the stops stayed on the same corners while the netlist changed. At 20 ns the lost corner gives a first step of 2 ns at most, and the 20 ns variants do not stop there.

Attempts
~~~~~~~~

Every attempt changed ``benches/clock_edges.sp`` only, and was run with ``tools/window.py`` at tt on commit 4c8354d, two variants at a time for attempt 1 and one at a time for attempt 2.

===========================================  =======================================================
Change to the clock source                   Result
===========================================  =======================================================
1. the period repeats from the 58 ns corner  five variants complete, ``window_ramp_100n`` stops at
   (``r=58n``), so that the wrap falls in a  36.0015 us, 1.5 ns into a falling edge. With the
   flat stretch of 442 ns and the falling    reporting build ``window_segmented_50n`` has 3 runaway
   edge lies inside the period               attempts, all in cycle 3 and none after a falling edge,
                                             and ``window_ramp_100n`` stops at 17.5015 us, 1.5 ns
                                             into a rising edge
2. as 1, with a further corner 1 ns before   all six variants complete
   each edge (499 ns and 999 ns)
===========================================  =======================================================

======================  =====================================  =====================================
Variant                 Attempt 1: completed, accepted,        Attempt 2: completed, accepted,
                        rejected, iterations                   rejected, iterations
======================  =====================================  =====================================
window_ramp_20n         yes, 19991, 7559, 107410               yes, 20558, 7543, 104512
window_ramp_50n         yes, 19116, 7474, 107005               yes, 19737, 7593, 103249
window_ramp_100n        no, 36.0015 us, 15041, 5978, 170910    yes, 19534, 7587, 102874
window_segmented_20n    yes, 22748, 7063, 106121               yes, 23083, 7055, 106715
window_segmented_50n    yes, 21890, 7094, 104676               yes, 22249, 7093, 105343
window_segmented_100n   yes, 21709, 7087, 104330               yes, 22059, 7079, 104995
======================  =====================================  =====================================

In the fatal attempt of attempt 1 with the reporting build, the step went from 1.5 to 3.5 ns into a single-ramp rising edge, across the switching of the clock gate, and the first iteration that ran away put ``a2_stack`` at -12.9 V, ``a1_stack`` at -10.4 V and ``ramp_source`` at 11.9 V, first in ``xclk.xs2n``. The starved sources ``xs1n`` and ``xs2n`` have their sources on ``request2`` and ``request2_n``, which the pin gate swings, so a long step across the pin threshold moves both stacks at once. After an accepted point at a breakpoint ngspice limits its next step to a tenth of the last step, and the corner 1 ns before each edge makes that last step short, so the steps into the edge start short and grow from there instead of from 0.5 ns.

With the reporting build, ``window_ramp_100n`` of attempt 2 completes with 44 runaway attempts in 42 cycles, against 147 in 41 cycles on commit 4c8354d. None of them is at a falling edge or in ``clockgen``, and 42 fall 2.9 ns into a rising edge, first in the comparator's precharge device ``xcmp.xpre_dn``, and the largest terminal difference is 21 V, against 2,845 V before.

Attempt 2 is in ``benches/clock_edges.sp``, and ``make window`` with it completes all six variants with exactly the counts of the table. ``conv_selftest`` gave the words 412 and -248 with attempt 1 and with attempt 2, at tt and at slow, as before.

Cost
~~~~

The segmented 20 ns window at tt of commit 4c8354d and the same window with attempt 2 ran side by side through ``signoff sim`` in two batches, with the schematic blocks and the extracted first integrator:

=======================  ==============  ==========
Window, per cycle        commit 4c8354d  attempt 2
=======================  ==============  ==========
Accepted points          505.4           513.0
Rejected points          157.4           156.8
Newton iterations        2,361           2,371
CPU s, first batch       3.55            3.65
CPU s, second batch      3.45            3.21
=======================  ==============  ==========

The two added corners a period cost 7.5 accepted points a cycle (1.5 %) and 0.4 % of the iterations, and the counts repeated exactly in the second batch. The CPU time rose by 2.7 % in the first batch, which had a third simulation beside the pair for most of its run, and fell by 7 % in the second, so the change in CPU time is below what the machine's load resolves.

Earlier netlists
----------------

The sections below describe the netlists before the clock generator was redesigned (commits 96ec1e6 to ac10794).

Results on commit 96ec1e6
~~~~~~~~~~~~~~~~~~~~~~~~~

Schematic of the blocks other than the first integrator, whose core (``ota1``, ``int1_sc``) is simulated from its extracted layout as in every bench, ``make window`` at tt on the netlists of commit 96ec1e6 (d_cosim delay 100 ps, sequencer precision 1 ns), two variants at a time while other simulations shared the machine. CPU seconds are ngspice's total analysis time, and the counts cover the run up to its end or its stop.

======================  =========  =====  ===============  ===============  =================
Variant                 Completed  CPU s  Accepted points  Rejected points  Newton iterations
======================  =========  =====  ===============  ===============  =================
window_ramp_20n         yes        176    20723            7399             100434
window_ramp_50n         yes        180    19775            7335             99225
window_ramp_100n        no         134    17508            6540             178962
window_segmented_20n    yes        152    23441            7076             101989
window_segmented_50n    no         113    16810            5227             152302
window_segmented_100n   yes        156    22264            7083             100446
======================  =========  =====  ===============  ===============  =================

``window_ramp_100n`` stopped at 40.5015 us, 1.5 ns into a rising clock edge, and ``window_segmented_50n`` at 34.000 us, exactly on the first corner of a falling clock edge, both with "timestep too small, cause unrecorded". The segmented 20 ns variant is the committed deck cut to 45 cycles, 521 accepted and 157 rejected points and 2,266 Newton iterations a cycle. Each run is deterministic: the same deck gives the same counts to the last point when it is run again.

Before the MIM loads of the clock delay stages and the supply tracks beside the first integrator's input lines, the same target stopped ``window_ramp_50n`` at 43.000 us and ``window_ramp_100n`` at 31.000 us and completed the other four variants. A run before that stopped ``window_ramp_20n`` at 37.5013 us and ``window_segmented_100n`` at 38.000 us. The segmented 100 ns window with the schematic first integrator in place of the extracted one (a scratch configuration without the ``layout`` keys) also completed, with 22768 accepted and 7752 rejected points, so the set of stopping variants moves with small changes of the netlist while the kind of stop stays.

What the stop on a corner was
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The stop of ``window_ramp_100n`` at 31.000 us was taken apart with scratch copies of its deck (``build/work/window/x``), run with ngspice in the directory that ``signoff sim`` prepares. None of them is a bench. The results:

- ngspice 45 (``NIiter``) raises the iteration limit of a time point to 100 whatever itl4 says, so the run tries each step until iteration 101. The last point counts 1,212 iterations, twelve attempts of 101: the first step after the corner, then cuts by 8 down to the smallest step, 1e-11 of the largest (1e-18 s at 100 ns). The reported 1.25e-19 s is that smallest step cut once more. Every attempt from the first to the smallest runs to the limit.
- The Newton iterate is not a number. ``set ngdebug`` prints "non-convergence, node clk is nan" for each failed iteration, but only its first ten messages in a run, and the gmin stepping of the operating point spends all ten. With ``stop when time = 2n``, then ``set ngdebug`` and ``resume``, the run stops at the same 31.000 us and the ten messages come from the first failed iterations after the corner; later iterations are not reported. ngspice records no node for a NaN, which is why the stop reads "cause unrecorded". ``mdump`` after the stop shows NaN in 6,717 entries of the factored matrix. clk is the first node in the matrix that no source fixes, so the message names the first NaN, not necessarily its origin.
- The last accepted point, 31.000 us, is clean: all 1,124 unknowns (``save all``, written from 30.9 us on) are finite, and every node voltage lies between -0.1 and 1.3 V.
- ``stop when time = 31u`` halts the run on the corner, which is already a breakpoint, and an unchanged ``resume`` stops again at 31.000 us with the same NaN. This gives a clean comparison from one state. Holding the clock at VDD from there (``alter @vclk[pwl]``) lets the run go on, so the edge is needed. Changing ``rclk`` from 1 kohm to 10 ohm, 100 ohm or 1.1 kohm at that instant lets the run pass the edge and reach 31.3 us each time, and so does the 2 fF wire estimate at ``request1``, the output of the clock gate, raised to 2.2 fF. Raising the 10 fF load on DRDY, far from the clock, to 11 fF leaves the NaN and the stop as they were. A 10 % change at the clock gate is enough, a change elsewhere is not.
- The same change from the start of the run does not remove the stops: with ``rclk`` at 50 ohm in ``conv_selftest``, ``make window``'s six variants (run with ``tools/window.py`` into a scratch folder, three at a time while eight other simulations shared the machine) completed except ``window_ramp_50n``, which stopped at 36.000 us, again on a falling corner.

So the stop is a NaN that appears after the corner, with attempts that run to the limit at every step size, from a state whose values are all finite, and it goes away when the clock is held or an element at the clock gate is changed by 10 % at that instant. The NaN therefore comes from the clock gate at the pin (``xgate_p1``, ``xgate_n1`` and ``request1`` in ``clockgen``), but which device first produces it is not known. The elements on the pin are ``rclk``, the gates of ``xgate_p1`` and ``xgate_n1`` in ``clockgen`` (PSP, with internal gate nodes) and the input of the ``adc_bridge``, which loads no matrix entry.

Changes that did not remove the stops
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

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
single-ramp clock as a ``pulse`` source with the  ramp 100 ns completes, ramp 50 ns stops at 31.000 us on a
same 5 ns edges in place of the repeating         falling corner, so the period start of the ``pwl`` source is
``pwl``, ramp 50 and 100 ns                       not the cause
``.options klu chgtol=1e-13``, all six variants   ramp 50 ns stops at 34.000 us on a falling corner and
                                                  segmented 50 ns at 26.0114 us, 11 ns after one; the other
                                                  four complete
================================================  ==============================================================


The 2 ns delay has a reason of its own. The logic sees an input only when the analog time passes its next whole nanosecond, so its outputs come dated up to one accepted step in the past, and with a delay shorter than that age d_cosim sets a breakpoint behind the accepted point and the step is taken again. The runs above show that this is not the cause of the stops, so the delay stays at 100 ps.

Cost of the four-stage generator
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The cost of a conversion was attacked five times. Two-stage delay chains loaded with MIM capacitors cut ``clockgen`` from 92 to 76 MOS but overlapped p1d and p2d at wake-up at slow. Single-ramp clock edges cut the accepted points from 526 to 468 a cycle while the rejected points rose to 179, and they stop runs as shown above. Trapezoidal integration (``method=trap`` in the window decks, run with ``signoff sim`` on a configuration that includes the project's) cut the accepted points by a third with single ramps but stopped the segmented window at 12.01 us. These three are withdrawn. The fourth, MIM loads on the four delay stages, is in the design and saves about 3 % of the CPU time. The fifth, a charge tolerance at ngspice's default floor with KLU, stopped the full conversion and is withdrawn.

Where the time goes
^^^^^^^^^^^^^^^^^^^

The figures below come from the segmented 20 ns window at tt with the extracted first integrator, one copy of the deck through ``signoff sim`` for each variant, three variants at a time. The window holds 293 PSP devices (92 in ``clockgen``, 51 in ``comparator``, 45 in the extracted ``ota1``, 31 each in ``int1_sc`` and ``int2_sc``, 19 in ``bias``, 12 in ``ota2`` and 12 in the three kit buffers). Of the 160 CPU seconds of the committed netlists before the change, 134 are device evaluation, 13 are LU factorisation and the rest is solving, truncation and the co-simulation, so one Newton iteration costs about 1.25 ms.

The accepted points of the conversion cycles gather at the edges. Per cycle, the 5 ns clock edges hold 75 and 79 points, the first 20 ns after them a further 138 and 138, and the 1 ns bins with the most points are the two pin crossings (34 and 35), the p2d fall with the p1e rise and the comparator decision (44), the p1d fall with the p2e rise (31) and the p2d rise (31).

To find which block sets the step, a copy of the window saved every node from 28 to 31 us. For each accepted step the node with the largest third-difference estimate of the truncation error, taken relative to 1e-4 of its level, was counted against its block. This is an estimate, because ngspice judges the charges of the devices and not the node voltages. Of the 499 steps a cycle below 15 ns, the estimate puts 268 on ``clockgen``, 58 on ``comparator``, 57 on ``int2_sc``, 50 on ``ota1``, 35 on the phase and select wires between blocks, 18 on ``int1_sc`` and 9 on ``ota2``. Inside ``clockgen`` the two delay chains set 130 steps, the pin gate and header 36, the phase requests 55, the drivers 27 and the late inverters 20.

Fourth attempt
^^^^^^^^^^^^^^

The eight NMOS gate capacitors (2/3 um) of the delay stages were replaced by 6.8 x 6.8 um MIM capacitors, and the four stages a chain stay. A MIM capacitor is linear and needs no device evaluation. It does not follow the transistor corner, and bcs lowers it by 10 %, so the delay spreads further over corners than with gate loads. At 6.0 um, which gave the old 7.51 ns gap at tt, the gap at ff, 1.32 V and -40 C fell to 4.54 ns. At 6.8 um it is 5.38 ns there, against 5.14 ns before.

==========================  ============  ============  ================
Window, per cycle           Before        MIM loads     MIM loads and a
                                                        45-MOS comparator
==========================  ============  ============  ================
CPU s                       3.56          3.46          3.39
Accepted points             523           521           520
Rejected points             165           158           157
Newton iterations           2,385         2,270         2,265
PSP devices                 293           285           279
==========================  ============  ============  ================

The three columns ran together, so they share one load. Runs of the same netlist in other batches moved the CPU time by up to 18 % (142 to 160 s before the change, 156 to 184 s after it), while the counts repeat exactly. The MIM loads save 4.8 % of the iterations and 7.4 % of the device evaluations, which is 6 % of the evaluation time and 3 % of the whole.

The comparator of the last column takes y from its set-reset latch and drops the EN gates of y and of the plus select, which saves six MOS. Its saving is within the noise of the CPU time, and it gives up the separate EN hold of y and of the plus select in power-down, so it was measured on the window only and is not in the design.

=========================  ==============  =====  =====  =====  ==========  ======================
Row                        Bench           tt     slow   fast   fast -40 C  Before, same order
=========================  ==============  =====  =====  =====  ==========  ======================
gap (ns)                   clockgen_check  8.99   11.61  7.46   5.38        7.51, 8.13, 7.45, 5.14
early to delayed (ns)      clockgen_check  8.90   11.51  7.40   5.33        7.43, 8.06, 7.39
wake-up (us)               wakeup          3.78   7.78   1.78               3.78, 6.78, 1.78
analog sleep current (uA)  powerdown       0.016  0.004  0.085              0.016, 0.004, 0.085
active power (mW)          active          0.092  0.081  0.105              0.092, 0.081, 0.105
=========================  ==============  =====  =====  =====  ==========  ======================

``conv_selftest`` gives the words 412 and -248 at every corner, an error of -0.134 % of Vref as before, and ``conv_edge`` at tt gives 784 and -784 (-0.97 %). ``int1_step`` settles in 171, 215 and 135 ns with a 240.7, 240.8 and 240.5 mV step. The wake-up at slow takes one cycle longer, within the 20 us row and the 10 us stretch row. The last three rows of the before column are the CI figures in the README. The fast -40 C column of the gap is ``clockgen_check`` at the fast corner with its cold row, and the crossing ``fast_cold_high`` of ``crossings/crossings.toml`` reads the same 5.38 ns. The planted fault with minimum-length delay stages gives a 2.20 ns gap at tt and still fails the row.

Solver settings
^^^^^^^^^^^^^^^

Each setting was added to a copy of the window with the MIM loads and run with ``signoff sim``, three copies at a time. The counts repeat exactly from run to run, but the same netlist took 3.46 CPU seconds a cycle in the first batch and 4.08 in the last, so the CPU seconds compare only within one batch. These are figures only, and none of the settings is in the benches.

=====================================  =====  ======  ========  ========  ==========
Setting, per cycle                     Batch  CPU s   Accepted  Rejected  Iterations
=====================================  =====  ======  ========  ========  ==========
none (MIM loads)                       1      3.46    521       158       2,270
``.option klu``                        2      3.10    521       158       2,272
``abstol=1e-11 vntol=1e-5``            2      3.48    521       158       2,209
``chgtol=1e-13``                       2      2.39    311       70        1,555
``chgtol=1e-12``                       3      stop
none (MIM loads)                       4      4.08    521       158       2,270
``xtrtol=10`` in place of 7            4      3.65    476       143       2,118
``.option klu chgtol=1e-13``           4      2.28    311       70        1,550
=====================================  =====  ======  ========  ========  ==========

KLU halves the factorisation time (12.0 to 6.9 s) and leaves the counts alone, which makes it the one setting that costs no accuracy. It cannot go into the shared ``[spice]`` options, because it breaks ``.noise``.

The floor of the charge tolerance sets most of the steps. ngspice takes the larger of reltol times the device charge and reltol times chgtol as the allowed charge error, so with reltol at 1e-4 every charge under 10 fC is held to 1e-18 C a step, ten times tighter than with ngspice's default reltol of 1e-3. With chgtol at 1e-13 the window needs 40 % fewer accepted points and 32 % fewer iterations, and ``conv_selftest`` at tt gives the same words, 412 and -248. At 1e-12 the window stopped at 3.14 us with "timestep too small". A looser charge tolerance would therefore need every corner and the edge conversions before it could be weighed, and even with KLU it leaves 2.3 CPU seconds a cycle.

Fifth attempt
^^^^^^^^^^^^^

With reltol at 1e-4, chgtol at 1e-13 gives the same charge floor a step (1e-17 C) as ngspice's defaults, while the relative tolerance stays ten times tighter. ``conv_full`` was run at tt with ``.options klu chgtol=1e-13`` added to a copy of the deck (``signoff sim`` on a configuration that includes the project's, extracted first integrator). It stopped at 335.012 us, 12 ns after a falling clock corner, with "timestep too small, trouble with node en". The same setting stops two of the six window variants (table above). The setting is withdrawn, and the benches keep ngspice's chgtol.

Close to 88 % of the accepted points of a conversion cycle still fall in the 40 ns after its two clock edges. The 1.5 CPU-second aim is out of reach of the device count and of the solver settings that keep the accuracy. The delay chains are the largest single setter of the step, so a chain whose four transitions overlap in time would be the next design to try.
