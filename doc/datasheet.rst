halfcyclechopadc datasheet
==========================

halfcyclechopadc is a fully differential, second-order, single-bit incremental delta-sigma ADC in IHP SG13G2 for sensor interfaces that convert in bursts and sleep in between. Two switched-capacitor integrators in a Boser-Wooley loop drive a StrongARM comparator. A conversion is two halves of 512 clock cycles with the input swapped between them, both integrators are reset at the start of each half, and the sequencer subtracts the two half results, so the offset and flicker noise of the whole modulator cancel without trim (system-level chopping). From a 1 MHz clock it delivers 976.6 words per second of 20 bits.

Key figures
-----------

==========================================  ==========================================================
Resolution                                  20-bit two's complement word, 85.5 dB SNDR for a -6 dBFS tone at tt (model)
Word rate                                   976.6 words/s from a 1 MHz clock, first word 1,044 cycles after EN
Residual offset                             within 11.3 uV over 12 mismatch seeds (model), untrimmed
Full scale                                  +-0.6 V differential (+-Vref), usable DC input +-0.48 V
Supply                                      1.08 to 1.32 V, one analog and one logic supply
Temperature                                 -40 to 85 C
Active power                                114 uW at 1.2 V and 27 C (analog blocks and reference)
Power-down                                  25 nA at tt and 136 nA at fast, both at 85 C with the clock running
Wake-up                                     8.8 us at tt, 7.8 us at slow and 9.8 us at fast
Self-test                                   ST shortens each half to 32 cycles
==========================================  ==========================================================

Pins
----

================  =========  ==========================================================================
Pin               Direction  Function
================  =========  ==========================================================================
VDDA              supply     analog blocks, 1.08 to 1.32 V
VDDD              supply     sequencer and its output buffers, 1.08 to 1.32 V
VSS               supply     ground
INP, INN          in         differential input, common mode 0.60 V
REFP, REFN        in         references at 0.90 V and 0.30 V, switching charge only
CLK               in         1 MHz, 50 % duty cycle
EN                in         high converts, low is power-down and restarts the sequencer
ST                in         high selects 32-cycle halves from the next conversion on
RST_N             in         asynchronous reset of the sequencer, active low
DOUT[19:0]        out        last word, two's complement
DRDY              out        one-cycle strobe when a new word is on DOUT
================  =========  ==========================================================================

Operating conditions
--------------------

==========================================  =====================  ===================================
Condition                                   Range                  Note
==========================================  =====================  ===================================
VDDA, VDDD                                  1.08 to 1.32 V
Ambient temperature                         -40 to 85 C
Input common mode                           0.60 V                 equal to the reference midpoint
Differential input                          -0.48 to +0.48 V       0.8 Vref
REFP - REFN                                 0.6 V                  source impedance up to 1 kohm per pin
CLK                                         1 MHz, 5 ns edges      source impedance up to 1 kohm
==========================================  =====================  ===================================

Operation
---------

After EN rises, the sequencer holds both integrators in reset for 20 cycles while the bias and the common-mode loops settle. Each conversion then runs half A with the input straight and half B with it crossed. Each half is reset during phi1 of its cycle 0, where the DAC select is forced to +1, and the comparator's decisions drive the DAC in cycles 1 to M - 1. The decimator forms the half result

    R = sum over k of (M + 1 - k) y[k]

and the word W = RA - RB. The input follows from

    Vin = Vref W / (M (M - 1))

with Vref = REFP - REFN and M = 512 (32 with ST). In continuous conversion a word comes every 2M cycles, and the first word is ready 20 + 2M cycles after EN rises. EN low opens every DC path of the analog blocks, gates CLK at the pin and resets the sequencer.

Performance
-----------

The source of each figure is marked M (behavioural model, with parameters from block simulations at the corner and the first integrator's core extracted), X (transistors with the extracted first integrator), S (transistor schematic with estimated wire loads) or L (routed logic). The runs are:

- CI: a clean-clone ``.ci/run`` on eight cores (``signoff run signoff/halfcyclechopadc.toml``) of commit a233169, which ended SIGNOFF PASS. Every figure of the table below comes from this run.
- Plots: one ``make datasheet-plots`` run on commit 9115046. The circuit of the CI run differs from it in the comparator's wire estimates, the sequencer's force edge and the benches' clock source and options, and the CI figures of the plotted rows moved by at most 0.01 dB of SNDR and one cycle of wake-up at slow.

The corners are tt (1.2 V, 27 C), slow (ss, 1.08 V, -40 C, wcs passives) and fast (ff, 1.32 V, 85 C, bcs passives).

=========================================================  ================  =======  =======  =======  ====
Parameter                                                  Limit             tt       slow     fast     Src
=========================================================  ================  =======  =======  =======  ====
SNDR, -6 dBFS tone (dB)                                    at least 78       85.54    84.68    84.99    M
residual input offset after CHSL, worst of 12 seeds (uV)   within +-50       11.32                      M
overload, second word less the lone +0.25 V word (counts)  within +-5        0        0        0        M
model against transistors, first integrator (mV rms)       at most 5         0.735    0.685    0.820    M, X
first OTA DC gain in its integrating load (dB)             at least 60       80.2     75.6     79.6     X
first OTA phase margin (deg)                               at least 55       89.7     93.0     87.8     X
second OTA phase margin, worse phase (deg)                 at least 55       86.0     86.2     85.7     S
first integrator settling to 0.1 % (ns)                    at most 400       151      242      122      X
wake-up (us)                                               at most 20        8.78     7.78     9.78     X
bias start-up after a supply ramp (us)                     at most 20        9.17     9.71     9.04     S
analog current powered down, 85 C (uA)                     at most 0.5       0.025    0.005    0.136    X
active power at 1.2 V, 27 C (mW)                           at most 0.3       0.114    0.100    0.131    X
full conversion of +0.25 V, error (% of Vref)              within +-0.5      -0.0013                    X
self-test conversions, larger error (% of Vref)            within +-3        -0.134   -0.134   -0.134   X
floating Cs1 bottom plate at a select change (mV)          at least 0                          237.8    X
smallest non-overlap gap, complements included (ns)        at least 5        18.56    19.03    18.26    S
same, slow at 0.72 V and fast at 0.88 V (ns)               at least 5                 14.17    11.33    S
first OTA input offset, worst of 12 seeds (mV)             at most 15        1.87                       X
comparator offset, worst of 12 seeds (mV)                  at most 30        9.39                       S
charge-injection imbalance, worse half, 12 seeds (mV)      at most 0.15      0.040                      X
sequencer routing violations                               0                 0                          L
sequencer worst slack, slow and fast Liberty, 5 % derate   at least 0 ns     0.123                      L
=========================================================  ================  =======  =======  =======  ====

The stretch rows are 82 dB of SNDR and a 10 us wake-up, both met at every corner. The first OTA's input pair is 40/2 um a side and its sinks 18/4 um, which halves the flicker noise left after chopping to 265 to 311 nV/rtHz at 1 kHz (a ``.noise`` fit, an estimate). The offset rows of the first OTA, the comparator and the injection feed the model's offset row at the same seeds.

Simulating the converter
------------------------

A transient run of the whole converter in ngspice with the kit's PSP models needs three things that the project's benches provide. The clock must reach CLK with 5 ns edges built from short linear segments, so that no time step crosses the pin's threshold in one go. The step must be held to about 4 ns while the comparator decides, which happens 29 to 50 ns after each falling CLK edge over the corners, and the benches do this with flat PWL corners every 4 ns from 22 to 58 ns after the edge (``benches/clock_edges.sp``). Without them a step of 7 ns or more across the decision can leave a Newton iterate from which the PSP devices return NaN, and ngspice then stops with "timestep too small". Last, the options ``method=gear reltol=1e-4`` apply, with ngspice's default charge tolerance: ``chgtol=1e-13`` completes faster but gives wrong decisions.

Curves
------

.. figure:: plot_spectrum.png

   Spectrum of 2,048 words of a -6 dBFS, 100.6 Hz tone, model at tt, rectangular window on a coherent record (``model_sndr``).

.. figure:: plot_sndr_sweep.png

   SNDR against tone amplitude, model at tt (``make sndr-sweep``). The peak of the sweep is 89.6 dB at -1 dBFS.

.. figure:: plot_offset.png

   Residual input offset after CHSL at 12 mismatch seeds, model at tt with the transistor offsets of each seed (``model_offset``). The dashed lines are the +-50 uV limit. The raw offset of one half spreads from -1.5 to +1.8 mV at the same seeds.

.. figure:: plot_wakeup.png

   Wake-up at tt on transistors with the extracted first integrator (``wakeup``): the voltage across the bias resistor and both integrators' output common modes after EN rises, 8.78 us to within the row's bands. The grey band is the +-20 mV target around (REFP + REFN) / 2.

.. figure:: int1_layout.png

   The first integrator's core as drawn: the switched-capacitor network ``int1_sc`` above the first OTA ``ota1``.

The curves are drawn by ``tools/datasheet_plots.py`` from the folders of one ``make datasheet-plots`` run on commit 9115046, which ran ``model_sndr`` and ``wakeup`` at tt, ``model_offset`` at 12 seeds and ``make sndr-sweep``, with the same figures as the table.
