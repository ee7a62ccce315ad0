Behavioural model
=================

The behavioural model is the converter in real-number SystemVerilog, built with Verilator 5.046 by ``make model`` into ``build/model/``. Its sequencer is ``logic/sequencer.sv`` itself, instanced unchanged, so the words, the reset, the chop and the DAC force come from the RTL that is synthesised. The two integrators and the comparator are real-number modules whose terms are read at run time from a parameter file, so one build serves every corner and seed. The parameter file is written by ``model/params.py`` from short ngspice decks of the blocks at the corner and seed that signoff sets, with the first integrator's core from its extracted layout.

Structure
---------

.. list-table::
   :header-rows: 1
   :widths: 28 72

   * - File
     - Contents
   * - ``model/model_pkg.sv``
     - parameter file reader, seeded Gaussian and flicker generators, OTA error table
   * - ``model/int1.sv``
     - first integrator, shared by the full model and ``int1_replay``
   * - ``model/int2.sv``
     - second integrator
   * - ``model/adc_model.sv``
     - model top: 1 MHz CLK, EN, ST, RST_N, input, comparator, sequencer, word record
   * - ``model/int1_replay.sv``
     - first integrator alone, driven from a stimulus file
   * - ``model/main.cpp``
     - Verilator main, which passes positional arguments to the model as ``+arg1=``, ``+arg2=`` and so on
   * - ``model/params.py``
     - parameter extraction from block simulations

Each cycle follows the transistor circuit. At the falling CLK edge (start of phi1) the sequencer's RST clears both integrators, the input that the sampling capacitors hold is set with CHOP applied, and the comparator decides on v2. The sequencer samples the decision at the rising edge. In phi2 the second integrator takes v1 as it was held through phi1, and then the first integrator integrates, both with the DAC select y or the cycle-0 force. A word is recorded whenever DRDY is asserted.

Equations
---------

The first integrator solves the charge balance at its virtual ground for the new output. With e(v) the differential input error that holds the OTA output at v,

    v1' + (1 + a1) e(v1') = v1 + e(v1) + a1 (u + vos1 + vinj(CHOP) + n1 - y Vref)

where u is the input as sampled, vos1 the OTA offset, vinj the charge-injection imbalance of the input switches that CHOP selects (the straight ones in half A, the crossed ones in half B) as an input term, n1 the sampled noise and Vref = 0.6 V. u has already passed the chopper, so vos1 and the part of vinj common to both switch sets cancel in the word, while half the difference between the two injection figures remains as an offset. The result is then limited by slewing and single-pole settling over phi2 and clipped at the OTA's swing. The second integrator obeys the same balance with its own error table,

    v2' + (1 + c2 + d2) e2(v2') = v2 + e2(v2) + c2 (v1 + n2) - d2 y Vref

and y = 1 when v2 > vosc, the comparator offset. a1 = Cs1 / Ci1 is measured on the extracted ``int1_sc`` by ``int1_sc_ratio``, and c2 = Cs2 / Ci2 and d2 = Cd2 / Ci2 on ``int2_sc`` by ``int2_sc_ratio``, each from the pin currents with the switches held in phi2 at the corner. At each reset the integrators take the residue that ``int1_residue`` measures, not 0.

Parameters
----------

.. list-table::
   :header-rows: 1
   :widths: 26 38 36

   * - Parameter
     - Source
     - Use
   * - ``a1``, ``cs1_f``, ``ci1_f``
     - ``int1_sc_ratio`` on the extracted network, switches held in phi2
     - first loop coefficient, kT/C, feedback factor and slew load
   * - ``c2``, ``d2``, ``cs2_f``
     - ``int2_sc_ratio`` on ``int2_sc``, switches held in phi2
     - second loop coefficients, kT/C
   * - ``ota1_level_k``, ``ota1_error_k``, ``ota1_swing`` (and ``ota2_``)
     - each OTA in its own network held in phi2 (``int1_sc``, ``int2_sc``) with bench servos, incremental gain (at 10 Hz for ota1 and 1 kHz for ota2) for differential outputs from -0.9 to +0.9 V in 50 mV steps
     - error e(v) = integral of dv / A(v) from 0, linear between points and beyond the ends; the swing ends where the gain falls under 20 dB or the servo lets go
   * - ``ota1_tau_s``
     - phi2 loop-gain crossover by voltage and current injection from 1 to 100 MHz, as in ``ota1_loop``
     - tau = 1 / (2 pi f_c)
   * - ``ota1_slew_vps``
     - output current of ``ota1`` with its outputs held at 0.6 V and the input pair overdriven
     - twice that current over ``ota1_slew_load_f``, which is Ci1 in series with Cs1, plus the rest of the load that ``int1_sc_ratio`` measures at each output and the output wire estimate of ``analog/int1.sp``
   * - ``ota1_noise_v``
     - ``.noise`` of ``ota1`` and the switches of ``int1_sc`` in phi2, integrated from 10 kHz to 1 GHz, times Ci1 / (Ci1 + Cs1)
     - Gaussian sample each cycle, an estimate
   * - ``ota1_flicker_v2``
     - the same density from 100 Hz to 100 kHz fitted as white + Kf / f + Kc / f^2
     - 1 / f term Kf, a sum of 13 first-order processes from 0.1 Hz to 100 kHz, an estimate
   * - ``ktc1_noise_v``, ``ktc2_noise_v``
     - 2kT / Cs1 of the phi1 sample, and 4kT / Cs2, at the corner's temperature
     - Gaussian sample each cycle, an estimate
   * - ``ota1_offset_v``, ``comparator_offset_v``
     - the circuits of ``ota1_offset`` and ``comparator_offset`` at the seed that signoff sets
     - input offset, comparator threshold
   * - ``injection_straight_v``, ``injection_crossed_v``
     - ``int1_injection`` at the seed, three cycles with CHOP low and three with CHOP high
     - input offset of half A and of half B
   * - ``phase2_s``
     - ``clockgen_phase2``, the circuit of ``clockgen_check`` cut to the phi2 window, from the last phase-2 switch turning on to the first turning off, the shorter of a cycle with CHOP low and one with CHOP high
     - settling time
   * - ``int1_reset_residue_v``, ``int2_reset_residue_v``
     - ``int1_residue``, the circuit of ``int1_step`` without its held phi2, each integrator's differential output 2 ns before phi2 opens after a reset, mean of the cycles at 9 and 10 us
     - output after a reset
   * - ``seed``
     - ``SIGNOFF_SEED``, or 1 when it is not set
     - every noise stream

The noise fit leaves out the 1 / f^2 part, because it is the leakage current of the off switches integrated on Ci1 in the ``.noise`` analysis, which the sampled loop sees as a small input current. Fitted at 100 Hz alone, it had raised the flicker term by a factor of 2.6 at the fast corner. Every parameter must be in the file, and one that is missing stops the model (``tests/test_model_params.py``).

Parameter decks
---------------

``model/params.py`` runs ten plain decks from ``benches/``, each with the corner's header and netlist placed under its title line as signoff places them, in ``$SIGNOFF_DIR/params/``, and writes the CPU time of each to ``cpu_seconds.txt`` there. Four of them are CI benches as they stand (``int1_sc_ratio``, ``ota1_offset``, ``comparator_offset``, ``int1_injection``). ``clockgen_phase2`` and ``int1_residue`` hold the circuits, loads and start from power-down of ``clockgen_check`` and ``int1_step`` and simulate only what the model reads. ``int1_residue`` keeps the 2 ns largest step of ``int1_step``, because 10 ns moved the first residue at slow from -11.05 to -8.34 uV. The level sweeps skip the direct Newton step of each operating point (``option noopiter``), which failed at all 37 levels and went to gmin stepping anyway. The level sweeps keep the operating point that each ``ac`` analysis solves (``option keepopinfo``), so every level costs one operating point. ``ota1_model`` reads the gain at 10 Hz. ``ota2_levels`` reads it at 1 kHz, far under the 27 kHz pole of ota2, because at 85 C the leakage of the off switches of ``int2_sc`` into its high-impedance nodes still raised the 10 Hz gain at 0.45 V by 28 %.

.. list-table::
   :header-rows: 1
   :widths: 20 62 18

   * - Deck
     - Simulation
     - CPU-seconds at tt
   * - ``int1_sc_ratio``
     - extracted ``int1_sc`` held in phi2, four ``ac`` points at 10 kHz
     - 0.3
   * - ``int2_sc_ratio``
     - two copies of ``int2_sc``, one held in phi1 and one in phi2, ``ac`` at 10 kHz
     - 0.3
   * - ``clockgen_phase2``
     - 13.6 us of the clock generator and bias
     - 7.6
   * - ``int1_residue``
     - 11.1 us of both integrators with the clock generator and the comparator
     - 41.3
   * - ``ota1_model``
     - ``.noise`` of ota1 in the phi2 network from 100 Hz to 1 GHz, its phi2 loop gain from 1 to 100 MHz, then one ``ac`` point at each of the 37 output levels
     - 10.9
   * - ``ota2_levels``
     - ota2 in ``int2_sc`` held in phi2, one ``ac`` point at each of the 37 output levels
     - 5.5
   * - ``ota1_slew``
     - operating point of ``ota1`` with the input pair overdriven
     - 0.4
   * - ``ota1_offset``
     - one operating point
     - 0.4
   * - ``comparator_offset``
     - 18 us of bisection
     - 4.5
   * - ``int1_injection``
     - 12.6 us of both integrators with the clock generator and the comparator, CHOP raised at 9 us
     - 31.3
   * - total
     -
     - 102.5

The times come from ``model_sndr`` at tt in the clean-clone CI run of commit 9115046, on six cores that the rest of CI shared. Every run of ``model_sndr``, ``model_offset`` and ``int1_agree`` pays them once. Two runs of ``model_sndr`` at tt on a shared machine took 144 CPU-seconds with ``clockgen_check`` and ``int1_step`` in place of the two decks of their own (commit 8a3e7a0) and 126 with them (commit af9775e).

Command lines
-------------

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - Command
     - Effect
   * - ``python3 model/params.py OUTFILE``
     - writes the parameters as "name = value" lines, under signoff, and exits non-zero when a deck fails or a figure is missing
   * - ``build/model/adc_model RUNFILE WORDS``
     - runs the converter on the parameters in RUNFILE together with the run settings ``words``, ``st``, ``input_dc``, ``tone_amplitude``, ``tone_bins``, ``levels`` with ``level_k`` (one DC level a conversion) and ``noise``, every one of which must be given, and writes "index dout result_a" for every word
   * - ``build/model/int1_replay PARAMS STIMULUS OUTPUT``
     - runs the first integrator alone from lines "cycle u_v y rst chop" and writes "cycle v1_v" after each phi2

``int1_replay`` leaves the noise terms out, because the transient that it is compared with has no device noise. Every file that cannot be opened, every missing parameter and every unreadable line stops the model with a non-zero exit.

Benches
-------

``benches/model_bench.py`` runs the model under signoff as command benches. Each run extracts its own parameters first, at the corner and seed of that run.

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Bench
     - Run and figures
   * - ``model_sndr``
     - 2,048 words of a -6 dBFS tone (0.3 V peak) with 211 periods in the record (100.6 Hz). The tone is coherent, so the spectrum is taken without a window and every bin but DC and bin 211 counts as noise and distortion (``tools/spectrum.py``). Prints ``sndr_db`` and the noise estimates. The bench then runs a conversion at 0.72 V (1.2 times full scale) followed by one at +0.25 V, and a lone conversion of +0.25 V, on the same parameters and without device noise. ``overload_error_counts`` is the second word less the lone one.
   * - ``model_offset``
     - 32 words at 0 V. ``offset_uv`` is the mean chopped word as an input, ``raw_offset_uv`` the mean input of half A alone.
   * - ``model_sweep``
     - ``make sndr-sweep`` (``long/sndr_sweep.toml``): ``model_sndr`` at ten amplitudes from -80 to -1 dBFS, at tt

The planted fault ``tests/faults/int1_ci_fifth.patch`` draws Ci1 at the size of Cs1 in ``analog/int1_sc.sp`` and ``layout/int1_sc.py``. Through the extracted netlist the model reads a1 = 1.00, and ``model_sndr`` at tt falls to 28.7 dB (``signoff sim`` on a patched copy), so it is aimed at row ``sndr``.

Results
-------

The figures come from the model with parameters from the extracted first-integrator core (40/2 um input pair) and schematic blocks, each from the clean-clone CI run of commit 9115046. The noise terms are estimates.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure
     - Limit
     - tt
     - slow
     - fast
   * - SNDR, -6 dBFS tone (dB)
     - at least 78
     - 85.53
     - 84.67
     - 84.98
   * - overload, second word less the lone word (counts)
     - within +-5
     - 0
     - 0
     - 0
   * - second word at +0.25 V less the exact 109,013.3 counts
     -
     - -11.3
     - -13.3
     - -9.3
   * - white noise after decimation, estimate (uV rms)
     -
     - 7.36
     - 7.85
     - 8.14
   * - OTA1 flicker at 1 kHz, input-referred, estimate (nV/rtHz)
     -
     - 265
     - 311
     - 282
   * - a1 from ``int1_sc_ratio`` on the extracted network
     -
     - 0.20091
     - 0.20082
     - 0.20102
   * - phi2 window from ``clockgen_phase2`` (ns)
     -
     - 457.0
     - 450.8
     - 460.6
   * - first-integrator reset residue from ``int1_residue`` (uV)
     -
     - -14.90
     - -14.25
     - -6.76
   * - phi2 time constant (ns)
     -
     - 14.0
     - 15.3
     - 12.3
   * - slew load (pF)
     -
     - 1.279
     - 1.395
     - 1.161

With the 10/1 um input pair the same bench gave 81.45, 81.65 and 80.87 dB and 543, 526 and 583 nV/rtHz (clean-clone CI run of commit f3b8b73), and at tt those parameters gave 87.1 dB without the flicker term. c2 and d2 from ``int2_sc_ratio`` are 0.3344 and 0.1344 at every corner.

SNDR against amplitude
----------------------

``make sndr-sweep`` at tt on commit 9115046 (model, extracted first-integrator core with the 40 um input pair, CMFB loops referred to the five-MOS OTA replicas, noise terms estimated) gives the SNDR below, with the 100.6 Hz tone of ``model_sndr``. The SNDR rises with the amplitude up to -1 dBFS, so the converter stays noise-limited and shows no overload there, and the peak of the sweep is 89.6 dB at -1 dBFS. The same sweep on commit e25a8dc, with the 19- and 8-MOS replicas, peaked at 89.5 dB, and on commit 4011bb4, before the replicas, it gave the same figures within 0.03 dB. Note that the tone's peak at -1 dBFS (0.535 V) lies beyond the +-0.48 V of usable DC input. The same sweep on commit f3b8b73, with the 10 um pair, peaked at 86.1 dB at -1 dBFS and gave 81.5 dB at -6 dBFS.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Tone (dBFS)
     - SNDR (dB)
   * - -80
     - 12.0
   * - -60
     - 31.9
   * - -40
     - 51.6
   * - -20
     - 71.5
   * - -12
     - 79.7
   * - -6
     - 85.6
   * - -4
     - 87.5
   * - -3
     - 88.6
   * - -2
     - 89.5
   * - -1
     - 89.6

The parameter decks of the CI run of commit 9115046 took 102 CPU-seconds at tt (``cpu_seconds.txt`` of ``model_sndr``), on six cores that the rest of CI shared.

Offset after CHSL
-----------------

``model_offset`` at tt over the 12 seeds of the mismatch rows (the clean-clone CI run of commit 9115046) takes the OTA and comparator offsets and the injection of each half from the transistor decks at each seed. The raw offset of one half follows the OTA offset, and the chopped word leaves at most 11.32 uV against the specification's 50 uV, most of it half the difference between the two injection figures. The mean of 32 words still carries about 3.5 uV rms of noise.

.. list-table::
   :header-rows: 1
   :widths: 10 14 16 14 14 16 16

   * - Seed
     - OTA1 (uV)
     - Comparator (uV)
     - Straight (uV)
     - Crossed (uV)
     - Raw half (uV)
     - Chopped (uV)
   * - 1
     - -310.3
     - -4343.4
     - -4.61
     - 9.33
     - -296.4
     - -8.74
   * - 2
     - 1871.2
     - -5663.4
     - -11.85
     - -13.97
     - 1833.2
     - 0.72
   * - 3
     - -284.4
     - 8555.0
     - 8.74
     - 10.84
     - -260.3
     - -2.29
   * - 4
     - -861.8
     - -1180.7
     - 8.53
     - -14.01
     - -909.6
     - 8.74
   * - 5
     - -1292.8
     - 7733.6
     - 10.98
     - -2.63
     - -1284.5
     - 7.31
   * - 6
     - -1535.6
     - 8055.0
     - 15.83
     - 6.28
     - -1516.2
     - 4.01
   * - 7
     - -890.4
     - -6861.6
     - -14.89
     - -0.64
     - -968.6
     - -5.45
   * - 8
     - -303.9
     - -2752.3
     - -2.68
     - -8.06
     - -327.9
     - 4.44
   * - 9
     - -460.5
     - 1909.5
     - -17.48
     - -40.21
     - -454.6
     - 11.32
   * - 10
     - 766.9
     - -4242.0
     - -2.93
     - -19.43
     - 684.8
     - 6.88
   * - 11
     - 879.7
     - 4825.5
     - 18.33
     - 31.72
     - 824.4
     - -9.46
   * - 12
     - -1137.3
     - 9388.0
     - 3.12
     - 12.02
     - -1089.0
     - -3.87
