# halfcyclechopadc

halfcyclechopadc is a fully differential, second-order, single-bit incremental delta-sigma ADC for sensor interfaces that convert in bursts and sleep in between. It is built in IHP SG13G2 with sg13_lv MOS devices, cap_cmim and rppd, runs from 1.08 to 1.32 V over -40 to 85 C, and converts at 977 words per second from a 1 MHz clock.

Every conversion has two halves of 512 cycles. In half A the input reaches the sampling capacitors straight and in half B crossed, both integrators are reset at the start of each half, and the sequencer subtracts the two half results. The whole modulator's offset and flicker noise cancel in the subtraction (system-level chopping), and no loop state crosses a chop edge. The ST pin shortens each half to 32 cycles for self-test.

```
             REFP REFN                                   EN  ST RST_N
               |    |                                     |   |   |
 INP --+   +---+----+------------+                  +-----+---+---+-----+
       |   |                     |                  |   sequencer       |
     chopper --> int1 (ota1) --> int2 (ota2) --> comparator --> y ----->|--> DOUT[19:0]
 INN --+   ^      ^  |            ^   |            |                   |--> DRDY
           |      |  +-- SC-CMFB  |   +- SC-CMFB   +--> DAC select     |
           |      +--------------------------------+    (+1 forced in  |
           |                                              cycle 0)     |
    clockgen <-- CLK (gated by EN)         rst, chop, force <----------+
    bias (beta multiplier, start-up, power-down)
```

## Blocks

| File | Block | Notes |
|---|---|---|
| `analog/ota1.sp` | first OTA | folded cascode with gain-boosted cascodes, PMOS input pair, 50 uA |
| `analog/int1_sc.sp` | first integrator network | input chopper, bottom-plate sampling, DAC, reset, SC-CMFB; Cs1 = 1 pF, Ci1 = 5 pF |
| `analog/ota2.sp` | second OTA | folded cascode, 15 uA |
| `analog/int2_sc.sp` | second integrator network | Cs2 = 0.5 pF, Cd2 = 0.2 pF, Ci2 = 1.5 pF, reset, SC-CMFB |
| `analog/comparator.sp` | comparator | StrongARM, SR latch, DAC select drivers with the cycle-0 force |
| `analog/bias.sp` | bias | weak-inversion beta multiplier with rppd, start-up branch, power-down switches |
| `analog/clockgen.sp` | clock generator | CLK gated by EN at the pin, non-overlapping early and delayed phases |
| `analog/int1.sp`, `analog/int2.sp`, `analog/adc_top.sp`, `analog/digital.sp` | assemblies | wire estimates between blocks; `digital` runs the sequencer in ngspice through d_cosim and Icarus |
| `logic/sequencer.sv` | sequencer | wake-up count, halves, CHOP, RST, DAC force, cascade-of-integrators decimator |

The loop coefficients are a1 = 1/5, c2 = 1/3 and d2 = 2 a1 c2. The word is W = RA - RB in 20-bit two's complement, and the input is Vin = Vref W / (M (M - 1)) with Vref = REFP - REFN and M the half length.

## Pins

| Pin | Direction | Level |
|---|---|---|
| VDDA, VDDD, VSS | supply | 1.08 to 1.32 V |
| INP, INN | in | common mode 0.60 V, full scale +-0.6 V differential, usable +-0.48 V |
| REFP, REFN | in | 0.90 V and 0.30 V, switching charge only |
| CLK | in | 1 MHz, 50 % |
| EN | in | low is power-down; it also resets the sequencer, which restarts with a 20-cycle wake-up |
| ST | in | high selects 32-cycle halves |
| RST_N | in | asynchronous reset of the sequencer |
| DOUT[19:0], DRDY | out | word and one-cycle ready strobe, first word 20 + 2M cycles after EN rises |

## Results

All figures are from the schematic with estimated wire loads (no layout exists yet), run with `signoff sim signoff/halfcyclechopadc.toml BENCH --corner CORNER`. Corners: tt (1.2 V, 27 C), slow (ss, 1.08 V, -40 C, wcs passives) and fast (ff, 1.32 V, 85 C, bcs passives).

RESULTS_TABLE

## Running it

The project needs ngspice 45 with d_cosim, Icarus Verilog, Python 3 with pytest, the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the project's sign-off command. Only a run of `signoff run` whose last line reads SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failing item is on the list in `signoff/pending`.

A conversion on transistors with the default input (+0.25 V, two self-test conversions of +0.25 V and -0.15 V):

    make conversion

The test command that CI calls (unit tests of the measurement code, the logic testbenches, then `signoff run` on every configuration in `signoff/`):

    make test

A full-length conversion alone takes CPU_FULL; CPU_PER_CYCLE.
