Design failures
===============

Each entry is a failure met while the converter was designed, drawn or simulated, with its cause and the fix that went into the design or the benches. Every figure here comes from ngspice runs of the schematic with estimated wire loads, through ``signoff sim signoff/halfcyclechopadc.toml BENCH --corner CORNER`` on the block's own bench (``ota1_loop``, ``bias_start``, ``clockgen_check``, ``comparator_check``, ``wakeup``, ``conv_selftest``, ``conv_full``, ``int1_step``), or from scratch copies of those decks with one element changed, as each entry says.

Converter and integrators
-------------------------

Second integrator clipping inside the input range
   With Ci1 = 4 pF, Cs2 = 0.6 pF and Cd2 = 0.3 pF the ideal loop takes the second integrator to 0.81 V differential at +0.48 V input, well past the +-0.45 V that the OTAs handle. The capacitors were rescaled to Ci1 = 5 pF, Cs2 = 0.5 pF, Cd2 = 0.2 pF and Ci2 = 1.5 pF, which keeps d2 = 2 a1 c2 and brings the peaks to 0.41 V and 0.36 V.

First integrator common mode stuck at 0.2 V after wake-up
   The sinks of the PMOS gain boosters in ``ota1`` were biased from ``cmc``. At wake-up ``cmc`` starts from ground, so the boosters were starved, the PMOS cascodes turned off and the outputs stayed low, which in turn held ``cmc`` low. The sinks now take their bias from a mirror of ``vbp`` inside the OTA, and the common mode settles within two cycles.

Wide single-finger devices
   Above about 20 um per finger the sg13_lv model lost most of its current (a 60 um finger carried 1/25 of the expected current). Every device is split so that a finger is at most 10 um.

Low OTA gain
   A plain folded cascode gave 50 to 63 dB, because an sg13_lv NMOS cascode reaches a gm/gds of only 20 to 30. Both cascodes of ``ota1`` are gain-boosted. The first PMOS booster amplifier was too narrow (0.5/4 um) and left 0.41 V across the top current source, so it was widened to 2.4/2 um.

Output common mode off by 46 mV
   The top current sources of ``ota1`` sat just out of saturation, so ``cmc`` balanced 46 mV below ``vbn``. The ``vbn`` diode in ``bias`` was widened from 0.8 to 1.25 um and the bottom sources of ``ota2`` from 3 to 3.8 um.

First integrator common mode 27 mV under its target at slow
   Judged against its own last samples, the wake-up bench could not see a common mode away from its target. Judged against (REFP + REFN) / 2, the first integrator ended 11 mV under it at tt, 33 mV under at slow (a failed ``wakeup`` row) and 15 mV over at fast. The SC-CMFB refreshed its capacitors between the references and ``vbn``, so the outputs settle at the reference midpoint plus the difference between ``cmc``, where ``ota1`` balances, and ``vbn``. DC decks of the bias with each OTA, outputs held at 0.6 V, gave that difference as -11.3, -27.4 and +5.9 mV for ``ota1`` and +2.0, -5.0 and +9.0 mV for ``ota2`` at tt, slow and fast. ``vbn`` comes from a 1.25/2 um diode, while the sinks of ``ota1`` are 9 um fingers 4 um long, and at that length a 3 um finger carries 22 % less current per um than a 9 um one. The sinks sit in moderate inversion, where 1 % of current moves ``cmc`` by 1 mV, and the top sources of ``ota1`` run 0.14 to 0.18 V from their supply, 6 to 9 % under their saturated current. Each integrator now refreshes its CMFB to the output of a replica of its OTA (``analog/ota1_replica.sp``, ``analog/ota2_replica.sp``) at the OTA's densities, finger widths and drain voltages, which lies within 1.5 mV of the OTA's balance at every corner, and the ``cmc`` pull-down returns to that level instead of ground, so it no longer leaks ``cmc`` at 85 C. ``wakeup`` then reads +2.2, -3.3 and +6.6 mV for the first integrator and +1.4, +0.4 and -2.5 mV for the second. The replicas draw about 23 uA.

Ringing ota1 replica
   The first replica of ``ota1`` ran its NMOS booster loop in a 2.3 MHz limit cycle at tt, because the replica's cascode drain sits on the low-impedance level node and not on a high-impedance output. The swing reached ``refn`` through the gate of the input copy, and ``int1_step`` at tt read 2463 ns. A 2/2 um MOS gate of about 30 fF on the booster output damps it, and kicks decay within 0.5 us at every corner. A 50 fF MIM capacitor in the same place stopped ``wakeup`` at slow with "timestep too small" at 18.04 us on a clock edge.

Diode-connected ota1 replica off the balance level
   The 19-MOS replica of ``ota1`` was cut down to save PSP devices in every converter transient. A PMOS source into a diode-connected 9/4 um sink finger, four MOS, missed ``ota1``'s balance level by +1.4, -3.5 and +7.0 mV at tt, slow and fast (DC decks of the bias with both OTAs, outputs held at 0.6 V and inputs at ``refn``). Its sink drain sits at the level, 0.34 to 0.38 V, while ``ota1``'s booster holds the fold node at 0.12, 0.20 and 0.31 V at slow, tt and fast, and at 4 um the finger carries up to 12 % more current at the higher drain voltage. A cascode on ``vbnc`` and a self-cascode did not follow the fold node over the corners. The replica now has an NMOS cascode in weak inversion whose gate sits 24 kohm of rppd above the level, so that the sink drain follows the fold node the way the booster's level shift does. With the source width trimmed it lies within -0.91 to +0.83 mV of the balance at tt, slow, fast and eight crossings, and the ``ota2`` replica, a source, a cascode on ``vbnc`` and a sink, within -1.48 to +1.37 mV.

Level capacitors that stopped the wake-up at slow
   With 1 pF and 0.5 pF of MIM on the levels of the five-MOS replicas, ``wakeup`` at slow stopped with "timestep too small, cause unrecorded" at 10.0435 us, and with NMOS gate capacitors of 10/10 and 5/10 um in their place at 14.0434 us, both 43 ns after a falling clock edge at the start of phase 1 (``doc/transient_window.rst``). Without them it completes at every corner. The refresh edges then kick the level, so the first common mode ends +5.0 mV from its target at tt (+2.6 mV with the capacitors) and +11.5 mV at fast (+6.7 mV), and the wake-up at fast takes one cycle more, 9.78 us against the 10 us stretch row. Neither replica has a level capacitor.

Bias and clock generation
-------------------------

Bias current of 3.5 uA instead of 2 uA
   Part of the error came from the wide-finger fault above, the rest from moderate inversion and body effect, which raise the voltage across the resistor above n UT ln K. The mirror ratio was set to 20 with a 63 kohm resistor.

Clock generator sleep current of 87.5 nA at the fast corner
   A separate EN PMOS in every driver leaked about 4.3 nA per um of width at ff, 1.32 V and 85 C. The phase pull-ups now share one stacked EN header and every phase has its own EN pull-down, which gives 25.5 nA.

Non-overlap gap of 4.1 ns at the fast corner
   The delay RC of 6 ns was too short. It was doubled to about 12 ns, which gives 8.0 ns at fast and 13.6 ns at slow.

Delayed phase ending together with the next early phase
   The four-stage generator started the next early phase as soon as the delayed phase had ended, one gate later, and ``clockgen_check`` measured only p1e against p2e and p1d against p2d. A copy of the bench at tt on the netlist of commit ac10794 gave 0.11 ns from the fall of p1d to the rise of p2e, 0.20 ns from p2d to p1e, and p1sb rising 3 ps after p2e. The bottom plates of the next phase therefore closed while the input and DAC switches of the last one were still opening. The redesigned generator waits on the delayed phase and ramps the next early phase from the bias current, and ``clockgen_check`` measures the gap from the last switch of one phase, complements included, to the first switch of the next.

DAC switches on before the bottom plates
   The first cut of the redesigned generator took p1e and p2e from the starved nodes and the delayed phases from an inverter behind them. The delayed phase then rose when the early phase reached half the supply, before the bottom-plate switches conducted, and the DAC moved the top plates of Cs1 while its bottom plates floated. ``int1_step`` at tt read a 468 mV step and 45 mV of reset residue, because the charge transfer began before p2e crossed half the supply, although the settled step stayed at 241 mV. Each phase now has one ramp, which the early phase taps at a high threshold (strong pull-up, weak ramp input) and the delayed phases at a low one, so p2d follows p2e by 1.9 to 4.2 ns at every corner and at 0.72 and 0.88 V.

Early phase 1 behind p1d at 0.72 V
   With 2 um pull-ups in the early-phase gates, p1d rose 1.3 ns before p1e at slow and 0.72 V, because p1e carries the comparator clock as well as the bottom-plate switches. The pull-ups are 3 um, and p1e now leads by 0.37 ns there and by 1.7 to 6.6 ns at the other corners.

Reset residue with the reset on the early phase
   The reset was moved from the delayed to the early phase of phi1, as the four-stage generator had it, to give its charge the whole gap to settle. ``int1_step`` then read 50.5, 30.8 and 78.8 uV of residue at tt, slow and fast, against 6.7, 3.6 and 16.3 uV with the reset on the delayed phase. With the reset open, the charge that the input, DAC and refresh switches inject as p1d falls lands on the first integrator, and p1db, which is the ramp itself, turns the PMOS halves off ahead of the NMOS halves. The reset stays on the delayed phase, so it is still closed when those switches open.

Transient stops at the clock pin behind the ramps
   The first 49-MOS generator drove the early phase 1 gate and the phase 2 ramp's pull-up straight from CLK. Those gates switch on the ramps, 25 to 50 ns after a clock edge, while the pin sits still behind its 1 kohm source, and they kicked the pin through their gate capacitance. ``int1_agree`` at slow stopped at 10.5481 us in a full run of the main configuration on commit 1a0c419, and ``int1_injection`` at tt, sample 3, at 3.02667 us in a clean-clone CI run of commit 2091595, both with "timestep too small, trouble with node clk". CLK now drives the EN-gated NAND alone, an inverter behind it gives request2 to the other gates, the pull-ups of the ramps that are on only while a ramp is high already go straight to VDDA, and the two ramps share one rising current source, which keeps the generator at 49 MOS.

KLU in the transient decks
   With ``.option klu`` in every transient deck, ``conv_selftest`` at slow stopped at 56.0502 us with "timestep too small, cause unrecorded" on the 49-MOS generator, twice in the same place (``signoff sim ... conv_selftest --corner slow``). The same deck without the option gave 412 and -248 (error -0.134 % of Vref). KLU is out of the conversion decks again: it saved about 8 % of the CPU time. Without it, ``powerdown`` at the crossing slow_mos_fast_rc (``make crossings``) found no operating point: dynamic gmin, true gmin and source stepping and the transient operating point all failed with every node NaN. With KLU it converges there and at every corner and crossing, so ``powerdown``, which converts nothing, keeps ``.option klu``, and the other transient benches use ngspice's default sparse solver.

Wake-up at the fast corner
   The phases now wait for the bias current, so the first cycle after EN passes without a phase at every corner. At fast the common modes then reach 20 mV of their final level in 7.78 us against 1.78 us with the inverter-chain generator (``wakeup``), since the first cycle was the one in which the SC-CMFB moved them furthest. The 20 us row and the 10 us stretch row both still hold, and slow improved from 7.78 to 4.78 us.

Comparator
----------

Decisions that followed the previous one
   At +-1 mV the comparator repeated its last decision, because the set-reset latch loaded the regenerating nodes and its Miller coupling depended on the state left from the previous cycle. Small inverters now separate the StrongARM outputs from the latch.

Metastability at exactly 0 V
   The symmetric latch stayed metastable for all of phase 1 at the slow corner, because the simulator solves a symmetric circuit exactly symmetrically. One drain precharge device is 0.4 % wider. A 2 % difference was tried first and caused wrong decisions at +-0.5 mV at the fast corner.

Comparator current of 59 uA in power-down
   The operating point left the symmetric latch at mid-rail, where it draws crowbar current. EN now clears the latch, whose output is ``y``.

Decisions that followed a large input without drain precharge
   With the two drain precharge devices of the StrongARM removed and the 0.4 % tie-break moved to a side precharge device, ``comparator_check`` gave ``y`` = 0 for the +1 mV decision after -0.45 V at tt and fast (three wrong values, ``y`` and both selects), and the slow run stopped with "timestep too small" at node ``xcmp.tail`` at 9.0103 us, on a p1e edge in power-down with +0.45 V at the input. Charged only through the latch NMOS in weak inversion, the drains started each evaluation apart by 72 mV at tt before that decision and by 99 mV before the one ahead of it, always in the direction that repeats the previous decision. A PMOS that shorts the two drains while p1e is low, in place of the two devices, gave no wrong decision at any corner, but the worst offset of the 12 seeds of ``comparator_offset`` rose from 9.39 to 9.83 mV, and a scratch copy of the ``comparator_check`` deck that bisects the threshold after alternate +-0.45 V decisions stopped in the same way at slow, where the committed comparator ran through. The four precharge devices stay.

Sequencer and co-simulation
---------------------------

Time reversal in the Icarus co-simulation
   With a time precision of 1 ps the co-simulator reported an error whenever ngspice rejected a time step by more than 1 ps after an input event, which voided the run. The sequencer's time precision is 1 ns, far below any timing that the analog blocks resolve.

Outputs driven by kit cells for every pin
   Twenty-one output buffers added 84 devices to every Newton step of a conversion and doubled its CPU time. Only ``rst``, ``chop`` and ``force``, which drive analog blocks, go through kit cells; ``dout`` and ``drdy`` leave the logic straight from the bridges.

DAC select changed inside the delayed phase 2
   The sequencer changed ``dac_force`` on the falling clock edge. p2e ends there at once, but p2d, which gates the comparator's DAC selects, stays high for another 10.6 to 19.5 ns. Whenever the decision held in ``y`` was 0, the select flipped between +1 and -1 inside that tail, at the end of cycle 0 of a half and, after a last decision of 0, at the start of the next half. The DAC plate of Cs1 then stepped by Vref while the bottom plates floated. ``select_hold`` on commit 4c8354d (``signoff sim`` on a copy with the bench added, extracted first integrator) read the lowest floating bottom plate at -306, -310 and -280 mV at tt, slow and fast, with 4, 6 and 4 select edges inside p2d. Below ground the off bottom-plate switch to the summing node conducts and takes charge from it, and since the error depends on the previous half's state, chopping does not cancel it. ``dac_force`` now changes on the rising edge, where p2d has long ended and rises again 30 to 50 ns later. On commit 466f40e the bench reads +248, +256 and +238 mV with no select edge inside p2d.

Reset test that failed on known outputs
   Icarus 13 reports ``$isunknown`` of a concatenation as 1 even when every bit is known. The outputs are gathered into one vector before the test.

Simulation
----------

Transient runs stopped with "timestep too small"
   Whole-converter runs stopped near clock edges every 20 to 100 us, at places that moved with every change of tolerance, with no node named as the cause. The same deck ran cleanly with the co-simulated sequencer replaced by fixed sources, and also with the sequencer's clock taken from a digital source instead of the CLK pin, so the failures came from the event that the pin's crossing of vdd/2 starts in the logic. Most failures sat where the pin crossed the threshold during a long time step. The bench clock now has 5 ns edges built from ten linear segments, which keeps the step across the threshold at 0.5 ns, and the sequencer's time precision is 1 ns. The first CI run on a clean clone then stopped ``int1_step`` at the slow corner in the same way, with "trouble with node clk", in a bench without event-driven logic, so the clock gate's input threshold takes part too, and ``int1_step`` got the segmented clock as well. Two further changes helped on the way: the clock generator's delays are inverter stages in place of a 12 ns RC ramp, whose slow crossing of the next inverter's threshold was the other place where runs stopped, and ``rshunt=1e12`` ties every node weakly to ground.

Slow transient runs
   With any XSPICE device ngspice cuts trtol from 7 to 1, which roughly tripled the number of time steps of a conversion. The conversion decks set ``xtrtol=7`` to keep the analog default. Loosening reltol to 1e-3 made them faster still but let the comparator's set-reset latch settle in the wrong state after large steps, which gave wrong decisions, so reltol stays at 1e-4.

Layout of the first integrator
------------------------------

Every entry below comes from ``signoff run signoff/ota1.toml`` or ``signoff run signoff/int1_sc.toml`` on the drawn cells, or from the benches named, with the first integrator extracted.

Buried-layer slivers beside the well taps
   The kit's DRC deck derives nBuLay 1 um inside every NWell, and an ntap1 near a well edge left slivers under 1 um (NBL.a, 12 places). Every ntap1 now sits at least 1.24 um inside its well.

NMOS too far from a substrate tie
   NMOS near the middle of the 65 um row of ``ota1`` were more than 20 um from a tie (LU.b). A row of ptap1 every 12 um runs below the NMOS channel.

Via pads of a dummy 0.16 um apart
   A dummy of the input pair with gate and source on one track left two via pads too close (M1.b). A Metal1 bridge joins them.

Small Metal4 islands in the plate via stacks
   The Metal4 pieces in the via stacks down from the capacitor plates were under the minimum area (M4.d). Each stack carries a 0.5 um Metal4 square.

Reset residue of 1.2 mV after drawing
   Port labels placed beyond the ends of the ``pr`` and ``p2d`` tracks lengthened those tracks on one side only, which coupled 4.17 fF from ``pr`` to ``ota_inn`` against 0.80 fF to ``ota_inp``. ``int1_step`` at tt then read 1182 uV of reset residue, against 0.005 uV on the schematic. Labels now sit on existing wire and ``outp`` and ``outn`` share one track, which brought the residue to 49.8 uV.

Charge-injection imbalance of the drawn network
   With the extracted ``int1_sc`` the ``int1_injection`` bench read a systematic 0.100 mV at every seed (0.0003 mV on the schematic), and one of 12 seeds crossed the row's 0.15 mV. ``p1d`` coupled 46 aF to ``tn`` but 24 aF to ``tp``, and REFN 0.48 fF to ``tn`` against 0.29 fF to ``tp``. The clock and reference lines were rerouted so that each couples to both halves within 8 aF, and the output reset devices got gate contacts at both ends. This brought the reset residue from 49.8 to 4.0 uV at tt, but the injection figure stayed at 0.102 mV nominal and 0.157 mV at seed 2. With every capacitor on ``tp``, ``tn``, ``bp`` and ``bn`` removed from the extraction it fell to 0.022 mV, while no single group of couplings on those nets moved it.

   The asymmetry sat on the input tracks, which run across both halves in both routing channels. ``inn`` lay beside the ``p1s`` and ``p1sb`` tracks over their whole length and ``inp`` beside ``refn`` and ``refp``, so the extraction gave 4.51 fF from ``p1s`` and 2.10 fF from ``p1sb`` to ``inn`` against 0.11 and 0.16 fF to ``inp``. As the straight input switches open, ``p1s`` pulls ``inn`` about 20 mV further than ``inp`` through its 1 kohm source, and the switches leave a 6 mV differential step on the top plates. The bottom plates float by then, and their 21.6 fF of parasitic (2.1 % of Cs1) turns that step into 0.11 mV across the sampling capacitors. In copies of the bench run at tt without mismatch on an edited extraction, giving each pair of couplings to ``inp`` and ``inn`` its mean value brought the figure from 0.102 to 0.0019 mV, doing so for ``p1s`` and ``p1sb`` alone gave 0.0072 mV, and for ``refn`` and ``refp`` alone 0.097 mV. Each input pair now has a supply track on both sides (``vss`` in the NMOS channel, ``vdda`` in the PMOS channel), which brings the coupling of every clock and reference line to ``inp`` and ``inn`` within 14 aF of its twin. ``int1_injection`` then reads 0.0024 mV at the nominal draw and -0.018 to +0.056 mV over its 12 seeds at tt, worst 0.056 mV at seed 2 (``signoff sim``, extracted). In half B, where ``p1x`` switches, a copy of the bench with CHOP high read -0.0031 mV before the change and 0.0003 mV after.

   Note that the bench reads the voltage across Cs1, while the integrator takes the charge of the floating bottom-plate node, which a top-plate step after p1e does not change. On the old layout, balancing the couplings moved the integrator's differential output at the end of phi2 by 1.8 uV, that is 0.009 mV at the input for a1 = 0.2, while the bench figure moved by 0.100 mV. Most of the old systematic term therefore came from the way the bench reads the sample, which counts every top-plate step after the bottom plates have opened at the ratio of the bottom-plate parasitic to Cs1. The bench was left as it is.

Flicker of the OTA sinks
   A larger input pair alone did not quiet ``ota1``. At 1 kHz the ``.noise`` analysis of the phi2 network (schematic ``ota1``, extracted ``int1_sc``, tt) gave 44 % of the input-referred flicker power to the input pair and 35 % to the NMOS sinks ``xm5`` and ``xm17``, whose noise reaches the input at gm5 / gm3 = 2.0. The pair became 40/2 um and the sinks 18/4 um, which brought the flicker at 1 kHz from 546 to 264 nV/rtHz. Sinks of 20/4 um balanced ``cmc`` 23 mV below ``vbn``, and longer pairs (40/3 and 20/4 um) lost gm, so more of the sinks' noise reached the input (460 and 614 nV/rtHz in total against 390 nV/rtHz in a first sizing).

Latch-up spacing in the wider pair row
   The eight-finger halves of the input pair put the middle of the PMOS row more than the LU.a distance from a well tie, at x = +-4 um. A well tie sits at the middle of the tail row.

Booster peaking in the schematic OTA
   A model run with every block from its schematic (``signoff sim --schematic``) gave 13.4 uV of white noise after decimation and 80.5 dB at slow. The NMOS gain-boost loop of ``ota1`` (``xm11``, ``xm12``) peaks near 89 MHz in the schematic, 70 nV/rtHz before the pair was enlarged, and the wiring of ``ngatep`` and ``ngaten`` in the extracted cell damps the peak to 10.5 nV/rtHz. About 20 fF on each booster output removes it from the schematic as well. The benches and the model use the extracted cell, so the schematic was left as it is.

Benches and simulation
----------------------

No operating point for ``int1_step`` at two corner crossings
   At ss with either passive corner (1.2 V, 27 C) and at ff, 1.32 V, -40 C with the extracted first integrator, every operating-point method failed and left the nodes at nan, with EN high or low at the start. The nodes behind the power-down headers are held only by leakage in sleep. The bench sets ``.option rshunt=1e11``, which gives 100 Gohm from every node to ground, and then runs at every crossing (``doc/corner_crossings.rst``).

Operating point reached only through the transient fallback
   Every converter deck starts with EN low. ``conv_full``, ``conv_edge``, ``conv_selftest``, ``wakeup`` and ``active`` at tt, ``conv_selftest`` at slow and ``powerdown`` at slow (85 C) found no operating point by Newton, gmin or source stepping, and ngspice took the state that its transient operating point left (``Note: Transient op started`` in run.log), which leaves each node that only leakage holds wherever the ramp of the sources put it. The same decks at their other corners, and ``int1_step``, ``int1_injection`` and ``int1_residue`` (which set ``rshunt=1e11``) at every corner, converged by dynamic gmin stepping, all in copies of the decks cut to 5 ns at their rows' supply and temperature. ``ota1_loop`` and ``ota2_loop``, which start powered, converge the same way at every corner.

   In all seven failing cases dynamic gmin stepping reached 1e-12 S and failed in its last solve, which drops the diagonal gmin. A build of the ``psp103-report`` kit with a 1.6 V bound shows no PSP terminal difference above 1.6 V in that solve (``wakeup`` at tt). The top plates of Cs1 (``tp`` and ``tn`` in ``int1_sc``) move from 0.493 to 0.614 V and then alternate between 0.6170 and 0.6173 V up to the iteration limit, a Newton cycle of 0.3 mV against a tolerance of 0.06 mV, which outlasts itl1 = 2000 and vntol = 1e-4. In power-down the chopper and DAC switches on these plates are held off with their gates beyond their sources, so the plates are held only by the overlap gate tunnelling and junction leakage of those switches, 0.07 to 0.6 pA a device, and by the 1 pS of ``rshunt=1e12``. In ``wakeup`` at tt a 1e14 ohm resistor from each of the two plates to ground removed the cycle, while 1 Gohm ties on the other plates of Cs1 and Ci1, both OTAs, ``int2_sc``, the replicas, the bias and the comparator tail did not.

   Two 0.5/0.13 um NMOS from ``tp`` and ``tn`` to ``refn``, gated by ``enb`` like the ``cmc`` pull-down, removed the fallback from copies of all nine transient decks with the extracted network at tt, slow and fast, but not with the schematic network. There ``wakeup``, ``powerdown`` and ``active`` at slow fell back with them and not without them, the outputs of ``ota1`` jittered by 84 uV in the last solve against a tolerance of 12 uV, and ``active`` at slow then stopped with "timestep too small, cause unrecorded" at 3.338 us. The failure belongs to whichever leakage-held node of the sleeping first integrator settles worst in a given netlist, and a level for each of them in power-down would mean changes in the drawn ``ota1`` and ``int1_sc``.

   The benches set ``gshunt=1e-12`` beside ``rshunt=1e12``. The last solve of the gmin stepping then keeps 1 pS on every matrix diagonal, which the 1e-12 S step had already shown to converge, and the solution stays the leakage balance that ``rshunt`` already sets, with 1 pS more to ground at each node. With it the nine short deck copies and both loop benches converge directly at tt, slow and fast, and so do the schematic copies of ``wakeup`` and ``powerdown`` at slow with the two switches. ``powerdown`` then reads 0.025, 0.0052 and 0.136 uA, 0.056, 0.040 and 0.084 nA from the sensor pins and 0.240, 0.029 and 1.116 nA from the references at tt, slow and fast, against 0.025, 0.0054 and 0.136 uA, 0.060, 0.036 and 0.087 nA and 0.239, 0.022 and 1.113 nA without it (slow from the fallback's state), The rows of ``wakeup``, ``active``, ``int1_step``, ``ota1_loop``, ``ota2_loop``, ``clockgen_check``, ``comparator_check`` and ``bias_start`` at tt, slow and fast keep their figures within the last digit, with two exceptions in ``wakeup``. At slow the first common mode reaches its 20 mV band one cycle later (7.78 against 6.78 us), and at fast the run completes in 9.78 us, where it had stopped with "timestep too small, cause unrecorded" at 2.705 us without the option. ``rshunt=1e11`` converged ``wakeup`` at tt too but would put 18 pA at the INP pin alone. ``klu`` converged ``wakeup`` at tt, while ``powerdown``, which already uses it, fell back at slow, and ``nodedamping`` left all seven failing, since it damps only steps above 10 V.

Converter runs that stop with single-ramp clock edges or long steps
   A 45-cycle window of ``conv_selftest`` (``make window``) stops with "timestep too small, cause unrecorded" on the first corner of a falling clock edge after a run of largest steps: on the netlists of commit 96ec1e6 at tt (extracted first integrator), the single-ramp variant at 100 ns stops at 40.5015 us, 1.5 ns into a rising edge, and the segmented variant at 50 ns at 34.000 us, on a falling corner; earlier netlists stopped the single-ramp variants at 50 and 100 ns at 43.000 and 31.000 us, and an earlier recorded run stopped the segmented 100 ns variant at 38.000 us and the single-ramp 20 ns variant 1.3 to 2.2 ns into an edge. Single ramps also stopped ``conv_full`` at tt, ``conv_selftest`` at fast and ``wakeup`` at slow. At the 31.000 us stop every attempt from the first step after the corner down to the smallest step runs to the 101st iteration, the Newton iterates after the corner are not a number (ngspice names no node for a NaN, hence "cause unrecorded"), and the last accepted point is finite everywhere. Halting the run on the corner and then holding the clock, changing the 1 kohm pin resistor to 10 ohm, 100 ohm or 1.1 kohm, or the 2 fF at ``request1`` to 2.2 fF, lets it pass, while 11 fF in place of 10 fF on DRDY does not, so the NaN comes from the clock gate at the pin; a 50 ohm pin resistor from the start moves the stop to 36.000 us in another variant. A 2 ns d_cosim delay, a 1 ps sequencer precision, up to 200 fF on CLK, itl4 (which ngspice raises to 100 anyway), KLU, a 50 ohm pin resistor and a 10 fF wire estimate at CLK did not remove the stops (``doc/transient_window.rst``). The device in the gate that first produces the NaN is not found, so every bench keeps the ten-segment edges and a 20 ns largest step. The cause was found later with a reporting build of PSP103 (``tools/runaways.py``, ``doc/transient_window.rst``). The fatal attempt was the first step after the corner that starts the clock source's period, a tenth of the largest step (5 ns at 50 ns), which crossed the whole falling edge, and the first device to run away was ``xclk.xs_p`` (``ramp_source`` at 15 V). At some period starts the wrap of the source's time left ngspice no next corner. The clock source (``benches/clock_edges.sp``) now repeats its period from the 58 ns corner and has a corner 1 ns before each edge, and ``make window`` on commit 0754e26 completes all six variants.

   On commit 4c8354d, before that change, before the comparator's wire estimates and without ``gshunt``, ``wakeup`` at fast stopped at 2.705 us with "timestep too small" in one run. The same bench without ``gshunt`` on commit d8a3eb1 completed at fast with the kit's build and with the reporting build (9.78 us), so the stop was not traced to a device.

Self-test conversion stopped at slow after the CMFB replicas
   With both CMFB loops refreshed from the OTA replicas, ``conv_selftest`` at slow stops with "timestep too small, cause unrecorded" 43 ns after a falling clock edge, at 14.0427 us in the clean-clone CI run of commit ce50619, while tt and fast convert as before (-0.134 % of Vref). Five changes to the replicas, each in a copy of the project through ``signoff sim`` at slow, moved the stop without removing it: the ota1 replica's level capacitor at 24 um in place of 25.8 um (7.0437 us), its booster gate load at 2.4 um in place of 2 um (13.0434 us), 10 kohm of rppd between each replica and its refresh switches (22.0433 us), the five-MOS replicas with their level capacitors (79.0433 us) and without them (52.0438 us). With the committed replicas, a largest step of 8, 10 and 12 ns in place of 20 ns stopped the run at the same place in other cycles, while 5 and 15 ns completed it. Every stop falls at the start of phase 1, where a failed Newton attempt leaves an iterate that the PSP devices cannot evaluate and every later attempt starts from it (``doc/transient_window.rst``). ngspice stepped 7.2 ns across the rise of p1e, in which the StrongARM makes its whole decision, and the latch's 2 fF nodes threw the iterate to 16 V and on to 300 V. The clock source of every converter bench (``benches/clock_edges.sp``) now has flat corners every 4 ns from 22 to 58 ns after each falling edge, which caps the step across the decision. ``clockgen_check`` puts p1e at half the supply 29 to 50 ns after the start of the falling edge over the three corners and the four crossings. With the flat corners and the comparator's wire estimates, ``conv_selftest`` gives 412 and -248 at tt, slow and fast, and ``conv_edge`` 784 and -784 at tt and slow and 784 and -786 at fast (``signoff sim ... conv_selftest conv_edge --corner tt,slow,fast`` on commit 0827249).

Cheaper clock delay chains that overlapped the phases
   Two-stage delay chains loaded with MIM capacitors cut ``clockgen`` from 92 to 76 MOS with gaps of 7.6, 10.3 and 6.2 ns at tt, slow and fast, but p1d and p2d both rose to about 0.75 V at wake-up at slow, because the phase drivers are powered while the delay nodes still charge. A version with one MIM a chain gave a 3.8 ns gap at fast. Both were withdrawn, and the conversion cost stays at 3.36 CPU-seconds per cycle.

MIM delay loads that shortened the cold gap
   MIM capacitors of 6.0 x 6.0 um in place of the eight NMOS gate loads of the four-stage delay chains gave the old 7.51 ns gap at tt but 4.54 ns at ff, 1.32 V and -40 C, against 5.14 ns with the gate loads. A MIM capacitor does not speed up with the transistors, and bcs lowers it by 10 %, so the delay spreads further over corners. The capacitors are 6.8 x 6.8 um, which gives 5.38 ns at that crossing and 11.6 ns at slow (``clockgen_check``, ``signoff sim`` at tt, slow and fast and the crossing ``fast_cold_high``).

Charge tolerance that stopped the full conversion
   ``chgtol=1e-13`` with KLU cut the 45-cycle window from 521 to 311 accepted points and to 2.28 CPU-seconds a cycle, and ``conv_selftest`` kept its words. ``conv_full`` at tt with the same options (a copy of the deck through ``signoff sim``) stopped at 335.012 us, 12 ns after a falling clock corner, with "timestep too small, trouble with node en", and two of the six window variants stopped as well. The setting was withdrawn, and ``conv_full`` keeps ngspice's chgtol. With the decision's step capped by the flat clock corners the setting was tried again on ``conv_selftest`` at tt, slow and fast (commit 072faa4, a copy of the configuration with the options changed). With KLU it completed at every corner in 62 % of the time, but the words were 520 and -244 at tt (+10.8 % of Vref) and 444 and -310 at slow (-6.25 %) against 412 and -248, and the decisions read in phase 2 disagreed with the sequencer's count in 106 and 34 cycles. Without KLU it stopped at 103.015 us at tt and 6.523 us at slow, 15 to 23 ns after a falling edge. A charge floor of 1e-17 C a step is too coarse for the comparator's decision, and the benches keep ngspice's chgtol. KLU alone kept 412 and -248 at tt and slow.

Delayed phases both high at wake-up at slow
   ``clockgen_check`` at slow reports one phase overlap with the earlier gate-loaded chains too, so the wake-up overlap that withdrew the two-stage chains is not theirs alone. At the EN edge (4.2556 us) p1d and p2d both stay above half the supply for 1.2 ns and reach 0.80 V with the gate loads, and for 1.0 ns and 0.77 V with the MIM loads (a copy of the bench that measures the overlap). No row judges it, and the cause was not looked into further.

Agreement samples taken in the wrong phase
   The first ``int1_agree`` runs at tt, slow and fast expected early phase 1 to fall in the first half of each cycle, but it falls 503 ns into the cycle, 3 ns after CLK rises, and the sampler stopped at cycle 0. The sampler now accepts a fall within the first three quarters of the cycle and still fails on a missing phase. In the same runs the bench's script went on to the model after the failed sampler, because the ``bash -e`` of the command does not reach a script started from it. The script sets ``-e`` and ``pipefail`` itself.

Comparator run stopped near its threshold
   In a slow-ramp check of the comparator offset outside the project's benches, seed 6 stopped with "timestep too small" at node ``xcmp.tail`` on a p1e edge, 0.87 mV from the threshold. The ``comparator_offset`` bench finds the offset by bisection of 18 decisions and stopped on none of its 12 seeds.

Behavioural model
-----------------

Flicker term read at one frequency
   The first parameter extraction took the OTA1 flicker coefficient from the input-referred ``.noise`` density at 100 Hz less the white floor. Below 1 kHz the density falls as 1 / f in power only above about 1 kHz and close to 1 / f^2 between 10 and 100 Hz, because the leakage current of the off switches is integrated on Ci1 in the analysis. Read at 100 Hz, the coefficient was 8.8e-10 V^2 at the fast corner and ``model_sndr`` gave 77.39 dB against 78. The density is now fitted from 100 Hz to 100 kHz as white + Kf / f + Kc / f^2 and only Kf drives the model's flicker, 3.4e-10 V^2 at fast, which gives 80.79 dB (``signoff sim`` of ``model_sndr`` at fast, before and after).

Crossover from the open-loop ratio
   The phi2 time constant was first taken from the frequency where vout / vin of ``ota1`` in its network, times Ci1 / (Ci1 + Cs1), falls through 1. That ratio never fell below 13, because at high frequency the input pair's voltage is set by the capacitive divider of the network and not by the OTA. The crossover is now found from the loop gain by voltage and current injection, as ``ota1_loop`` does, and gives 11.3 MHz at tt.

Swing taken where the servo let go
   The bench servo held the OTA outputs at every level up to 0.9 V differential, where the incremental gain of ``ota1`` had fallen to 5.9, so a swing defined by the servo alone was 0.9 V. The swing now ends where the gain falls under 20 dB as well, 0.85 V for ``ota1`` and 0.80 V for ``ota2`` at tt.

Model parameters of the agreement bench
   The first runs of ``int1_agree`` with the model at tt, slow and fast stopped after the transistor run, because ``model/params.py`` found no ``comparator`` subcircuit in the bench's netlist. The bench's ``cell`` list named only the blocks of its own deck, and the parameter file needs the comparator's offset as well. The comparator is now in the list, and the replay of the same transistor trace with the parameters of a ``model_sndr`` run at tt gave 0.49 mV rms.

Replay read right after phi2
   The first ``int1_replay`` wrote each cycle's output at the end of its phi2, while the transistor bench reads it where the second integrator samples it, at the end of the next phi1. In the phi1 of a reset cycle the outputs are shorted, so the cycle ahead of each reset would have differed by the whole integrator output, 10 to 20 mV rms over the record. The replay now writes each cycle's value after the next cycle's reset has been applied.

Second OTA gain read through switch leakage
   The first ``ota2_levels`` read the incremental gain at 10 Hz, as the ``ota1`` sweep does. In ``int2_sc`` at the fast corner it gave 108.9 at 0.45 V against 85.0 at 1 and 10 kHz and 89.3 with ideal capacitors, because the leakage of the off switches into the high-impedance input and ``cmc`` nodes still acts at 10 Hz at 85 C. The deck reads the gain at 1 kHz, far under the 27 kHz pole of ``ota2``.

Logic flow
----------

Final report stopped on report_units
   OpenSTA's ``report_units`` takes no ``>>`` redirection (STA-0564), which ended the flow's final report step. Its output is captured with ``sta::redirect_string_begin`` and ``sta::redirect_string_end`` and written to the report file.

Constraints lost after the clock tree
   Sourcing the SDC again after clock tree synthesis created the clock anew as an ideal clock. The SDC now sets ``set_propagated_clock`` when ``::clock_tree_built`` is set.

Logic figures lost on a failing testbench
   ``tests/logic/figures.sh`` read the failure count only from a testbench's passing summary line. With the result-weight fault planted, the testbench printed ``FAILED 86 passed, 23 failed`` and the script reported that no summary was found, so the row failed because its command failed rather than by its figure. The script now reads the count from both forms, prints ``failures = 23`` for that case, and still fails when a testbench gives no summary at all.
