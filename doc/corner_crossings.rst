Corner crossings
================

CI judges every row at three corners: tt (1.2 V, 27 C), slow (ss, 1.08 V, -40 C, wcs passives) and fast (ff, 1.32 V, 85 C, bcs passives). The specification's ranges also allow fast transistors hot at the lowest supply and cold at the highest, and passives that move against the transistors. The shortest bench of each block is run once at these four crossings, outside CI. As in CI, ``ota1`` and ``int1_sc`` are simulated from their extracted layouts and every other block from its schematic with estimated wire loads.

.. list-table::
   :header-rows: 1
   :widths: 24 12 12 12 40

   * - Crossing
     - MOS
     - Supply
     - Temperature
     - rppd and cap_cmim
   * - ``fast_hot_low``
     - ff
     - 1.08 V
     - 85 C
     - bcs
   * - ``fast_cold_high``
     - ff
     - 1.32 V
     - -40 C
     - bcs
   * - ``slow_mos_fast_rc``
     - ss
     - 1.2 V
     - 27 C
     - bcs
   * - ``fast_mos_slow_rc``
     - ff
     - 1.2 V
     - 27 C
     - wcs

Slow transistors cold at the lowest supply are the slow corner of CI and are not repeated here.

Running
-------

The crossings have their own configuration, ``crossings/crossings.toml``, which holds the four corners, the benches below and rows that repeat the specification's limits for them. It lies outside ``signoff/`` because CI runs every configuration there. The run is::

    make crossings

which builds the logic and the layouts and then calls ``signoff sim crossings/crossings.toml bias_start ota1_loop ota2_loop clockgen_check comparator_check int1_step digital_check powerdown -j 2 --out build/crossings`` and leaves the table in ``build/crossings/spec/table.md``. It takes about 7 CPU minutes. The sleep rows are judged at the temperature of each crossing, whereas the specification's rows hold them at 85 C at every corner.

Results
-------

The figures below are from one run of ``make crossings`` (``signoff sim crossings/crossings.toml`` with the benches above, ``-j 2 --out build/crossings``) on the extracted first integrator and the schematics of the other blocks, with the files of commit 254044a: the clock generator of two bias-starved ramps (49 MOS) with CLK on its EN-gated NAND alone, the 44-MOS comparator and ngspice's sparse solver in every deck. In that run ``powerdown`` found no operating point at ``slow_mos_fast_rc``, so the deck got ``.option klu`` (commit c1c40c0), and its three rows come from ``signoff sim crossings/crossings.toml powerdown -j 3`` on that deck.

.. list-table::
   :header-rows: 1
   :widths: 30 14 11 11 11 11 12

   * - Row
     - Limit
     - fast_hot_low
     - fast_cold_high
     - slow_mos_fast_rc
     - fast_mos_slow_rc
     - Bench
   * - bias start-up after a 10 us supply ramp (us)
     - at most 20
     - 9.14
     - 9.03
     - 9.26
     - 9.06
     - ``bias_start``
   * - first OTA DC gain (dB)
     - at least 60
     - 73.5
     - 75.8
     - 76.9
     - 76.1
     - ``ota1_loop``
   * - first OTA phase margin (deg)
     - at least 55
     - 97.2
     - 93.2
     - 98.0
     - 95.3
     - ``ota1_loop``
   * - second OTA phase margin (deg)
     - at least 55
     - 89.6
     - 89.4
     - 89.5
     - 89.4
     - ``ota2_loop``
   * - first integrator settling to 0.1 % (ns)
     - at most 400
     - 143.9
     - 142.0
     - 133.7
     - 190.3
     - ``int1_step``
   * - first-integrator step, full-scale input (mV)
     - 235.2 to 244.8
     - 241.1
     - 241.1
     - 241.1
     - 240.8
     - ``int1_step``
   * - smallest non-overlap gap (ns)
     - at least 5
     - 14.42
     - 23.37
     - 15.54
     - 22.52
     - ``clockgen_check``
   * - early to delayed phase (ns)
     - at least 3
     - 9.38
     - 17.29
     - 12.87
     - 15.74
     - ``clockgen_check``
   * - clock outputs at a wrong level with EN low
     - 0
     - 0
     - 0
     - 0
     - 0
     - ``clockgen_check``
   * - wrong comparator decisions, both DAC selects on
     - 0, 0
     - 0, 0
     - 0, 0
     - 0, 0
     - 0, 0
     - ``comparator_check``
   * - first self-test word after EN (cycles)
     - 84
     - 84
     - 84
     - 84
     - 84
     - ``digital_check``
   * - analog supply current powered down (uA)
     - at most 0.5
     - 0.110
     - 0.0052
     - 0.00069
     - 0.017
     - ``powerdown``
   * - sensor pin current with EN low (nA)
     - at most 1
     - 0.064
     - 0.0080
     - 0.0021
     - 0.013
     - ``powerdown``
   * - reference current with EN low (nA)
     - at most 5
     - 1.14
     - 0.0024
     - 0.0038
     - 0.096
     - ``powerdown``

The same runs give these figures, which no row holds.

.. list-table::
   :header-rows: 1
   :widths: 38 12 12 12 12 14

   * - Figure
     - fast_hot_low
     - fast_cold_high
     - slow_mos_fast_rc
     - fast_mos_slow_rc
     - Bench
   * - first OTA gain at +-0.45 V differential output (dB)
     - 49.8
     - 75.4
     - 74.7
     - 75.2
     - ``ota1_loop``
   * - phi1 hold-loop phase margin (deg)
     - 92.3
     - 85.8
     - 94.6
     - 90.2
     - ``ota1_loop``
   * - common-mode loop phase margin (deg)
     - 100.0
     - 91.5
     - 101.1
     - 97.7
     - ``ota1_loop``
   * - second OTA DC gain (dB)
     - 43.8
     - 48.6
     - 45.4
     - 47.3
     - ``ota2_loop``
   * - reset residue at the start of phi2 (uV)
     - 79.4
     - 36.3
     - 16.2
     - 8.6
     - ``int1_step``
   * - voltage across the bias resistor (mV)
     - 146.9
     - 104.8
     - 125.0
     - 125.3
     - ``bias_start``
   * - comparator decision time (ns)
     - 0.70
     - 0.49
     - 0.99
     - 0.58
     - ``comparator_check``
   * - phase overlaps, wake-up included
     - 0
     - 0
     - 0
     - 0
     - ``clockgen_check``

The run was repeated on commit a233169, whose converter benches take the clock with flat corners across the comparator's decision (``benches/clock_edges.sp``), whose comparator has a wire estimate on every internal node, whose sequencer changes ``dac_force`` on the rising edge and whose options add ``gshunt=1e-12``. Every row was met at every crossing, and the figures of the rows moved little: the smallest gap stays 14.42 ns at ``fast_hot_low``, settling is 123.4 to 146.4 ns, the step 240.8 to 241.2 mV, the first OTA gain 77.5 to 80.8 dB and its phase margin 85.6 to 90.2 deg, the second OTA's margin 85.6 to 86.2 deg, bias start-up 9.03 to 9.26 us, and ``powerdown`` reads at most 0.113 uA, 0.063 nA from the sensor pins and 1.18 nA from the references, all at ``fast_hot_low``. ``powerdown``, which keeps ``.option klu``, still reaches its operating point through ngspice's transient fallback at ``fast_cold_high`` and ``slow_mos_fast_rc``, and every other deck of the run converges directly.

Misses
------

Every row is met at every crossing. The following were found on the way or lie close to a limit.

``int1_step`` had no operating point at ``fast_cold_high`` and ``slow_mos_fast_rc`` in the first run of the crossings. Newton iteration, gmin stepping, source stepping and the transient start all failed and left every node at nan, with EN high or low at the start. In sleep the nodes behind the power-down headers (``vddo`` of both OTAs, ``vddb`` of the bias, the stacks of the comparator and of the clock drivers) are held only by leakage, and nodesets of those nodes and changes of gmin, abstol, the iteration limits or the solver did not help. The bench now sets ``.option rshunt=1e11``, 100 Gohm from every node to ground, and runs at every crossing in the table above.

The reset residue of the drawn first integrator read 86.9 uV at ``fast_mos_slow_rc`` in the first run of the crossings, above the 50 uV that the error budget allows for it, and the output shorts were mended. With the redesigned clock generator it reads 79.4 uV at ``fast_hot_low`` (ff, 1.08 V, 85 C) and 36.3 uV at ``fast_cold_high``. The figure is the differential output 2 ns before p2e rises. The reset opens with the delayed phase, about 10 ns before p2e at ``fast_hot_low``, and a copy of the bench on an earlier netlist of the generator that saved the outputs showed them still settling from the charge that the reset and the input switches inject. With the reset on the early phase the figure rose at the CI corners (50.5, 30.8 and 78.8 uV at tt, slow and fast against 6.7, 3.6 and 16.3 uV) and read 149.7 uV at ``fast_hot_low``, so the delayed phase was kept. No row holds the residue.

``powerdown`` found no operating point at ``slow_mos_fast_rc`` with the sparse solver: gmin stepping, source stepping and the transient start failed with every node at nan. With ``.option klu`` in the deck it converges at every crossing and CI corner.

With the four-stage clock generator ``clockgen_check`` found p1e and p2e above half the supply together for a moment at the EN rising edge at ``slow_mos_fast_rc``. The redesigned generator starts no phase until the bias current flows, and no overlap is found at any crossing.

The first OTA keeps 49.8 dB at +-0.45 V differential output at ``fast_hot_low``, against 54.9 dB at the fast corner. The ideal loop tolerates gains down to about 50 dB, and the first integrator reaches 0.41 V only at the edge of the usable input.

The smallest non-overlap gap was 5.38 ns at ``fast_cold_high`` with the four-stage generator. The redesigned generator's gaps follow the bias current, which falls when cold, and the smallest gap of the crossings is now 14.42 ns at ``fast_hot_low``. The row ``clock_gap_cold`` keeps the cold fast case in CI, and the rows ``clock_gap_low_supply_slow`` and ``clock_gap_low_supply_fast`` hold the gaps at 0.72 V and 0.88 V.
