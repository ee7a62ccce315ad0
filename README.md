# halfcyclechopadc

halfcyclechopadc is a fully differential, second-order, single-bit incremental delta-sigma ADC for sensor interfaces that convert in bursts and sleep in between. It is built in IHP SG13G2 with sg13_lv MOS devices, cap_cmim and rppd, runs from 1.08 to 1.32 V over -40 to 85 C, and delivers 977 words per second from a 1 MHz clock.

Every conversion has two halves of 512 cycles. In half A the input reaches the sampling capacitors straight and in half B crossed, both integrators are reset at the start of each half, and the sequencer subtracts the two half results. The offset and flicker noise of the whole modulator cancel in the subtraction (system-level chopping), and no loop state crosses a chop edge. The ST pin shortens each half to 32 cycles for self-test.

```
 REFP REFN ------------------+---------------------+
                             |                     |
 INP --+                   DAC                    DAC
       +-- chopper -- int1 (ota1, Cs1, Ci1) -- int2 (ota2, Cs2, Cd2, Ci2) -- comparator --+-- y
 INN --+      ^          SC-CMFB                   SC-CMFB                     ^   |       |
              |                                                               |   +-- DAC select
 CLK -- clockgen (EN gate, bias-starved ramps, early and delayed phases) -----+       (+1 forced
 EN  --+                                                                               in cycle 0)
       +-- bias (beta multiplier, start-up, power-down)
 EN, ST, RST_N, y --> sequencer (wake-up, halves, CHOP, RST, force, decimator) --> DOUT[19:0], DRDY
```

## Blocks

| File | Block | Contents |
|---|---|---|
| `analog/ota1.sp` | first OTA | folded cascode with gain-boosted cascodes, PMOS input pair of 40/2 um a side, 50 uA |
| `analog/int1_sc.sp` | first integrator network | input chopper, bottom-plate sampling, DAC, reset, SC-CMFB; Cs1 = 1 pF, Ci1 = 5 pF |
| `analog/ota1_replica.sp` | CMFB level of the first integrator | five MOS: one sink finger of ota1 fed at ota1's density, under a weak-inversion cascode that holds its drain near ota1's fold node; its gate voltage is the level to which the SC-CMFB refreshes |
| `analog/ota2.sp` | second OTA | folded cascode, 15 uA |
| `analog/ota2_replica.sp` | CMFB level of the second integrator | five MOS: one sink of ota2 fed at its density under a cascode on vbnc, whose gate voltage is the level to which the SC-CMFB of the second integrator refreshes |
| `analog/int2_sc.sp` | second integrator network | Cs2 = 0.5 pF, Cd2 = 0.2 pF, Ci2 = 1.5 pF, reset, SC-CMFB |
| `analog/comparator.sp` | comparator | StrongARM, SR latch that gives y, DAC select drivers with the cycle-0 force, 44 MOS |
| `analog/bias.sp` | bias | weak-inversion beta multiplier with rppd, start-up branch, power-down switches |
| `analog/clockgen.sp` | clock generator | CLK gated by EN at the pin, one ramp a phase driven by bias currents, which the early, delayed and gated phases tap at different levels, static logic that holds every phase off in power-down, 49 MOS |
| `analog/int1.sp`, `analog/int2.sp`, `analog/adc_top.sp`, `analog/digital.sp` | assemblies | wire estimates between blocks; `digital` runs the sequencer in ngspice through d_cosim and Icarus |
| `logic/sequencer.sv` | sequencer | wake-up count, halves, CHOP, RST, DAC force, cascade-of-integrators decimator |
| `model/` | behavioural model | real-number SystemVerilog integrators and comparator around `logic/sequencer.sv`, built with Verilator, and `params.py`, which extracts its parameters from block decks (`doc/behavioural_model.rst`) |

The loop coefficients are a1 = 1/5, c2 = 1/3 and d2 = 2 a1 c2. The word is W = RA - RB in 20-bit two's complement, where each half result is R = sum over k of (M + 1 - k) y[k] with y[0] forced to +1, and the input is Vin = Vref W / (M (M - 1)) with Vref = REFP - REFN and M the half length.

## Pins

| Pin | Direction | Level |
|---|---|---|
| VDDA, VDDD, VSS | supply | 1.08 to 1.32 V |
| INP, INN | in | common mode 0.60 V, full scale +-0.6 V differential, usable +-0.48 V |
| REFP, REFN | in | 0.90 V and 0.30 V, switching charge only |
| CLK | in | 1 MHz, 50 % |
| EN | in | low is power-down; it also resets the sequencer, which restarts with a 20-cycle wake-up |
| ST | in | high selects 32-cycle halves from the next conversion on |
| RST_N | in | asynchronous reset of the sequencer |
| DOUT[19:0], DRDY | out | word and one-cycle ready strobe, first word 20 + 2M cycles after EN rises |

## Results

The first integrator's core (`ota1` and `int1_sc`) is drawn, and every bench simulates it from its extracted layout (capacitance only). The other blocks are schematics with estimated wire loads. The figures below come from the bench logs of one clean-clone run of `.ci/run` on eight cores (`signoff run signoff/halfcyclechopadc.toml`) on commit a233169, which ended SIGNOFF PASS on all three configurations, at tt (1.2 V, 27 C), slow (ss, 1.08 V, -40 C, wcs passives) and fast (ff, 1.32 V, 85 C, bcs passives), unless a row says otherwise. A row marked X holds an extracted block in its bench. The rows marked M come from the behavioural model (`model_sndr`, which also runs the overload conversions, `model_offset` at 12 seeds and `int1_agree`), whose parameters are extracted at each corner from the first integrator's extracted core and the other blocks' schematics (`doc/behavioural_model.rst`). The rows of the logic flow come from the routed and extracted layout of `logic_flow` (`doc/flow.rst`). `doc/datasheet.rst` gives the same figures with the datasheet's curves.

| Row | Limit | tt | slow | fast | Bench |
|---|---|---|---|---|---|
| first OTA DC gain in its integrating load (X) | at least 60 dB | 80.2 | 75.6 | 79.6 | `ota1_loop` |
| first OTA phase margin, phi2 network (X) | at least 55 deg | 89.7 | 93.0 | 87.8 | `ota1_loop` |
| second OTA phase margin, worse of phi2 and phi1 in `int2_sc` | at least 55 deg | 86.0 | 86.2 | 85.7 | `ota2_loop` |
| first integrator settling to 0.1 % of a 240 mV step, judged against the end of a 2.47 us phi2 (X) | at most 400 ns | 151 | 242 | 122 | `int1_step` |
| wake-up, bias within 2 % and inside 125 mV +-35 %, both common modes within 20 mV of (REFP + REFN) / 2 (X) | at most 20 us | 8.78 | 7.78 | 9.78 | `wakeup` |
| bias start-up after a 10 us supply ramp | at most 20 us | 9.17 | 9.71 | 9.04 | `bias_start` |
| analog supply current powered down, 85 C, clock running (X) | at most 0.5 uA | 0.025 | 0.005 | 0.136 | `powerdown` |
| active power at 1.2 V and 27 C (X) | at most 0.3 mW | 0.114 | 0.100 | 0.131 | `active` |
| full 2 x 512 conversion of +0.25 V (X) | within +-0.5 % of Vref | -0.0013 | | | `conv_full` |
| self-test conversions of +0.25 V and -0.15 V, larger error (X) | within +-3 % of Vref | -0.134 | -0.134 | -0.134 | `conv_selftest` |
| self-test conversions of +0.48 V and -0.48 V, larger error (X) | within +-3 % of Vref | -0.97 | | | `conv_edge` |
| first-integrator step for full-scale input, a1 (Vin + Vref) (X) | 235.2 to 244.8 mV | 241.0 | 240.8 | 240.9 | `int1_step` |
| first OTA input offset, worst of 12 seeds (X) | at most 15 mV | 1.87 | | | `ota1_offset` |
| comparator input offset, worst of 12 seeds | at most 30 mV | 9.39 | | | `comparator_offset` |
| charge-injection imbalance of the first integrator, worse half, worst of 12 seeds (X) | at most 0.15 mV | 0.040 | | | `int1_injection` |
| smallest non-overlap gap, complements included | at least 5 ns | 18.56 | 19.03 | 18.26 | `clockgen_check` |
| smallest non-overlap gap, fast at -40 C | at least 5 ns | | | 23.37 | `clockgen_check` |
| smallest non-overlap gap, slow at 0.72 V, fast at 0.88 V | at least 5 ns | | 14.17 | 11.33 | `clockgen_check` |
| early to delayed phase | at least 3 ns | 14.23 | 19.48 | 10.61 | `clockgen_check` |
| clock outputs at a wrong level with EN low | 0 | 0 | 0 | 0 | `clockgen_check` |
| wrong comparator decisions, both DAC selects on | 0, 0 | 0, 0 | 0, 0 | 0, 0 | `comparator_check` |
| lowest floating bottom plate of Cs1 while the DAC select changes at a half start, -0.46 V self-test (X) | at least 0 mV | | | 237.8 | `select_hold` |
| first self-test word after EN | 84 cycles | 84 | 84 | 84 | `digital_check` |
| sensor and reference current with EN low, 85 C (X) | at most 1 nA, 5 nA | 0.06, 0.24 | 0.04, 0.03 | 0.08, 1.12 | `powerdown` |
| logic testbench failures, unknown outputs after reset | 0, 0 | 0, 0 | | | `logic_sim` |
| sequencer after the OpenROAD flow, routing violations | 0 | 0 | | | `logic_flow` |
| sequencer worst setup and hold slack over the slow and fast Liberty corners, 5 % derate | at least 0 ns | 0.123 | | | `logic_flow` |
| peak SNDR, -6 dBFS tone (M) | at least 78 dB | 85.54 | 84.68 | 84.99 | `model_sndr` |
| residual input offset after CHSL, worst of 12 seeds, per-half injection (M) | within +-50 uV | 11.32 | | | `model_offset` |
| word after a 1.2 x full-scale conversion less the lone +0.25 V word (M) | within +-5 counts | 0 | 0 | 0 | `model_sndr` |
| model against the extracted first integrator, 200 cycles of one recorded bitstream (M, X) | at most 5 mV rms | 0.735 | 0.685 | 0.820 | `int1_agree` |

The drawn cells have configurations of their own, `signoff/ota1.toml` and `signoff/int1_sc.toml`, which pass DRC, LVS and extraction. On the block alone, the first OTA gives 76.7, 74.9 and 74.7 dB of open-loop gain at tt, slow and fast with a bench mirror diode (`ota1_alone`), and the drawn network gives a1 = Cs1 / Ci1 of 0.2009, 0.2008 and 0.2010 with 0.07 % between its halves (`int1_sc_ratio`). The first OTA covers 3,838 um2 and the network 14,816 um2.

The mismatch rows run 12 fixed seeds at tt. The OTA offsets spread from -1.54 to +1.87 mV with the 40 um input pair (-3.96 to +4.00 mV with the 10 um pair) and the comparator offsets from -6.86 to +9.39 mV. `int1_injection` reads three cycles with CHOP low and three with CHOP high: the straight switches leave -17.6 to +17.2 uV and the crossed ones -40.2 to +30.5 uV on the drawn network, and half their difference, -7.0 to +11.3 uV, is what CHSL cannot cancel. The model takes both figures at each seed, and `model_offset` gives -10.2 to +11.3 uV after CHSL, against -5.45 to +1.0 uV when the model took one figure for both halves. The full conversion of +0.25 V at two mismatch seeds (`make chop-residue`, row `chop_residue` in `long/chop_residue.toml`, run outside CI on commit 4775dce, whose netlists and benches are those of the CI run of commit a233169) shows CHSL at its real length:

| Seed | Raw offset of one half | Raw offset in word counts | Word | Chopped word less the ideal loop's | Error |
|---|---|---|---|---|---|
| sample 1 | -2,963 uV | -1,292 | 109,012 | -2 counts | -0.0005 % of Vref |
| sample 2 | 3,064 uV | 1,336 | 109,012 | -2 counts | -0.0005 % of Vref |

The ideal loop gives 109,012 without offset, and the same run without mismatch gave 109,010 with a raw half offset of 50 uV. The raw offsets of -3.0 and +3.1 mV fall to 2 counts (5 uV), within the 32-count bound of the row, and both runs completed with the flat clock corners and the force change on the rising edge. On commit c71c9f7, with the first OTA's smaller input pair and the clock and sequencer of that time, the same seeds gave raw offsets of 1,715 and -463 uV and words of 109,012 and 109,010, 2 counts under the ideal loop at both. The earlier run, with the extracted first integrator before the supply tracks and the four-stage clock generator, gave 12 and 14 counts for raw offsets of 3.5 and 0.74 mV.

Figures that the review needs and no row holds, from the same runs except where a row says otherwise:

| Figure | tt | slow | fast | Bench |
|---|---|---|---|---|
| phi1 hold-loop phase margin, int2_sc sampling (deg) (X) | 83.4 | 83.6 | 81.1 | `ota1_loop` |
| common-mode loop phase margin (deg) (X) | 90.5 | 90.2 | 89.1 | `ota1_loop` |
| first OTA gain at +-0.45 V differential output (dB) (X) | 78.9 | 74.3 | 59.3 | `ota1_loop` |
| second OTA DC gain (dB) | 46.4 | 46.4 | 45.3 | `ota2_loop` |
| first OTA noise after decimation, a .noise estimate (uV rms), extracted first OTA with the 40 um pair, `signoff sim` runs of `ota1_noise` on commit 8d5dbdd outside CI | 6.24 | 7.18 | 7.09 | `ota1_noise` |
| reset residue of the first and second integrator at the start of phi2, signed (uV) (X) | -15.0, 0.23 | -14.6, -0.01 | -6.8, 1.24 | `int1_step` |
| second OTA phase margin in phi2, integrating (deg) | 92.5 | 94.6 | 91.8 | `ota2_loop` |
| integrator common modes less (REFP + REFN) / 2 at the end of wake-up, first and second (mV) (X) | 5.0, 3.9 | -4.3, -0.1 | 11.5, 3.1 | `wakeup` |

The `int1_agree` bench drives the extracted first integrator, loaded by the second and clocked by `clockgen`, with a recorded input and bitstream for 200 cycles and compares its sampled outputs with the model's first integrator (`doc/int1_agree.rst`). Its three corners took 33 minutes of bench time in the two-core clean-clone run of commit 254044a, and each now extracts the model's parameters from ten decks (about 140 CPU-seconds at tt). The logic testbench (`logic_sim`) runs the sequencer around the behavioural model in Verilator, with the model's typical parameters from `tests/cases/model_params_tt.txt` (written by `make logic-params`) and no noise, and holds each half and word to one quantization step of the result equation. The reset test stays in Icarus.

The phase margins in `ota1_loop` lie above 90 degrees because the on-resistance of the bottom-plate switches in series with Cs1 adds a zero to the feedback network. The self-test errors are those of the ideal loop at 32 cycles, whose words are 412, -248, 782 and -782 against 412, -248, 784 and -784 on transistors. The crossings of the corners are in `doc/corner_crossings.rst`.

## Running it

The project needs ngspice 45 with d_cosim, Icarus Verilog, Verilator 5 with a C++ compiler that has coroutines (for the model), Python 3 with pytest, KLayout with its Python module (`$PYTHON_EXE`), Magic and Netgen, OpenROAD and Yosys with the OpenROAD flow scripts under `$FLOW_HOME`, the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the project's sign-off command. Only a run of `signoff run` whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the list in `signoff/pending`.

| Command | What it does |
|---|---|
| `make test` | the test command that CI calls: unit tests of the measurement code, the logic testbenches, the layouts, then `signoff run` on every configuration in `signoff/` |
| `make conversion` | two self-test conversions on transistors, +0.25 V and then -0.15 V, at the typical corner |
| `make layout` | writes `build/layout/ota1.gds` and `build/layout/int1_sc.gds` from the scripts in `layout/` |
| `make layout-png` | renders the drawn core to `doc/int1_layout.png` |
| `make window` | the 45-cycle conversion window at three largest steps and two clock edge shapes (`doc/transient_window.rst`) |
| `make chop-residue` | the full conversion at two mismatch seeds, raw half offset and chopped word against the ideal loop |
| `make crossings` | the shortest bench of each block at the corner crossings (`doc/corner_crossings.rst`) |
| `make flow` | the sequencer through the stock OpenROAD flow into `build/flow`, with its routing violations and slack (`doc/flow.rst`) |
| `make model` | builds the behavioural model and `int1_replay` into `build/model/` with Verilator |
| `make sndr-sweep` | SNDR against tone amplitude on the model at tt (`doc/behavioural_model.rst`) |
| `make logic-params` | writes the logic testbench's model parameters from a typical-corner run of `model_sndr` |
| `make datasheet-plots` | reruns the model benches and the wake-up at tt and draws the datasheet's curves into `doc/` (needs matplotlib) |

The first integrator's core is drawn. `signoff/ota1.toml` and `signoff/int1_sc.toml` hold its DRC, LVS and extraction (capacitance only), each with a row on the block alone (`ota1_alone`, `int1_sc_ratio`), and the main configuration simulates both cells from their extracted layouts in every bench. Five planted faults are patches that `signoff run` applies to a copy:

| Patch | Slip | Caught by |
|---|---|---|
| `tests/faults/clock_ramp_current_tenfold.patch` | bias-fed current sources of the clock ramps drawn ten times too wide | row `clock_gap` |
| `tests/faults/int1_ci_fifth.patch` | Ci1 drawn at a fifth of its value, in the netlist and the layout script | row `sndr` on the model |
| `tests/faults/crossed_switches_straight_phase.patch` | crossed input switches of the first integrator driven by the straight phase, in the schematic | LVS of `int1_sc` |
| `tests/faults/ota1_pair_gate_swapped.patch` | one gate of the first OTA's input pair joined to the other input | LVS of `ota1` |
| `tests/faults/result_weight_off_by_one.patch` | half result weighted M - k in place of M + 1 - k | row `logic_bench` |

A transistor-level conversion cycle costs what the converter's 267 PSP devices cost in about 2,290 Newton iterations. The 45-cycle window of `conv_selftest` (`doc/transient_window.rst`, segmented 20 ns variant at tt with the extracted first integrator) and the full conversion (`conv_full` at tt with `rusage all`, the two netlists side by side) give, per 1 MHz cycle:

| Netlist | PSP MOS | Accepted points | Rejected points | Newton iterations | CPU s, same batch |
|---|---|---|---|---|---|
| commit ac10794, four-stage clock generator (84 MOS), 51-MOS comparator | 285 | 521 | 157 | 2,266 | 4.21 |
| commit 254044a, two-ramp clock generator (49 MOS), 44-MOS comparator | 243 | 474 | 159 | 2,282 | 3.62 |
| clock generator replaced by sources (scratch copy of commit ac10794) | 201 | 503 | 53 | 1,706 | 2.08 to 2.11 in other batches |
| commit 8a3e7a0, 40 um input pair in the extracted `ota1` (59 devices), 19- and 8-MOS CMFB replicas | 284 | 474 | 161 | 2,290 | 3.05 |
| commit 9115046, five-MOS CMFB replicas | 267 | 472 | 161 | 2,288 | 2.83 |
| commit 0754e26, flat clock corners across the decision and before each edge, `make window` | 267 | 513 | 157 | 2,371 | 3.04 |
| `conv_full`, commit ac10794 | 285 | 542 | 169 | 2,387 | 4.10 |
| `conv_full`, commit f3b8b73 | 243 | 490 | 168 | 2,387 | 3.54 |

The rows of commits 8a3e7a0 and 9115046 ran side by side with one other simulation, and the replicas' 17 fewer devices save 7 %. The row of commit 0754e26 is the segmented 20 ns variant of one `make window` run, two variants at a time. The rows of commits ac10794 and 254044a ran side by side with four other simulations on six cores, which is why both lie above the 3.39 to 3.46 CPU seconds that the old netlist took on a quiet machine; on the window the new one is 14 % cheaper. The clean-clone runs alone do not show the saving on the full conversion: `conv_full` at tt took 65.3 minutes for its 1,048 cycles in the 8-core clean-clone run of commit f3b8b73, mostly alone on the machine (3.7 seconds a cycle), and 63.0 minutes in the two-core run of commit 254044a, against 58.8 minutes in the clean-clone run of commit 595fcec. Both runs gave the word 109,010 (the ideal loop gives 109,012). A copy of the deck with ``rusage all`` ran for both netlists side by side at tt (``signoff sim`` on a configuration that includes each commit's own, two of six busy cores): per cycle, commit ac10794 needed 542 accepted and 169 rejected points, 2,387 iterations and 4.10 CPU seconds (4,296 s in all), and commit f3b8b73 490, 168, 2,387 and 3.54 (3,707 s), 14 % less for the same iterations. So the machine ran slower than in the run of commit 595fcec, and the full conversion saves what the window saves. The aim of 2.0 CPU seconds a cycle is not met (`signoff/pending`). KLU saved 8 % of the window but stopped `conv_selftest` at slow, and only `powerdown` keeps it (`doc/design_failures.rst`). A charge tolerance at ngspice's default floor with KLU brought the window to 2.28 CPU seconds per cycle but stopped `conv_full`, so the benches keep ngspice's defaults apart from reltol. With the step across the decision capped, the same floor completed `conv_selftest` at every corner in 62 % of the time, but the words became 520 and -244 at tt and 444 and -310 at slow, so it stays out (`doc/design_failures.rst`). `conv_full` is allowed 118 minutes and sets the length of the whole CI run.

Every converter bench takes its clock from `benches/clock_edges.sp`. Besides the segmented 5 ns edges it has flat corners every 4 ns from 22 to 58 ns after each falling edge, where p1e rises and the comparator decides, and a corner 1 ns before each edge, and its period repeats from the 58 ns corner. Without them ngspice could take one 7 ns step across the decision, the latch's Newton iterate ran away, and the kit's PSP devices returned NaN, from which no retry recovers. That had stopped `conv_selftest` at slow. On a reporting build of PSP103, `tools/runaways.py` counts 3, 47 and 1 runaway attempts in the 45-cycle window at tt, slow and fast before the corners and 1, 0 and 2 after, none of them NaN, and `make window` completes all six variants (`doc/transient_window.rst`). The corners add 25 to 33 accepted points a cycle. The datasheet says what a transient of the converter needs. The decks also set `gshunt=1e-12`, with which every deck that holds the integrators reaches its operating point directly instead of through ngspice's transient fallback (`doc/design_failures.rst`).

Clean-clone runs of `.ci/run` with an empty HOME:

| Commit | Cores | Wall time | CPU time of the test processes | Verdicts |
|---|---|---|---|---|
| ac10794 | 8 | 4,007 s | 201 minutes | not recorded |
| ac10794 | 2 (`taskset -c 0,1`) | 6,140 s | not recorded | SIGNOFF PASS on all three configurations |
| 254044a | 2 (`taskset -c 0,1`) | 5,957 s | 195 minutes (11,629 s user, 90 s system) | SIGNOFF PASS on all three configurations |
| f3b8b73 | 8 | 4,243 s | 199 minutes (11,852 s user, 101 s system) | SIGNOFF PASS on all three configurations |
| ce50619 | 8 | 4,711 s | not printed, because `make test` stopped at the failed item | SIGNOFF FAIL on `halfcyclechopadc` (`convert_selftest` at slow stopped on a time step), SIGNOFF PASS on `ota1` and `int1_sc` |
| 9115046 | 6 (`taskset -c 2-7`), beside the two-core run | 3,804 s | 172 minutes (10,259 s user, 67 s system) | SIGNOFF OPEN on `halfcyclechopadc` (`convert_selftest` at slow, in `signoff/pending`), SIGNOFF PASS on `ota1` and `int1_sc` |
| 9115046 | 2 (`taskset -c 0,1`), beside the six-core run | 5,512 s | 178 minutes (10,585 s user, 69 s system) | the same |
| a1e95cd (documents only after 9115046) | 8, alone | 4,843 s | 204 minutes (12,176 s user, 83 s system) | the same; `conv_full` took 71 minutes |
| a233169 | 8, with `make crossings` on two other cores for 25 minutes | 3,768 s | 192 minutes (11,444 s user, 72 s system) | SIGNOFF PASS on all three configurations; `conv_full` took 54 minutes |

Of the 193 bench-minutes of the 8-core run of commit f3b8b73 (each bench's folder times), `conv_full` took 65, `int1_agree` 34, `conv_selftest` 28, `model_offset` 14, `conv_edge` 10, `active` 9, `wakeup` 7, `int1_step` 6, `int1_injection` 5, `logic_flow` 5 and `model_sndr` 4; the two-core run gave the same shares within 2 minutes each. The model benches became cheaper with the single extraction, and the conversion benches did not. Since the model reads every parameter from a bench, each extraction also runs `int1_residue`, `clockgen_phase2` and both halves of `int1_injection`, which costs about 125 CPU-seconds in each of the 21 extractions of CI (`model_sndr`, `model_offset`, `int1_agree` and the planted fault on `sndr`). The two runs of commit 9115046 ran at the same time on disjoint cores of one machine. In the six-core run `signoff` started `conv_full` 6.5 minutes in, after the model benches, and it took 52 minutes for its 1,048 cycles (3.0 seconds a cycle) and ended the spec checks; the faults took 4 minutes more. The 8-core run of the same netlists a little later took 71 minutes for `conv_full` and 204 CPU-minutes in all, so the CPU time of the same work moved by 19 % between runs on this machine. The aims of 45 minutes on 8 cores, 120 CPU minutes and 90 minutes on two cores are not met, and stand in `signoff/pending`. The same deck at two mismatch seeds (row `chop_residue` in `long/chop_residue.toml`) runs outside CI with `make chop-residue`. `.ci/run` prints its wall time and the CPU time of the processes that `make test` started.
