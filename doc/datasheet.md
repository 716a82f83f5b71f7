# Alacount datasheet (first cut)

Current-input, first-order delta-sigma channel, SKY130, 1.8 V analog supply. 0 to 10 uA
into a count of ones over a 256-clock window at 10 MHz, with a test mode that checks the
whole channel without a precision current source.

**Status.** Every figure here comes from the **schematic** (transistor-level netlists from
xschem, junction areas on every MOSFET, the analog top's estimated wire loads), simulated
in ngspice with the kit's models, the logic in Icarus through d_cosim. No block is drawn or
extracted yet, and the real-number model is not built: the rows that ask for an extracted
layout or the model are open (signoff/pending). Each figure names its run:
- "signoff run": `signoff run signoff/alacount.toml` (CI's command, `make check`), 2026-12-20;
- "make X": a recorded sweep, its output in doc/runs/;
- "block bench": a leaf cell's own bench in benches/blocks/, doc/blocks/CELL.md.

Corners: tt (1.8 V, 27 C); ss_cold (ss, 1.62 V, -40 C, high resistance and capacitance);
ff_hot (ff, 1.98 V, 85 C, low resistance and capacitance).

## Pins

| pin | kind | function |
|---|---|---|
| avdd, avss | supply | analog supply 1.62 to 1.98 V, ground |
| vref | analog in | integrator reference and dump node, 0.9 V from the board (the plan: through 100 ohm) |
| iref | analog in | 10 uA reference current drawn from avdd into this pin; sets full scale |
| iin | analog in | sensor input, 0 to 10 uA into the pin; parked on vref during reset and test mode |
| clk | digital in | 10 MHz, 50% |
| hold | digital in (analog domain) | 1: the DAC stays on the dump node (q = 0); the integrator ramps with the input |
| trim3..trim0 | static | full-scale trim, offset binary, code 8 (1000b) = nominal |
| q | digital out | the comparator's bit (1 = DAC into sum this period) |
| rst_n, tm_req | logic in | reset (active low), test-mode request |
| count[8:0], valid, pass, ovr | logic out | window count, one-clock strobe, test pass flag, over-range flag |

## Operation

- Power-up: rst_n low holds rst = 1: Cint is shorted by the T-switch (vout = sum = vref),
  the pin is parked on vref, q = 0. rst stays high for 4 clocks after rst_n rises.
- After rst: 16 settling clocks, then back-to-back 256-clock windows. The logic samples q on
  the falling clock edge; at each window's end count loads and valid pulses for one clock.
- A window with no ones restarts the sequence (rst pulse, settling): the integrator is
  re-centred after every empty window, so a dark period cannot leave it at its rail
  (second design review, case 2). Below about 40 nA a window reads 0 or 1.
- Test mode: a change of tm_req restarts the sequence; the pin is parked and the test
  branch's 1.25 uA (one eighth of full scale) flows into sum: count 32 ideal, pass = 1 for
  counts 30 to 34, held until the next window ends.
- Over range (Iin > 10 uA): counts read 256 with ovr set; vout clips and the excess charge
  piles on the sensor's capacitance, which the loop pays back at 10 uA - Iin once the input
  returns (see below). A reset (rst_n or a tm_req change) clears it at once.

## Main figures

| figure | limit | tt | ss_cold | ff_hot | source |
|---|---|---|---|---|---|
| count error at 0.5 / 2.5 / 5 / 9 uA (trim code 8) | within 4 | +0.2 / -1 / 0 / -0.4 | +0.2 / 0 / 0 / -0.4 | +0.2 / -1 / +1 / -0.4 | schematic, signoff run, conv |
| test mode: count / pass | 30 to 34 / 1 | 33 / 1 | 32 / 1 | 32 / 1 | schematic, signoff run, test |
| input error current (zero input, DAC on dump) | within 1 nA | +0.0014 nA | +0.0006 nA | -0.0011 nA | schematic, signoff run, leak |
| Cint read by the leak bench's 10 nA calibration | - | 5.04 pF | 5.64 pF | 4.47 pF | schematic, signoff run, leak |
| analog supply power, window average, 0.5 to 9 uA | 310 uW at tt | 151.7 to 152.2 uW | 133.4 to 133.8 uW | 171.5 to 172.0 uW | schematic, signoff run, conv |
| integrator loop phase margin, normal / test / reset | 60 deg | 105 / 70.7 / 70.4 | 94 / 73.3 / 72.8 | 96 / 68.7 / 68.5 | schematic, signoff run, stab |
| loop unity-gain frequency, normal / test / reset | - | 3.4 / 57 / 57 MHz | 54 / 58 / 59 MHz | 3.0 / 57 / 57 MHz | schematic, signoff run, stab |
| DAC full scale at code 8, no mismatch | - | 99.999% | 99.923% | 100.01% | schematic, make spare |
| DAC full-scale sigma, 40 draws, before trim | 0.5% (stretch 0.25%) | 0.146% (mean 100.01%) | - | - | schematic, signoff run, match |
| test-to-full-scale ratio error, mean +- 3 sigma, 40 draws | within 3% | -1.61 to +2.05% (sigma 0.61%) | - | - | schematic, signoff run, match |
| first window after a dark period (vout at its rail), 0.5 uA | within 4 (the project's row) | +0.2 | -0.8 | +0.2 | schematic, signoff run, dark |
| INL 1% to 95% FS, model | 0.3% FS | not built | | | - |

![vout and the bits at 5 uA](plots/demo_5u.png)

*vout (top) and q (bottom) at 5 uA, tt, schematic: `make demo` (the conv bench through
signoff sim), plotted by meas/plot_conv.py.*

![conversion error against input](plots/conversion.png)

*Count error against input current at each corner, schematic: the conversion row of the
signoff run, plotted by meas/plot_values.py (`make plots`).*

## Trim (make trim)

Offset-binary fine cell: 64 cascode fingers of 1/32 unit under a 2-unit device; 24 fixed to
the output, 1/2/4/8 steered by trim0..trim3, the rest to dump. Schematic, `make trim`:

| | tt | ss_cold | ff_hot |
|---|---|---|---|
| code 0 / 8 / 15, % of 10 uA | 96.874 / 99.999 / 102.73 | 96.814 / 99.923 / 102.66 | 96.881 / 100.01 / 102.75 |
| step, least to largest (% FS) | 0.3905 to 0.3909 | 0.3828 to 0.3913 | 0.3908 to 0.3910 |
| monotonic | yes | yes | yes |

## Bias and headroom (make spare)

Schematic, `make spare` (match bench without mismatch): the OTA's bias currents as the bias
block delivers them (design 5 uA each), the OTA's supply current (design 58.6 uA at tt), and
the test leg's spare: its drain above the lowest drain voltage that keeps 99% of its current
(the plan budgets 150 mV at ss_cold).

| | tt | ss_cold | ff_hot |
|---|---|---|---|
| ibp_ota / ibn_ota | 5.000 / 5.016 uA | 5.000 / 4.983 uA | 5.000 / 5.045 uA |
| OTA supply current | 58.61 uA | 56.90 uA | 59.99 uA |
| test leg spare | 673 mV | 452 mV | 898 mV |

## Over range (make overrange)

12 uA for two windows, then 9 uA, tt, schematic, `make overrange` (doc/runs/overrange.txt):

| window | 1 | 2 | 3 | 4 | 5 |
|---|---|---|---|---|---|
| input | 12 uA | 12 uA | 9 uA | 9 uA | 9 uA |
| count / ovr | 256 / 1 | 256 / 1 | 251 / 0 | 230 / 0 | 230 / 0 |

The excess charge of the over-range windows (about 21 pC, held on the sensor's capacitance;
the pin fell to 0.44 V) is paid back at 10 uA - 9 uA within the first window after the input
returns; the next windows read 230 (ideal 230.4). A designer who needs the first window after
an over-range right can pulse rst_n or toggle tm_req, which clears it at once.

## Blocks (block benches, schematic; detail in doc/blocks/)

| block | figure | ss_cold | tt | ff_hot |
|---|---|---|---|---|
| OTA | open-loop gain | 63.9 dB | 65.4 dB | 66.3 dB |
| OTA | supply current | 56.5 uA | 58.7 uA | 60.3 uA |
| OTA | output swing (gain above 40 dB), 10 uA each way | 0.26 to 1.34 V | 0.32 to 1.47 V | 0.36 to 1.60 V |
| comparator | decision at 1 mV, q rise / fall (limit 5 ns at ss_cold) | 1.36 / 1.18 ns | 0.71 / 0.70 ns | 0.56 / 0.55 ns |
| comparator | kickback on vref / vout (limit 10 mV) | 1.96 / 0.69 mV | 2.02 / 0.74 mV | 1.94 / 0.79 mV |
| comparator | average current at 10 MHz (limit 15 uA) | 1.26 uA | 1.45 uA | 2.32 uA |
| DAC | charge error per on-event (1010 pattern; plan 4 fC) | 0.50 fC | 1.25 fC | 1.61 fC |
| bias | total current (limit 25 uA) | 16.25 uA (design) | | |
| test branch | supply current (limit 5 uA) | 5.0 uA (design) | | |

## Known limits of this cut

- Not drawn: no layout, so no extracted figure; test_ratio and dac_sigma ask for an extracted
  layout and are met on the schematic only.
- The OTA's output current is limited to 20 uA each way (2 x 25 uA folding less the 30 uA
  tail); in the loop it sources and sinks at most 12 uA, where the swing is met at every
  corner and at ff, 85 C, 1.62 V. It leaves about 18 mV unsettled 100 ns
  after a DAC pulse in normal mode (charge is not lost; the conversion rows hold).
- At 5 uA the loop runs a limit cycle of three clocks up and three down (vout 0.78 to
  1.0 V, `make demo`) rather than alternating bits: the OTA's settling (about 60 ns in normal
  mode) adds delay inside the loop. Charge is balanced and the count is right (error 0 at
  5 uA, signoff run), but the band is wider than one quantum; the OTA's speed is the place
  to win it back when the blocks are polished.
- The real-number model, the INL and agreement rows, the logic's signoff benches and the
  OpenROAD flow are not built (third issue).
- Noise: no .noise run yet (ngspice's devices are silent in transient; the model will carry
  the estimate).
- Mismatch was run at tt only (40 draws); the comparator's random offset is a hand estimate
  (about 10 mV sigma), which moves vout's band, not the count.
