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
 CLK -- clockgen (EN gate, non-overlapping early and delayed phases) ---------+       (+1 forced
 EN  --+                                                                               in cycle 0)
       +-- bias (beta multiplier, start-up, power-down)
 EN, ST, RST_N, y --> sequencer (wake-up, halves, CHOP, RST, force, decimator) --> DOUT[19:0], DRDY
```

## Blocks

| File | Block | Contents |
|---|---|---|
| `analog/ota1.sp` | first OTA | folded cascode with gain-boosted cascodes, PMOS input pair, 50 uA |
| `analog/int1_sc.sp` | first integrator network | input chopper, bottom-plate sampling, DAC, reset, SC-CMFB; Cs1 = 1 pF, Ci1 = 5 pF |
| `analog/ota2.sp` | second OTA | folded cascode, 15 uA |
| `analog/int2_sc.sp` | second integrator network | Cs2 = 0.5 pF, Cd2 = 0.2 pF, Ci2 = 1.5 pF, reset, SC-CMFB |
| `analog/comparator.sp` | comparator | StrongARM, SR latch, DAC select drivers with the cycle-0 force |
| `analog/bias.sp` | bias | weak-inversion beta multiplier with rppd, start-up branch, power-down switches |
| `analog/clockgen.sp` | clock generator | CLK gated by EN at the pin, non-overlapping early and delayed phases, drivers held off in power-down |
| `analog/int1.sp`, `analog/int2.sp`, `analog/adc_top.sp`, `analog/digital.sp` | assemblies | wire estimates between blocks; `digital` runs the sequencer in ngspice through d_cosim and Icarus |
| `logic/sequencer.sv` | sequencer | wake-up count, halves, CHOP, RST, DAC force, cascade-of-integrators decimator |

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

Every figure below comes from the schematic with estimated wire loads, as no block is drawn yet. They are the figures of `signoff sim signoff/halfcyclechopadc.toml BENCH --corner CORNER` at tt (1.2 V, 27 C), slow (ss, 1.08 V, -40 C, wcs passives) and fast (ff, 1.32 V, 85 C, bcs passives). The rows of the behavioural model, the drawn first integrator and the logic flow are not built yet and are listed in `signoff/pending`.

| Row | Limit | tt | slow | fast | Bench |
|---|---|---|---|---|---|
| first OTA DC gain in its integrating load | at least 60 dB | 76.6 | 73.6 | 75.4 | `ota1_loop` |
| first OTA phase margin, phi2 network | at least 55 deg | 87.3 | 86.4 | 87.3 | `ota1_loop` |
| second OTA phase margin | at least 55 deg | 89.5 | 89.5 | 89.5 | `ota2_loop` |
| first integrator settling to 0.1 % of a 240 mV step | at most 400 ns | 170 | 251 | 131 | `int1_step` |
| wake-up, bias within 2 % and both common modes within 20 mV | at most 20 us | 1.78 | 7.78 | 3.78 | `wakeup` |
| bias start-up after a 10 us supply ramp | at most 20 us | 9.17 | 9.71 | 9.04 | `bias_start` |
| analog supply current powered down, 85 C, clock running | at most 0.5 uA | 0.017 | 0.004 | 0.085 | `powerdown` |
| active power at 1.2 V and 27 C | at most 0.3 mW | 0.092 | 0.081 | 0.104 | `active` |
| full 2 x 512 conversion of +0.25 V | within +-0.5 % of Vref | -0.0066 | | | `conv_full` |
| self-test conversions of +0.25 V and -0.15 V, larger error | within +-3 % of Vref | -0.134 | -0.134 | -0.134 | `conv_selftest` |
| self-test conversions of +0.48 V and -0.48 V, larger error | within +-3 % of Vref | -0.97 | | | `conv_edge` |
| first-integrator step for full-scale input, a1 (Vin + Vref) | 235.2 to 244.8 mV | 240.4 | 240.4 | 240.4 | `int1_step` |
| smallest non-overlap gap | at least 5 ns | 7.51 | 8.13 | 7.45 | `clockgen_check` |
| early to delayed phase | at least 3 ns | 7.43 | 8.06 | 7.39 | `clockgen_check` |
| clock outputs at a wrong level with EN low | 0 | 0 | 0 | 0 | `clockgen_check` |
| wrong comparator decisions, both DAC selects on | 0, 0 | 0, 0 | 0, 0 | 0, 0 | `comparator_check` |
| first self-test word after EN | 84 cycles | 84 | 84 | 84 | `digital_check` |
| sensor and reference current with EN low, 85 C | at most 1 nA, 5 nA | 0.06, 0.23 | 0.04, 0.03 | 0.09, 1.09 | `powerdown` |
| logic testbench failures, unknown outputs after reset | 0, 0 | 0, 0 | | | `logic_sim` |

Figures that the review needs and no row holds, from the same runs:

| Figure | tt | slow | fast | Bench |
|---|---|---|---|---|
| phi1 hold-loop phase margin, Cs2 attached (deg) | 85.0 | 83.4 | 85.0 | `ota1_loop` |
| common-mode loop phase margin (deg) | 91.4 | 87.3 | 92.2 | `ota1_loop` |
| first OTA gain at +-0.45 V differential output (dB) | 75.3 | 72.2 | 54.8 | `ota1_loop` |
| second OTA DC gain (dB) | 46.4 | 46.4 | 45.3 | `ota2_loop` |
| first OTA noise after decimation, a .noise estimate (uV rms) | 7.7 | 8.3 | 8.4 | `ota1_noise` |
| reset residue at the start of phi2 (uV) | 0.005 | 0.60 | 0.010 | `int1_step` |
| raw offset of one half, next to the chopped word (mV) | 0 | 0 | 0 | `conv_selftest` |
| comparator decision time (ns) | 0.79 | 1.48 | 0.53 | `comparator_check` |

The schematic is symmetric and has no mismatch yet, so the raw offset of one half and the reset residue show only that the circuit is balanced; fixed-seed mismatch runs will give their real values. The self-test errors are those of the ideal loop at 32 cycles, whose words are 412, -248, 782 and -782 against 412, -248, 784 and -784 on transistors.

## Running it

The project needs ngspice 45 with d_cosim, Icarus Verilog, Python 3 with pytest, KLayout with its Python module (`$PYTHON_EXE`), Magic and Netgen, the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the project's sign-off command. Only a run of `signoff run` whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the list in `signoff/pending`.

| Command | What it does |
|---|---|
| `make test` | the test command that CI calls: unit tests of the measurement code, the logic testbenches, the layouts, then `signoff run` on every configuration in `signoff/` |
| `make conversion` | two self-test conversions on transistors, +0.25 V and then -0.15 V, at the typical corner |
| `make layout` | writes `build/layout/ota1.gds` and `build/layout/int1_sc.gds` from the scripts in `layout/` |
| `make layout-png` | renders the drawn core to `doc/int1_layout.png` |
| `make window` | the 45-cycle conversion window at three largest steps and two clock edge shapes (`doc/transient_window.rst`) |
| `make crossings` | the shortest bench of each block at the corner crossings (`doc/corner_crossings.rst`) |

The first integrator's core is drawn. `signoff/ota1.toml` and `signoff/int1_sc.toml` hold its DRC, LVS and extraction (capacitance only), each with a row on the block alone (`ota1_alone`, `int1_sc_ratio`), and the main configuration simulates both cells from their extracted layouts in every bench. A planted layout fault (`tests/faults/ota1_pair_gate_swapped.patch`) joins one gate of the input pair to the other input and is caught by LVS.

A transistor-level conversion costs 3.36 CPU seconds per 1 MHz cycle, measured on `conv_full` at tt (58.6 CPU minutes for 1,048 cycles, schematic first integrator, other simulations sharing the machine). On the 45-cycle window alone on the machine it takes 3.45 CPU seconds, 526 accepted and 168 rejected time points and 2,404 Newton iterations per cycle (`doc/transient_window.rst`). `conv_full` is allowed 118 minutes, twice its measured time. It runs three times in a sign-off, once without mismatch and at the two mismatch seeds of row `chop_residue`, and these runs set the length of the whole CI run. `.ci/run` prints its wall time and the CPU time of the processes that `make test` started.
