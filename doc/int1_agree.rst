First-integrator agreement
==========================

The ``int1_agree`` bench holds the behavioural model's first integrator against the transistor circuit. Both are driven by the same input and the same recorded feedback bitstream for 200 cycles, and their outputs are compared as the second integrator samples them. The row ``agreement`` allows at most 5 mV rms of difference at every corner.

Transistor side
---------------

``benches/int1_agree.sp`` holds ``int1`` (``ota1`` and ``int1_sc``, extracted), loaded by ``int2`` as in the converter, with ``bias`` and ``clockgen`` on transistors. The comparator and the sequencer are left out, and their outputs come from the recorded stimulus instead:

=====================  ========================================================================
Signal                 Source
=====================  ========================================================================
INP, INN               recorded pin levels through 1 kohm, moved in phi2 with 20 ns edges
REFP, REFN, CLK, EN    as in ``int1_step``: 1 kohm per pin, ten-segment 5 ns clock edges
rst, chop              recorded levels through 1 kohm and ``sg13g2_buf_2``, as in ``digital``
dp, dpb, dn, dnb       recorded decision through 1 kohm, ``sg13g2_buf_2``, ``sg13g2_inv_1``, and
                       ``sg13g2_nand2_2`` with ``sg13g2_inv_2`` gated by p2d, as in ``comparator``
=====================  ========================================================================

The reset and chop levels move in the phi2 ahead of the cycle that they belong to, where they gate no phase, and the decision moves 200 ns into phi1 of its own cycle, while p2d holds the DAC selects off. EN rises at 2.2 us and cycle 0 starts on the falling clock edge at 23 us, after the sequencer's 20 wake-up cycles, which hold the reset and a +1 decision.

The output of cycle n is read 2 ns before early phase 1 falls in cycle n + 1, where the bottom plates of ``int2_sc`` open. It is the output after the phi2 of cycle n. The outputs are shorted in phi1 of a reset cycle, so the cycle ahead of a reset reads the reset level. ``tools/int1_samples.py`` takes these samples from the deck's trace and fails if a phase 1 is missing or falls outside its cycle.

Stimulus
--------

``tools/agree_stimulus.py`` writes ``tests/cases/int1_agree_stimulus.txt`` (the replay table) and ``tests/cases/int1_agree_sources.sp`` (the pin sources of the deck), and a test checks that the committed files are exactly what it writes. The pin input is 0.48 V cos(2 pi n / 160), the edge of the usable range. Cycles 0 and 100 are reset cycles with +1 forced, the input is straight in cycles 0 to 99 and crossed from cycle 100 on, and the decisions come from the ideal loop (``tools/ideal_loop.py``). In the ideal loop this takes the first integrator from -0.32 to +0.41 V.

Each line of the replay table reads ``cycle u_v y rst``, with u_v the differential input that the sampling capacitors see (crossed in the second half), y 1 for +1 and 0 for -1, and rst 1 in a reset cycle.

Comparison
----------

``benches/int1_agree.sh`` is the bench's command. It runs the deck with the corner's header and netlist, ``python3 model/params.py params.txt``, ``build/model/int1_replay params.txt stimulus.txt model.txt`` and ``tools/agree.py``. It fails before the transistor run if the model is not built. ``tools/agree.py`` fails on a missing, extra, repeated or unreadable cycle in either file, and on a transistor output under 55 mV rms, a third of what the stimulus gives.

================  ============================================================
Figure            Meaning
================  ============================================================
rms_mv            rms of model less transistor over the 200 cycles
max_mv            largest difference
worst_cycle       cycle of the largest difference
swing_mv          rms of the transistor output
model_swing_mv    rms of the model output
transistor_cpu_s  ngspice's analysis time of the transistor run
================  ============================================================

Results
-------

The runs below are ``signoff sim signoff/halfcyclechopadc.toml int1_agree --corner CORNER`` at tt, slow and fast on commit 76a9aa5 with the comparator added to the bench's ``cell`` list, with ``ota1`` and ``int1_sc`` extracted and the other blocks as schematics, one ngspice thread each and three at a time. The model side is ``model/params.py`` and ``build/model/int1_replay`` at the same corner, without the model's noise terms, because the transient has no device noise.

=======  ======  ======  ===========  ========  ==============  =====
Corner   rms mV  max mV  Worst cycle  swing mV  model swing mV  CPU s
=======  ======  ======  ===========  ========  ==============  =====
tt       0.494   1.08    196          164.2     164.3           578
slow     0.450   0.99    196          164.1     164.2           615
fast     0.553   1.19    196          164.2     164.3           570
=======  ======  ======  ===========  ========  ==============  =====

The CPU column is ngspice's analysis time of the transistor run. The parameter runs of ``model/params.py`` add about 56 to 69 CPU seconds at tt (``doc/behavioural_model.rst``).

Before the model was built, a replay of the ideal loop (``first_samples`` in ``tools/ideal_loop.py`` with a1 = 1/5 and Vref = 0.6 V) stood in for it in the same bench, and the transistor outputs lay 0.550, 0.510 and 0.613 mV rms from it at tt, slow and fast. Sampled outputs of those transistor runs, in mV:

=====  =======  =======  =======  ==========
Cycle  tt       slow     fast     Ideal loop
=====  =======  =======  =======  ==========
0      -24.07   -24.06   -24.07   -24.00
1      192.61   192.52   192.69   191.92
2      409.05   408.87   409.14   407.62
50     8.36     8.24     8.40     7.88
98     -255.68  -255.64  -255.64  -255.96
99     0.00     0.00     0.00     0.00
100    -52.28   -52.27   -52.30   -52.12
101    133.53   133.47   133.59   133.04
150    -203.48  -203.43  -203.47  -203.42
199    -57.72   -57.68   -57.56   -58.76
=====  =======  =======  =======  ==========

The transistor steps are about 0.35 % larger than those of a1 = 1/5. The drawn ratio is 0.2009 (``int1_sc_ratio``), and the model reads 0.20039, 0.20035 and 0.20044 from the extracted netlist at tt, slow and fast. Because the bitstream is recorded and not decided by the circuit, nothing pulls the two integrators back together, so a difference in a1 or in the input-referred offset adds up over a half and the largest difference falls at cycle 196, near the end of the second half. For example, 0.1 mV of input-referred offset between model and transistor grows to 2 mV by the end of a 100-cycle half. Cycle 99, ahead of the second reset, reads under 0.01 uV at every corner, because the reset switches short the outputs while ``int2_sc`` samples them.

The transistor run costs 570 to 615 CPU seconds for 224 simulated cycles, 2.5 to 2.7 seconds a cycle, at about 516 accepted and 152 rejected points a cycle. That is nearly the point count of the whole converter on the transient window (521 and 157), so the clock and switch edges of the first integrator and the clock generator set the step count, and the rest of the converter adds about a third to the cost of each point.
