Design review
=============

The plan was reviewed before design work by working concrete cases through it: headroom and range at the worst corner, stability with the real loads, the sequencer's behaviour across half edges and sleep, and the CPU time of the longest transistor run. Each finding below was fixed in the plan or in the circuit. A second set of cases (rows 8 to 10) was worked on the plan later and each case was checked against the circuit. Row 16 comes from the review of the plan for the transient cost, and rows 17 to 21 from a review of the model, benches and netlists after the specification was built, each a place where a row could pass while the circuit was broken.

.. list-table::
   :header-rows: 1
   :widths: 4 30 14 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The decision latched at the first phi1 edge of a half belongs to the previous half's final state. Counted in the ending half, it drops or misplaces one weighted decision per half (a self-test DC input off by up to 10.6 % of Vref), and after wake-up the comparator sees exactly 0 V.
     - a row fails at every corner
     - In cycle 0 of each half the sequencer forces the DAC select to +1 and counts it with weight M + 1. Decisions of cycles 1 to M - 1 follow with weights M + 1 - k, and the decision on v2[M] is discarded.
     - ``tests/logic/sequencer_tb.sv`` runs the sequencer around the behavioural model and holds each half and word to one quantization step of the result equation across half edges and on the first word after enable (row ``logic_bench``), and the planted fault ``result_weight_off_by_one.patch`` (weights M - k) fails it; ``conv_selftest`` at +0.25 V then -0.15 V.
   * - 2
     - With a1 = 1/3 the first integrator reaches 0.55 V differential at -6 dBFS, beyond the OTA's linear range at the slow corner.
     - a row fails at slow
     - a1 is reduced, first to 1/4 and then to 1/5 (row 8). The usable DC input is +-0.48 V and conversion benches stay within +-0.4 V.
     - ``ota1_loop`` prints the gain at +-0.45 V differential output (``gain_045_db``, ``gain_m045_db``). The behavioural model takes each OTA's gain against output voltage from a DC sweep at the corner and clips at the measured swing, and ``model_sndr`` holds the -6 dBFS tone at every corner (row ``sndr``). The model prints no histogram of the integrator swings.
   * - 3
     - Minimum-length output reset shorts at 1.08 V and -40 C leave both devices near threshold at mid-rail, and the reset residue crosses into the next half.
     - a row can fail at slow
     - The output shorts are transmission gates of 0.3 um channel length, sized like the input switches, whose lower threshold keeps Ron under 10 kohm from 0.3 to 0.9 V at slow.
     - ``int1_step`` resets in every phi1 and prints the residue left at the start of phi2 (``int_reset_uv``) at every corner.
   * - 4
     - The first OTA's loop bench loaded the output with Cs2 in phi2, where the second integrator does not sample, so it judged the wrong network.
     - a row judged on the wrong circuit
     - ``ota1_loop`` measures the row in the phi2 network without Cs2 and prints the phi1 hold loop (Ci1 only, Cs2 attached) as a second figure.
     - ``ota1_loop``: ``phase_margin_deg`` and ``hold_phase_margin_deg``.
   * - 5
     - A whole-circuit conversion of about 1046 cycles can take 10 to 70 minutes of CPU, past the time allowed for one run.
     - CI can fail
     - CPU seconds per cycle are measured on a short ``adc_top`` run, ``conv_full`` allows twice the measured time, decks save only what they measure and no planted fault targets ``conv_full``.
     - CPU seconds per cycle are recorded in the README.
   * - 6
     - A clock generator gated at its drivers keeps toggling its internal load with EN low, and the leakage of long devices at 85 C exceeds the power-down budget.
     - a row fails at every corner
     - EN gates CLK in the first gate after the pin, the clock generator's logic is static and holds every phase off in power-down while its bias-fed current sources are cut with the bias, and every block cuts its DC paths with a short-channel device.
     - ``powerdown`` at every corner at 85 C with CLK running.
   * - 7
     - With 40 uA in the first OTA, slewing a full-scale step alone takes 70 to 120 ns, and a weak-inversion pair settles in about 450 ns, over the 400 ns row.
     - a row fails at slow
     - The first OTA takes 50 uA (25 uA tail, 12.5 uA per output branch) with its input pair at gm/Id of 10 to 12.
     - ``int1_step`` at every corner.
   * - 8
     - At +0.48 V (0.8 Vref) the second integrator peaks at 0.81 V differential with Ci1 = 4 pF, Cs2 = 0.6 pF and Cd2 = 0.3 pF, far outside the OTA's range, so charge is lost and the result equation fails inside the usable input range.
     - a result is wrong inside the stated input range
     - Ci1 = 5 pF, Cs2 = 0.5 pF, Cd2 = 0.2 pF and Ci2 = 1.5 pF (a1 = 1/5, c2 = 1/3, d2 = 2 a1 c2). The ideal loop then peaks at 0.41 V and 0.36 V differential at +-0.48 V.
     - ``tests/test_coefficients.py`` runs the ideal loop at +-0.48 V against the +-0.45 V range, and ``conv_edge`` converts +0.48 V and -0.48 V on transistors at tt (row ``convert_edge``).
   * - 9
     - A host that stops CLK and drops EN in mid-conversion would resume the count without a wake-up or a reset, and DRDY would mark a wrong word as valid.
     - a wrong word is flagged valid
     - EN low resets the sequencer asynchronously, and the reset is released synchronously to CLK, so every burst starts with the full wake-up.
     - ``tests/logic/sequencer_tb.sv`` stops CLK and drops EN in the middle of either half and checks the timing and value of the next word (row ``logic_bench`` through ``logic_sim``).
   * - 10
     - With EN low, clock drivers behind the header lose their supply and the complementary phases fall, so the PMOS halves of the straight and crossed input switches conduct together and load the sensor through the sampling nodes.
     - the sensor is loaded in sleep
     - Every gate of the clock generator runs from unswitched VDDA, and EN holds both ramp nodes high in power-down, so every phase and every complement rests at its off level.
     - ``powerdown`` starts with EN low, so the header's output is discharged, and holds the sensor and reference currents in sleep (rows ``sleep_input_current`` and ``sleep_reference_current``); ``clockgen_check`` counts outputs at a wrong level with EN low (row ``clock_sleep_levels``).
   * - 11
     - A 45-cycle conversion window stops with "timestep too small" when the largest time step goes from 20 to 100 ns, or when each clock edge is drawn as one 5 ns ramp, so the conversion converges only at one step size.
     - CI can fail once mismatch, extraction or a corner moves the steps
     - Not fixed. The stop on a falling clock corner is a Newton iterate that is not a number, from an accepted point whose values are all finite, and a 10 % change at the clock gate on the pin at that instant removes it. A 2 ns d_cosim delay, a 1 ps sequencer precision, more CLK capacitance, a higher iteration limit, KLU, a lower pin resistance, a ``pulse`` clock source and a looser charge tolerance each moved the stops without removing them, and so did the redesigned clock generator, whose pin drives one gate (three of six variants complete on commit 254044a). Every bench keeps ten-segment edges and a 20 ns largest step, and the case stands in ``signoff/pending``.
     - ``make window`` runs the window at 20, 50 and 100 ns largest step and with single-ramp edges (doc/transient_window.rst).
   * - 12
     - ``conv_full`` cost 3.0 CPU-seconds per 1 MHz cycle (526 accepted and 168 rejected time points and 2,400 Newton iterations a cycle, 89 % in device evaluation), which set CI at 55 minutes on 8 cores.
     - CI can exceed its time on a 2-core machine
     - Not fixed. Cheaper delay chains in ``clockgen`` overlapped the phases at wake-up, single-ramp edges cut the accepted points by 11 % only and stop the run, trapezoidal integration stopped the window, MIM loads on the delay stages (kept) saved 3 %, and a charge tolerance at ngspice's default floor with KLU stopped ``conv_full``. The cost stands in ``signoff/pending``: 3.7 CPU-seconds per cycle on ``conv_full`` in the 8-core clean-clone run of commit f3b8b73.
     - CPU-seconds, time points and iterations per cycle are in the README and ``doc/transient_window.rst``; ``.ci/run`` prints the CPU time of its test processes.
   * - 13
     - ``ota1_loop`` loaded ota1 with ideal capacitors, so switch resistance and the drawn network never entered the phase margin.
     - a row judged on the wrong circuit
     - Each copy in ``ota1_loop`` is ota1 with ``int1_sc`` itself, its switches held by kit tie cells in phi2 for the row and in phi1, with the second integrator's sampling network attached, for the hold figure. Once drawn, both come from the extracted layout.
     - ``ota1_loop``: ``phase_margin_deg`` (row ``ota1_pm``) and ``hold_phase_margin_deg``.
   * - 14
     - ``int1_step`` started with EN high, so its operating point came from the transient fallback, which can leave the comparator's latch metastable.
     - a run can start from a false state
     - The bench starts powered down and raises EN at 2.2 us, as at wake-up, so the operating point is the defined sleep state.
     - ``int1_step`` at every corner.
   * - 15
     - The schematic is symmetric, so its raw half offset is 0 and CHSL was never seen cancelling an offset, and at 32 cycles one count is 0.6 mV, too coarse to show it.
     - the technique is not shown
     - ``conv_full`` records every decision of its conversion, and the row ``chop_residue`` runs it at two fixed mismatch seeds (``make chop-residue``, outside CI for its time). The record gives the raw offset of one half and the chopped word's distance from the ideal loop's word for the same input and offset. Short mismatch benches give the OTA, comparator and charge-injection offsets at 12 seeds.
     - ``make chop-residue`` (two seeds of ``conv_full``); rows ``ota1_offset``, ``comparator_offset`` and ``int1_injection`` (12 seeds each).
   * - 16
     - Removing every time point that the clock generator sets still leaves about 1.7 CPU seconds a cycle at 293 devices, and the low-voltage circuits add at least 40 devices, so 1.5 CPU seconds a cycle cannot be reached and CI would pass 120 minutes on a 2-core machine.
     - CI time target unreachable
     - Targets of 2.0 CPU seconds a cycle for the normal-mode netlist and 2.4 with the low-voltage circuits, on the 45-cycle window, and at most 120 CPU minutes of simulation in CI. The clock generator is rebuilt with 49 MOS around two bias-starved ramps whose gaps hold from 0.72 to 1.32 V (rows ``clock_gap_low_supply_slow`` and ``clock_gap_low_supply_fast``), the comparator loses 7 MOS, and the model benches extract their parameters once for each corner and seed. KLU saved 8 % more but stopped ``conv_selftest`` at slow and stays only in ``powerdown``. The window costs about 2.9 CPU seconds a cycle on a quiet machine, 14 % less than before, and ``conv_full`` 3.54 against 4.10 CPU seconds a cycle side by side with the old netlist, and the target of 2.0 stands unmet in ``signoff/pending`` with three recorded attempts (``doc/transient_window.rst``).
     - The window's accepted and rejected points, iterations and CPU seconds a cycle before and after are in the README and ``doc/transient_window.rst``, together with a window whose clock comes from ideal sources; ``.ci/run`` prints its wall and CPU time; one clean-clone run on two cores is recorded in the README.
   * - 17
     - The model added the OTA offset and the charge-injection offset after the chop had flipped the input, so both cancelled exactly in every word and ``model_offset`` could not see a difference between the straight and the crossed input switches. ``int1_injection`` held CHOP low, so the crossed switches were never measured, and it reached its operating point only through the transient fallback.
     - a row blind to the fault it covers (``offset``)
     - ``int1_injection`` starts powered down, raises EN at 2.2 us and reads three cycles with CHOP low and three with CHOP high. The model takes ``injection_straight_v`` in half A and ``injection_crossed_v`` in half B, so half their difference reaches the word, while the OTA offset stays behind the chopper in both halves.
     - ``int1_injection`` at 12 seeds prints both halves and their residue; ``model_offset`` at 12 seeds on the per-half figures; ``make chop-residue`` on the layout with supply tracks (README).
   * - 18
     - ``ota2_loop`` loaded ota2 with ideal capacitors in the phi2 network only. In phi1 the feedback factor rises from about 0.67 to 0.97 and the load falls, and the row read 89.5 deg at every corner. The model's ota2 gain curve came from the same stand-in.
     - a row judged on the wrong circuit (``ota2_pm``)
     - ``ota2_loop`` loads each copy of ota2 with ``int2_sc`` itself and the comparator on its outputs, held by kit tie cells in phi2 and in phi1, and the row takes the smaller margin. ``benches/ota2_levels.sp`` gives the model's gain curve in the same network held in phi2.
     - ``ota2_loop`` at tt, slow and fast and at the crossing ``fast_cold_high``: 86.0, 86.2, 85.7 and 85.6 deg in phi1, the worse phase.
   * - 19
     - ``tools/wakeup.py`` judged each common mode against the mean of its own last samples, so a common mode stuck at 0.2 V read 7.83 us and passed.
     - a broken circuit passes (``wakeup``)
     - Both common modes are judged against the reference midpoint (REFP + REFN) / 2, which the bench records and both CMFB loops must reach, within 20 mV, and the bias within 2 % of its final value, which must lie within 35 % of the 125 mV design value across the bias resistor. The check showed the first integrator 33 mV under its target at slow, and both CMFB loops now refresh to replicas of their OTAs' balance level (``doc/design_failures.rst``).
     - ``tests/test_wakeup.py``: a common mode stuck at 0.2 V and a bias at half current fail; ``wakeup`` at tt, slow and fast, which prints each common mode's distance from its target.
   * - 20
     - ``tools/settle.py`` took the final value 2 ns before phi2 ended, so a slow doublet passed: tau 20 ns with a 0.5 % doublet of 1 us read 202 ns, while the true error at 400 ns is 0.34 %.
     - a broken circuit passes (``int1_settling``)
     - ``int1_step`` holds one phi2 for 2.47 us, and the 0.1 % band is judged against the end of that phase. A record without exactly one phi2 of at least 2 us fails.
     - ``tests/test_settle.py``: the doublet reads about 1.4 us and fails the row; ``int1_step`` at tt, slow and fast.
   * - 21
     - Reset residues reached the model through a default of 0, the phi2 window (480 ns) and the slew load were typed in, and a1, c2 and d2 came from MIM geometry with a typed-in fringe (a1 = 0.2004 against 0.2009 on the drawn network).
     - a model parameter not taken from the circuit
     - Every parameter is read with no default and a missing one stops the model. a1 and the output load come from ``int1_sc_ratio`` on the extracted network, c2, d2 and Cs2 from ``int2_sc_ratio``, the phi2 window from ``clockgen_check`` and the residues from ``int1_step``, each at the corner and seed, and the decks that ``model/params.py`` ran as Python strings are plain decks in ``benches/``.
     - ``tests/test_model_params.py``: a parameter file without a residue, an injection figure, the phi2 window or a1 stops the model; ``model_sndr`` prints the measured a1, c2, d2, phi2 window, slew load and residues.
   * - 23
     - The sequencer changed ``dac_force`` on the falling edge, inside the 10.6 to 19.5 ns for which p2d still holds the DAC switches closed. When ``y`` differed from the forced +1, the select flipped there and stepped the DAC plate of Cs1 by Vref while its bottom plates floated, taking them to about -0.3 V, where the off bottom-plate switch draws charge from the summing node. The error depends on the previous half's state, so CHSL does not cancel it.
     - an error that no row sees
     - ``dac_force`` changes on the rising edge, high through the wake-up and cycle 0 of each half, and its output delay is taken from that edge.
     - ``select_hold`` at -0.46 V reads the lowest floating bottom plate of Cs1 over the first cycles of both halves (row ``select_hold``, at least 0 mV) and counts select edges inside p2d: -306, -310 and -280 mV with 4, 6 and 4 edges at tt, slow and fast on commit 4c8354d with the bench added, and +248, +256 and +238 mV with none on commit 466f40e (``signoff sim``, extracted first integrator). ``tests/logic/sequencer_tb.sv`` fails a force edge away from a rising edge, and ``digital_check`` counts them.
   * - 24
     - ``conv_selftest`` stopped at slow (52.0438 us) at the start of phase 1. ngspice stepped 7.2 ns across the rise of p1e, in which the StrongARM makes its whole decision, the latch's 2 fF nodes threw the Newton iterate to 16 V and then 300 V, and junctions at 1e6 to 1e8 V returned NaN. The kit's PSP devices are evaluated at the failed iterate on every retry, so no shorter step recovered. Before the stop, 31 attempts in 25 of its 52 cycles had run away and happened to recover.
     - a locked row stops at one corner (``convert_selftest``)
     - The clock source of every converter bench (``benches/clock_edges.sp``) has flat corners every 4 ns from 22 to 58 ns after each falling edge, where p1e rises 29 to 50 ns after the edge over the corners and crossings, and a corner 1 ns before each edge. Its period repeats from the 58 ns corner, because a period that began on the falling edge sometimes left ngspice no next corner, and the first step then crossed the whole edge. Every internal node of the comparator has a wire estimate, and ``gshunt=1e-12`` takes the operating point of every deck that holds the integrators without the transient fallback. The datasheet says what a converter transient needs.
     - ``conv_selftest`` gives 412 and -248 at tt, slow and fast; ``tools/runaways.py`` on a reporting build of PSP103 counts 3, 47 and 1 runaway attempts in the 45-cycle window at tt, slow and fast before the flat corners and 1, 0 and 2 after, none of them nonfinite (``doc/transient_window.rst``); ``make window`` completes all six variants.