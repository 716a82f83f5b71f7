# Alacount datasheet

Alacount is a current-input, first-order delta-sigma channel for a microcontroller's analog
front end, on SKY130 with a 1.8 V analog supply (1.62 to 1.98 V, -40 to 85 C). It turns 0 to
10 uA into a count of ones over a 256-clock window at 10 MHz, count = Iin x 256 / 10 uA, and
it has a test mode that checks the whole channel without a precision current source. The
feedback DAC never turns off: a complementary pair steers its 10 uA either into the
integrator's summing node or into a dump node held at the integrator's reference, so every
clock removes the same charge.

The OTA, the DAC and the test branch are drawn in Magic and simulated from their extracted
layout; the comparator, the bias tree, Cint, the reset switch and the wires between blocks
are schematic (the wires as estimates). The logic runs in Icarus inside every whole-channel
bench. A real-number SystemVerilog model of the loop, with its parameters taken from short
transistor benches at each corner, gives the long records (INL over 65536 clocks). Each
figure below names its view (extracted, schematic or model) and its run:
- "signoff run": `signoff run signoff/alacount.toml`, CI's command (`make check`) on a clean
  clone, 2026-12-21, unless another date is given;
- "signoff run, CELL": `signoff run signoff/CELL.toml`, the drawn block alone;
- "make X": a recorded run, its output in doc/runs/;
- "block bench": a leaf cell's own bench (benches/blocks, `make block`), detail in doc/blocks/.

Corners: tt (1.8 V, 27 C); ss_cold (ss, 1.62 V, -40 C, high resistance and capacitance);
ff_hot (ff, 1.98 V, 85 C, low resistance and capacitance). The crossings of these ranges are
in "Corners and crossings" below.

## Pins

| pin | kind | function |
|---|---|---|
| avdd, avss | supply | analog supply 1.62 to 1.98 V, ground |
| vref | analog in | integrator reference and dump node, 0.9 V from the board through 100 ohm |
| iref | analog in | 10 uA reference current drawn from avdd into this pin; sets full scale |
| iin | analog in | sensor input, 0 to 10 uA into the pin; parked on vref during reset and test mode |
| clk | digital in | 10 MHz, 50% |
| hold | digital in (analog domain) | 1: the DAC stays on the dump node (q = 0); the integrator ramps with the input |
| trim3..trim0 | static | full-scale trim, offset binary, code 8 (1000b) = nominal |
| q | digital out | the comparator's bit (1 = DAC into sum this period) |
| rst_n, tm_req | logic in | reset (active low), test-mode request |
| count[8:0], valid, pass, ovr | logic out | window count, one-clock strobe, test pass flag, over-range flag |

## Operation

- Power-up: rst_n low holds rst = 1. Cint is shorted by the T-switch (vout = sum = vref),
  the pin is parked on vref and q = 0. rst stays high for 4 clocks after rst_n rises.
- After rst: 16 settling clocks, then back-to-back 256-clock windows. The logic samples q on
  the falling clock edge; at each window's end count loads and valid pulses for one clock.
- A window with no ones restarts the sequence, so a dark period cannot leave the integrator
  at its rail for the next window. Below about 40 nA a window reads 0 or 1.
- Test mode: a change of tm_req restarts the sequence. The pin is parked and the test
  branch's 1.25 uA (one eighth of full scale) flows into sum: the ideal count is 32, and
  pass = 1 for counts 30 to 34, held until the next window ends.
- Over range (Iin > 10 uA): counts read 256 with ovr set. vout clips and the excess charge
  piles on the sensor's capacitance and lifts the pin and sum a little above avdd, where the
  PMOS devices on them conduct the excess. The loop pays back the charge left there at
  10 uA - Iin once the input returns. A reset (rst_n or a tm_req change) clears it at once.

## Electrical characteristics

Figures on the final design come from the clean-clone `signoff run` of CI's command
(`.ci/run`, 2026-12-21, 8 cores): the OTA, DAC and test branch from their extracted layouts,
the bias block, the comparator and the top (with the DAC's feed-forward) from their schematics
(build/signoff/alacount/spec/values.csv of that run). The model's figures come from the same
run, with the block parameters that each model, patterns and conv run took at its own corner.
Crossing figures come from `make crossings` (doc/runs/crossings.txt, 2026-12-21, on the
circuits before the model, the feed-forward and the latch's later reset edge were added).

| row | limit | tt | ss_cold | ff_hot | view, run |
|---|---|---|---|---|---|
| conversion: count error at 0.5 / 2.5 / 5 / 9 uA | within 4 | +0.2 / 0 / 0 / -0.4 | +0.2 / 0 / 0 / +0.6 | +0.2 / 0 / 0 / -0.4 | extracted core; signoff run, conv |
| test mode: count / pass | 30 to 34 / 1 | 32 / 1 | 32 / 1 | 32 / 1 | extracted core; signoff run, test |
| input error current | within 1 nA | -0.0142 nA | -0.0133 nA | -0.0054 nA | extracted core; signoff run, leak |
| analog supply power, window average at 0.5 / 2.5 / 5 / 9 uA | 310 uW at tt | 163.4 / 164.2 / 164.2 / 163.6 uW | 142.6 to 143.6 uW | 185.4 to 186.4 uW | extracted core; signoff run, conv (the row is judged at tt) |
| integrator phase margin, normal / test / reset | 60 deg | 101.9 / 68.9 / 68.7 | 92.7 / 71.9 / 71.7 | 93.5 / 66.7 / 66.4 | extracted core; signoff run, stab |
| follower-loop phase margin (project row) | 60 deg | 71.0 | 71.4 | 69.9 | test branch schematic copy with the extracted DAC; signoff run, tbstab |
| DAC full-scale sigma, 40 draws, before trim | 0.5% (stretch 0.25%) | 0.110% | - | - | extracted DAC; signoff run, match |
| test ratio error, mean +- 3 sigma, 40 draws | within 3% | -2.10 to +1.77% | - | - | extracted DAC and test branch; signoff run, match |
| first window after a dark period, 0.5 uA (project row) | within 4 | +0.2 | -0.8 | +0.2 | extracted core; signoff run, dark |
| comparator offset, mean +- 3 sigma of 40 draws (project row) | within 50 mV | -35.0 to +34.6 mV (mean -0.22 mV, sigma 11.6 mV) | - | - | schematic comparator in the extracted integrator; signoff run, cmp_offset |
| INL, 1% to 95% FS, 50 inputs, 65536-clock windows, endpoint line | 0.3% FS (stretch 0.1%) | 0.060% | 0.049% | 0.079% | model with the corner's block parameters; signoff run, model |
| model count minus transistor count at 0.5 / 2.5 / 5 / 9 uA | within 2 | 0 / 0 / 0 / +1 | 0 / 0 / +1 / 0 | 0 / 0 / 0 / +1 | model against the extracted core; signoff run, conv |
| residue-corrected count error, model minus transistors, at 0.5 / 2.5 / 5 / 9 uA (project row) | within 0.25 count | -0.002 / -0.066 / +0.009 / +0.080 | +0.002 / +0.002 / -0.035 / +0.030 | -0.003 / +0.051 / +0.094 / +0.177 | model against the extracted core; signoff run, conv |
| the model's charge per on-event on the loop-DAC deck's eight patterns, worst distance (project row) | within 1 fC | 0.71 fC | 0.38 fC | 0.68 fC | model against the extracted core; signoff run, patterns |
| logic bench: failed checks / unknown outputs after reset | 0 / 0 | 0 / 0 | | | RTL around the model, Icarus; signoff run, logic |
| logic through the OpenROAD flow: violations / setup slack / hold slack | 0 / 0 ns / 0 ns | 0 / 9.28 ns / 0.16 ns (worst of slow and fast) | | | sky130_fd_sc_hd, routed; signoff run, flow |

At 2.5 and 5 uA the ideal count is a whole number (64, 128), and a window's count is fixed
only to within one count by the integrator's residue at its start, so these inputs read
either the ideal count or one more.

![vout and the bits at 5 uA](plots/demo_5u.png)

*vout over the whole run (top), then vout and q over 2 us of the window, at 5 uA, tt: `make
demo` on a fresh clone (2026-12-21, count 128), the conv bench through signoff sim with the
OTA, DAC and test branch extracted, plotted by meas/plot_conv.py.*

![conversion error against input](plots/conversion.png)

*Count error against input current at each corner, extracted core: the conversion row of the
signoff run, plotted by meas/plot_values.py (`make plots`).*

## Real-number model

model/alacount_model.sv steps the loop once a clock. Its state is the loop's small network:
the sum node, the sensor pin behind the release switch, the OTA's internal pole and vout.
At each rising edge it moves that state over the past period with the currents of the period
(input, leakage, the DAC when on, the test current in test mode), decides bit = vout < vref +
Vos, and starts the DAC for the new period after the comparator's delay at that overdrive.
Each DAC on-event adds the running loop's charge, and each turn-off leaves the charge of the
DAC's output node for sum's voltage at that moment (qloop_c and cdac_f, fitted to the loop-DAC
deck's patterns), and each clock adds a seeded noise charge. vout clips at the OTA's swing,
and the charge Cint cannot take stays on sum and the pin until sum crosses vref again. The
logic (rtl/alacount_logic.sv) sequences the model exactly as it sequences the transistors, so
counts compare one to one. The model's network has no path for the DAC's feed-forward into
vout; what the feed-forward does to the charge on sum reaches the model through the loop-DAC
deck, which runs the real core.

Every parameter comes from a short transistor deck in model/decks/, run by model/params.py at
the corner of the bench that needs it (model, patterns and conv each run the whole set). The
loop network is fitted (model/loopfit.py) to loop.sp, the core's response to 5 and 10 uA
steps into sum; the fit leaves 0.17 to 0.39 mV rms on swings of about 250 mV. The loop-DAC
deck (loopdac.sp) runs the real core, with the logic's input pin on q, from a settled
operating point through eight fixed DAC patterns (10000000, 10, 1100 and 111000, each twice
after different patterns), and the model's qloop_c and cdac_f are fitted so that the model,
driven through the same patterns, leaves the same charge per on-event. Values from the signoff
run's model benches (extracted OTA, DAC and test branch; schematic comparator, bias and top),
and for the comparator and loop-DAC rows from `signoff sim signoff/alacount.toml model patterns
--corner tt,ss_cold,ff_hot -j 6` (2026-12-21), on the latch with its later reset edge and the
deck with the pin on q:

| parameter | deck | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| DAC current at code 8 (idac_a) | dac.sp | 9.99992 uA | 9.99090 uA | 10.0008 uA |
| DAC output conductance (gdac_s) | dac.sp | 72 nS | 11 nS | 68 nS |
| DC leakage into sum, q = 0 (ileak_a) | leak.sp | -0.91 pA | -1.80 pA | -4.14 pA |
| per-pulse charge of the DAC alone, removed beyond a quantum (qerr_c) | dacpulse.sp | -0.98 fC | -3.01 fC | -0.09 fC |
| running loop's charge per on-event, the deck's eight patterns | loopdac.sp | -2.27 to +1.48 fC | +0.05 to +1.26 fC | -3.20 to +1.04 fC |
| fitted on-event charge / output-node capacitance (qloop_c, cdac_f) | loopdac.sp | -5.00 fC / 232 fF | -0.27 fC / 36 fF | -6.09 fC / 247 fF |
| the model against the deck's patterns, worst (patterns bench) | loopdac.sp | 0.71 fC | 0.38 fC | 0.68 fC |
| OTA DC gain / swing at 12 uA (ota_gain, vout_min_v, vout_max_v) | ota.sp | 1813 / 0.332 to 1.460 V | 1499 / 0.278 to 1.334 V | 2033 / 0.376 to 1.592 V |
| comparator threshold, nominal (vos_v) | cmp.sp | +0.001 mV | -0.025 mV | +0.369 mV |
| clock to q at 1 / 100 mV, q rising | cmp.sp | 0.643 / 0.543 ns | 1.173 / 0.862 ns | 0.484 / 0.413 ns |
| clock to q at 1 / 100 mV, q falling | cmp.sp | 0.860 / 0.722 ns | 1.424 / 1.062 ns | 0.683 / 0.561 ns |
| rms noise charge per clock (qnoise_c), an estimate | noise.sp | 1.00 fC | 1.06 fC | 1.05 fC |
| Cint / OTA gm / release switch (fitted) | loop.sp | 5.04 pF / 279 uS / 1.41 kohm | 5.66 pF / 304 uS / 11.9 kohm | 4.47 pF / 259 uS / 0.71 kohm |
| vout and sum at the reset's release, from vref | loop.sp | +0.82 / -0.10 mV | +7.21 / -0.09 mV | +0.21 / -0.11 mV |

Detail of each deck: doc/blocks/model-parameters.md and doc/blocks/comparator.md.

![transfer curve, model](plots/model_transfer.png)

![INL, model](plots/model_inl.png)

*Transfer curve and INL (endpoint line) over 50 inputs from 1% to 95% of full scale, 65536
clocks each, at each corner: the model with that corner's block parameters, from the model
benches of `signoff sim signoff/alacount.toml model patterns --corner tt,ss_cold,ff_hot -j 6`
(2026-12-21), plotted by meas/plot_model.py as `make model-plots` does.*

The model's count agrees with the transistors' within one count at every corner and input,
and its residue-corrected error within 0.25 count (worst +0.177 at ff_hot, 9 uA; conv at
every corner at 0.5, 2.5, 5 and 9 uA through `signoff sim`, 2026-12-21). Its INL agrees with
the transistors' own (next section) within 0.03% FS at every corner:

| INL, % FS | tt | ss_cold | ff_hot |
|---|---|---|---|
| transistors, residue-corrected, 11 inputs (make linearity) | 0.073 | 0.058 | 0.079 |
| model bench, 50 inputs, 65536-clock windows | 0.060 | 0.049 | 0.079 |

The model bench's figure is the one compared, because it is the row the specification judges.
Taken the transistors' way (conv's sequence at the same 11 inputs, one corrected 256-clock
window each, endpoint line), the model read within 0.006% FS of its bench on the circuit
before the latch change, a check run by hand through model.py's functions from a script that
is not kept. Until the loop-DAC deck carried the logic's 5 fF pin on q, the model took about
0.9 fC less per on-event than the running channel, because that load moves q against qb by
8 to 13 ps and the DAC's steering pair sees the skew (design notes, "The model's INL at
ss_cold"). The model bench exits with an error unless its counts rise with the input and both
end points lie within 2% FS of ideal, so a stuck loop cannot read a small INL; it prints its
gain error and offset (-0.039%, 2.9 counts of 65536 at tt).

## Linearity on transistors (make linearity)

The model's INL is only as good as the charge it carries per DAC on-event, so the transistor
channel's own linearity is recorded too. `make linearity` runs the whole channel (conv's
deck, extracted OTA, DAC and test branch) at 11 inputs from 1% to 95% of full scale, off the
rows' inputs, at tt, ss_cold and ff_hot. Each count is corrected by the change of the charge
held on Cint and on the sensor's 10 pF between the two rising clock edges that bound the
window, n_corr = ones + dQ / (10 uA x 100 ns), which resolves a few hundredths of a count
where the count resolves one. Cint is the kit's value at the corner, measured in the same run
on a copy of the MIM. doc/runs/linearity.txt (2026-12-21) holds every point:

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| INL of the corrected counts, endpoint line (stretch 0.1%, limit 0.3%) | 0.073% FS | 0.058% FS | 0.079% FS |
| charge each on-event fails to take from sum, fitted with offset and gain | -1.08 fC | 1.27 fC | -1.26 fC |
| gain error / offset of that fit | -0.148% / +0.12 counts | +0.032% / +0.04 counts | -0.210% / +0.12 counts |
| rms of the corrected errors around the fit | 0.063 counts | 0.030 counts | 0.070 counts |
| Cint at the corner (kit) | 5.030 pF | 5.630 pF | 4.460 pF |

![INL of the transistors' corrected counts](plots/linearity_inl.png)

*INL of the residue-corrected counts against the endpoint line, transistors, with the model's
INL at the same corners beside it: `make linearity LINEARITY_JOBS=4` (2026-12-21 20:40 UTC),
plotted by meas/linearity.py; the model's curves from the model benches of `signoff sim
signoff/alacount.toml model patterns --corner tt,ss_cold,ff_hot -j 6` on the same circuit
(2026-12-21), added by the script's --model option when the plot was drawn again at 21:22 UTC
on the same transistor runs.*

Before the DAC's feed-forward into vout the same record read 0.154, 0.121 and 0.149% FS with
6.5, 3.7 and 7.0 fC per on-event, and with the feed-forward alone 0.074, 0.138 and 0.055% FS
with 0.70, 3.29 and 0.17 fC. The comparator's latch now brings its reset edge about 0.2 ns
late, so each DAC pulse is longer by a delay that grows at low supply and cold, as the charge
the DAC's steering edges lose does (design notes, "The DAC's charge per on-event"). At tt and
ff_hot what is left follows the input as (5 uA - Iin), which the single fitted charge does
not hold (hence the larger rms), and the worst point sits above mid-scale. The stretch of
0.1% and the limit of 0.3% hold at every corner.

## Noise (estimate)

ngspice has no periodic noise analysis and its devices are silent in transient, so the noise
is an estimate from .noise (model/decks/noise.sp): the OTA's input noise with the integrator's
real loads, the sensor's 100 Mohm and the DAC unit while on, integrated over 1 kHz to 1 GHz
with the weighting of one clock period. It gives 1.00 to 1.06 fC rms of charge per clock at the
three corners, 0.1% of a count. Over a 256-clock window the charges add as a random walk, to
about 16 fC rms or 0.016 count, far below the count's own quantisation; the model adds this
charge each clock with a fixed seed. The comparator's own noise is
not in the estimate.

## Logic and flow

rtl/alacount_logic.sv is the window counter and sequencer (ports and sequence in
doc/blocks/logic.md). Its self-checking bench (tests/logic/tb_alacount_logic.sv, the `logic`
command bench) runs it around the model in Icarus at 0.5 to 12 uA, in the dark and in test
mode, and drives exact counts (0, 29, 30, 34, 35, 255, 256) to check pass and ovr: 0 failed
checks of about 88,800 in the signoff run, and no output X or Z after reset from a power-up
with every input unknown. The stock OpenROAD flow (`make flow`, flow/) places and routes it in
sky130_fd_sc_hd at 10 MHz with the analog pins' budgets in its SDC, timed at the slow (ss,
100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) corners with a 5% derate:

| figure | slow | fast |
|---|---|---|
| setup slack, worst (rst_n and tm_req within their 10 ns bound) | 9.28 ns | 9.80 ns |
| hold slack, worst | 0.73 ns | 0.16 ns |
| routing DRC and antenna violations | 0 | 0 |
| cells / flip-flops | 259 / 40 (70 taps) | |
| die | 76.6 x 76.6 um (cell area 2,387 um2) | |

![routed logic](plots/layout_logic.png)

*The routed logic block, from the final GDS of `make flow` (2026-12-21).*

## Drawn blocks

| block | size | area | DRC / LVS | own rows on the extracted block (tt / ss_cold / ff_hot) | run |
|---|---|---|---|---|---|
| dac | 146.9 x 113.5 um | 16,724 um2 | 0 / match | full scale at code 8: 99.999 / 99.909 / 100.008% (99 to 101) | signoff run, dac |
| ota | 49.4 x 72.9 um | 3,592 um2 | 0 / match | swing while sourcing 12 uA, upper edge: 1.461 / 1.335 / 1.593 V (1.2 min); while sinking 12 uA, lower edge: 0.332 / 0.278 / 0.377 V (0.55 max); DC gain 65.1 / 63.5 / 65.9 dB (60 min); at ff, 85 C, 1.62 V: 1.233 V, 0.375 V, 63.8 dB | signoff run, ota |
| testbranch | 59.8 x 52.3 um | 3,123 um2 | 0 / match | test current into sum: 1.25022 / 1.24984 / 1.25034 uA (1.20 to 1.30) | signoff run, testbranch |

The drawn core takes about 23,400 um2 of the plan's 200 x 200 um; Cint (50 x 50 um) sits
beside it. The planted layout fault, one dummy unit's drain left on the DAC's output net, is
caught by LVS (signoff run, dac: faults passed).

![DAC layout](plots/layout_dac.png)

*The DAC: 8 x 5 slots of units (master, output, fine and test in one common-centroid
pattern, a ring of dummies), the 64 fine fingers below on the right, trim and steering
switches below on the left. Pictures of the layouts are made by `make layout-plots`.*

![OTA layout](plots/layout_ota.png) ![test branch layout](plots/layout_testbranch.png)

*The OTA (input pair ABBA, folding and mirror units interdigitated) and the test branch
(PMOS mirror as a cross-quad, under its two compensation MIMs).*

Matching is placed so that a linear gradient cancels in every matched group. The kit's
mismatch model has no position term, so `make layout` prints each group's centroid and
`make gradient` applies a stated gradient over the drawn positions (schematic netlists with
the drawn positions, tt; doc/runs/gradient.txt):

| gradient | full-scale error, drawn | naive row | test-ratio change, drawn | naive row |
|---|---|---|---|---|
| threshold 1 mV per 100 um, along x | +0.0030% | -0.157% | -0.027% | -0.881% |
| threshold, diagonal | +0.0022% | -0.111% | -0.019% | -0.624% |
| sheet resistance 1% per 100 um, along x | +0.0073% | -0.959% | -0.068% | -0.643% |
| sheet resistance, diagonal | +0.0053% | -0.679% | -0.048% | -0.456% |

The naive row is an arrangement made up by the script (all masters at one end, then the
outputs, the fine cell and the test unit), shown only to size what the pattern removes.

## Schematics

The leaf cells are drawn in xschem, and the .sch files are the source. The DAC and the OTA:

![DAC schematic](plots/schematic_dac.png)

![OTA schematic](plots/schematic_ota.png)

## Trim (make trim)

Offset-binary fine cell: 64 cascode fingers of 1/32 unit under a 2-unit device; 24 fixed to
the output, 1/2/4/8 steered by trim0..trim3, the rest to dump. Extracted DAC, OTA and test
branch, `make trim` (doc/runs/trim.txt):

| | tt | ss_cold | ff_hot |
|---|---|---|---|
| code 0 / 8 / 15, % of 10 uA | 96.874 / 99.999 / 102.73 | 96.800 / 99.909 / 102.64 | 96.881 / 100.01 / 102.75 |
| step, least to largest (% FS) | 0.3905 to 0.3909 | 0.3831 to 0.3914 | 0.3908 to 0.3910 |
| monotonic | yes | yes | yes |

## Bias and headroom (make spare)

Extracted DAC, OTA and test branch, no mismatch, `make spare` (doc/runs/spare.txt): the OTA's
bias currents as the bias block delivers them (design 5 uA each), the OTA's supply current,
and the test leg's spare (its drain above the lowest drain voltage that keeps 99% of its
current; the plan budgets 150 mV at ss_cold).

| | tt | ss_cold | ff_hot |
|---|---|---|---|
| ibp_ota / ibn_ota | 5.000 / 5.016 uA | 5.000 / 4.984 uA | 5.001 / 5.045 uA |
| OTA supply current | 58.66 uA | 56.42 uA | 60.38 uA |
| test leg spare | 679 mV | 459 mV | 904 mV |

## Over range (make overrange)

12 uA for two windows, then 9 uA, tt, extracted core, `make overrange`
(doc/runs/overrange.txt):

| window | 1 | 2 | 3 | 4 | 5 |
|---|---|---|---|---|---|
| input | 12 uA | 12 uA | 9 uA | 9 uA | 9 uA |
| count / ovr | 256 / 1 | 256 / 1 | 251 / 0 | 230 / 0 | 230 / 0 |

The excess charge of the over-range windows (about 21 pC on the sensor's capacitance; the
pin rose a little above avdd) is paid back at 10 uA - 9 uA within the first window after the
input returns, and the next windows read 230 (ideal 230.4). To have the first window after an
over-range right, pulse rst_n or toggle tm_req, which clears it at once.

## Corners and crossings (make crossings)

Each block's shortest bench ran at ss_cold and at the crossings that the ranges allow, and
the channel (extracted core) at each crossing (doc/runs/crossings.txt): ff_hot_lowv (ff,
1.62 V, 85 C, low R and C), ss_hot_highv (ss, 1.98 V, 85 C, high R and C), ss_cold_rclow
(ss, 1.62 V, -40 C, low R and C) and ff_hot_rchigh (ff, 1.98 V, 85 C, high R and C).

| crossing | count error 0.5 / 9 uA | test count / pass | input error | integrator PM, least | follower PM |
|---|---|---|---|---|---|
| ff_hot_lowv | +0.2 / -0.4 | 32 / 1 | -0.0293 nA | 66.5 deg | 69.7 deg |
| ss_hot_highv | +0.2 / -0.4 | 32 / 1 | -0.0061 nA | 70.3 deg | 72.9 deg |
| ss_cold_rclow | +0.2 / +0.6 | 32 / 1 | -0.0188 nA | 68.0 deg | 67.1 deg |
| ff_hot_rchigh | +0.2 / -0.4 | 33 / 1 | -0.0082 nA | 70.2 deg | 73.8 deg |

The OTA's open-loop gain stayed between 63.9 and 66.3 dB at ss_cold and the crossings
(ota_ac, schematic). The comparator decided every case of its range bench right at each
crossing (0.55 to 1.25 V on either input), the DAC's full scale stayed within 99.92 to
100.00% of 10 uA, and the test branch started to 1.25 uA at each. At ff, 85 C and 1.62 V the
first OTA's upper swing edge fell to 1.075 V while sourcing 12 uA and its gain to 58.1 dB;
its folding sources and cascodes were widened and its tail raised to 30 uA, and the drawn
OTA now meets both there (1.233 V, 63.8 dB, rows of signoff/ota.toml). The record above is
on the final OTA, DAC and test branch, with the channel benches' run-time settings (design
notes).

## Blocks (block benches; detail in doc/blocks/)

| block | figure | ss_cold | tt | ff_hot | view |
|---|---|---|---|---|---|
| OTA | open-loop gain | 63.9 dB | 65.4 dB | 66.3 dB | schematic |
| OTA | supply current | 56.5 uA | 58.7 uA | 60.3 uA | schematic |
| OTA | output swing (gain above 40 dB), 10 uA each way | 0.26 to 1.34 V | 0.32 to 1.47 V | 0.36 to 1.60 V | schematic |
| OTA | output current limit, each way (2 x 25 uA folding less the 30 uA tail) | 20 uA | 20 uA | 20 uA | design |
| comparator | decision at 1 mV, q rise / fall (plan 5 ns at ss_cold), alone with bench loads, before the later reset edge | 1.36 / 1.18 ns | 0.71 / 0.70 ns | 0.56 / 0.55 ns | schematic |
| comparator | the same in its top-level surroundings (model/decks/cmp.sp), with the later reset edge | 1.17 / 1.42 ns | 0.64 / 0.86 ns | 0.48 / 0.68 ns | schematic, extracted integrator and DAC; signoff sim, model |
| comparator | kickback on vref / vout (plan 10 mV) | 1.96 / 0.69 mV | 2.02 / 0.74 mV | 1.94 / 0.79 mV | schematic |
| comparator | average current at 10 MHz (plan 15 uA) | 1.26 uA | 1.45 uA | 2.32 uA | schematic |
| DAC | charge error per on-event (1010 pattern, inverter drive, no width correction; plan 4 fC) | 0.50 fC | 1.25 fC | 1.61 fC | schematic |
| DAC | the same driven by the srlatch, q's width taken out (model/decks/dacpulse.sp, qerr_c) | -3.00 fC | -0.99 fC | -0.11 fC | extracted DAC |
| bias | total current (plan 25 uA) | 16.25 uA (design) | | | schematic |
| test branch | supply current (plan 5 uA) | 5.0 uA (design) | | | schematic |

## Open items

What is not met or not built stands in signoff/pending, which CI prints:
- the later modes (the second range and the bipolar input, with the sourcing DAC and a
  planted fault for each), not built yet;
- the reset T-switch's re-centring at every corner, summed windows at low currents (a restart
  after 64 empty windows), matching at ss_cold, and the integrator's pin and timing tables,
  not built yet.

Every locked row of the main range is built and met.

Not run: mismatch at corners other than tt (the DAC, test ratio and comparator offset draws
are at tt), the block benches on the extracted layouts other than each drawn block's own rows
and the model's parameter decks, ota_op at the crossings (past the sign-off's 30 minutes a
corner: design notes), the model's parameter decks and the model at the crossings, the sf and
fs corners, and the comparator's own noise. The recorded runs `make crossings`, `make
overrange`, `make spare`, `make trim` and `make gradient` were not run again after the DAC's
feed-forward was added to the top and the latch's reset edge was slowed, so their figures are
of the circuit before both.
