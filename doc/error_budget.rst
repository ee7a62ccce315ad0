Error budget
============

The budget refers every error to the differential input after decimation and the subtraction of the two halves, for a -6 dBFS tone of 212 mV rms. The specification asks for 78 dB peak SNDR, which allows 26.7 uV rms in all. White noise that is sampled once a cycle is divided by the square root of 3M/2 = 768, the weight of a cascade-of-integrators result over two halves of M = 512 cycles.

Noise and error terms
---------------------

.. list-table::
   :header-rows: 1
   :widths: 22 44 17 17

   * - Term
     - Basis
     - Per sample
     - Decimated
   * - Quantization
     - ideal loop with a1 = 1/5, c2 = 1/3, d2 = 2/15 over 400 random DC inputs within +-0.48 V (``tools/ideal_loop.py``); the worst input gave 22.9 uV
     - 
     - 7.0 uV rms
   * - kT/C
     - 4kT/Cs1 with Cs1 = 1 pF at 85 C (two sampling phases, both sides)
     - 141 uV
     - 5.1 uV
   * - OTA1 thermal
     - ``.noise`` estimate, ``ota1_noise`` bench: output noise of the extracted ota1 with the 40 um input pair in its phi2 network from 10 Hz to 1 GHz, times the feedback factor Ci1 / (Ci1 + Cs1), which is the charge that Cs1 keeps when its bottom plate opens (``signoff sim`` runs of ``ota1_noise`` at each corner on commit 8d5dbdd, extracted first OTA)
     - 183 uV (tt), 204 uV (slow), 200 uV (fast), as ``model_sndr`` extracts it
     - 6.2 uV (tt), 7.2 uV (slow), 7.1 uV (fast)
   * - OTA1 flicker after CHSL
     - residue of 1/f noise near 1 kHz at 200 nV/rtHz, from the plan. The ``.noise`` fit of the model's parameters gives 265 to 311 nV/rtHz over the corners with the 40/2 um input pair and 18/4 um sinks (526 to 583 nV/rtHz with the 10/1 um pair), and the model then reaches 84.67 to 85.53 dB with every term (model, ``model_sndr`` in the clean-clone CI run of commit 9115046, ``doc/behavioural_model.rst``)
     - 
     - 6 uV
   * - Reset residue
     - ``int1_step`` resets in every phi1 and reads the state left at the start of phi2, with the first integrator's core extracted from its layout (the clean-clone CI run of commit 9115046): -15.0 uV at tt, -14.6 uV at slow and -6.8 uV at fast on the first integrator, under 1.3 uV on the second, and the model takes the values of ``int1_residue``, the same circuit without the held phase, at each reset. A state r left on the first integrator at the start of a half moves that half's result as an input of 2 r / (a1 (M - 1)), 0.29 uV for 15.0 uV. The crossing ``fast_hot_low`` gave 79.4 uV (1.6 uV at the input) on commit 254044a (``doc/corner_crossings.rst``)
     - 15.0 uV at most at the CI corners
     - 2 uV budgeted
   * - Total
     - root sum of squares, with the slow-corner OTA noise
     - 
     - 12.9 uV rms, 84.3 dB

The OTA noise figures come from the extracted first OTA and the other terms from the schematic. The ``.noise`` analysis is an estimate, because ngspice has no periodic noise analysis and its devices make no noise in a transient run. The OTA term is 1.2 uV over the 6 uV that the plan allowed, and the total leaves 6.3 dB of margin on the 78 dB row.

Finite gain, settling and swing
-------------------------------

``ota1_loop`` gives at least 73.6 dB of DC gain in the integrating network at every corner (schematic, ``signoff sim signoff/halfcyclechopadc.toml ota1_loop``). The ideal loop tolerates gains down to about 50 dB with no visible loss, so gain leakage of the integrators is not a limit. The gain falls to 54.8 dB at +-0.45 V differential output at the fast corner. With a1 = 1/5 the first integrator reaches 0.33 V differential for a -6 dBFS tone and 0.41 V at the edge of the usable DC input, so the drop is only met near the range limit. Its effect on distortion must be checked with the model, which will take the measured gain against output.

``int1_step`` (schematic, ``signoff sim``) settles the first integrator to 0.1 % of a full-scale step (240 mV) in 170 ns at tt, 251 ns at slow and 131 ns at fast, against 400 ns, so incomplete settling leaves a linear gain error far below the budget.

The first integrator peaks at 0.41 V differential and the second at 0.36 V at +-0.48 V input in the ideal loop, inside the +-0.45 V range of both OTAs (``tests/test_coefficients.py``).
