# Alacount

Alacount is a current-input, first-order delta-sigma channel for a microcontroller's analog
front end, on SKY130 at 1.8 V (1.62 to 1.98 V, -40 to 85 C). It turns 0 to 10 uA from a
photodiode or electrochemical sensor pin into a count of ones over a 256-clock window at
10 MHz: count = Iin x 256 / 10 uA. It balances charge with a feedback current that never
turns off: a complementary pair steers the DAC's 10 uA either into the integrator's
summing node or into a dump node held at the integrator's reference, so every clock removes
the same charge. A test mode sources one eighth of full scale into the integrator, so that
a tester can check the whole channel (count 30 to 34, pass flag) without a precision source.

Every block is transistors. The OTA, the DAC and the test branch are drawn in Magic (one Tcl
script a block, in layout/) and the channel is signed off on their extracted netlists; the
comparator, the bias tree, Cint and the top level are schematic. A real-number
SystemVerilog model of the loop (model/), with its parameters taken from short transistor
benches at each corner, runs beside every conversion bench and gives the INL over 65536-clock
windows. The logic is checked by its own Icarus bench around the model and placed and routed
by the stock OpenROAD flow (sky130hd).

## Block diagram

```
                      +------------- Cint 5 pF (cap_mim_m3_1) -------------+
                      |   [reset T-switch across Cint, closed on rst]      |
 iin pin -[release]-- sum ---|- \  ota (folded cascode, lvt pair)          |
  (parked on vref     |      |   >------------------------------------- vout --> comparator
   while tm or rst)   | vref-|+ /                                               (StrongARM +
                      |                                                          SR latch,
   testbranch: 1.25 uA PMOS mirror -> sum (tm = 1) or dump (tm = 0)              clr = rst|hold)
   dac: 8-unit master on iref; 7 units + trimmed fine cell (code 8 = 8 units)      |  q, qb
        steered q = 1 -> sum, q = 0 -> dump (= vref)  <----------------------------+
   feed-forward: 6.25 uA PMOS copy on the OTA's bias, q = 1 -> vout, q = 0 -> vref
   bias: unit copies for the OTA (5 uA each way) and the test branch
 logic (rtl/alacount_logic.sv): rst_n, tm_req, q -> rst, tm, count[8:0], valid, pass, ovr
```

| block | source | what it is |
|---|---|---|
| ota | xschem/ota.sch, layout/ota.tcl | single-ended folded cascode, nfet_01v8_lvt pair, lvt PMOS folding, NMOS wide-swing mirror, 1.17 pF MIM on out; about 59 uA |
| comparator | xschem/strongarm.sch, xschem/srlatch.sch, spice/comparator.spice | StrongARM (lvt pair), buffered NAND SR latch with clear |
| dac | xschem/dac.sch, layout/dac.tcl | 1.25 uA units: nfet_01v8 4/16 over res_high_po_0p35 160 um under an 8/2 cascode; master 8, output 7, fine cell 2 (64 fingers of 1/32 unit, offset-binary trim), test 1, in one common-centroid array with dummies; lvt steering pair |
| bias | xschem/bias.sch | unit copies on vgn/vcn: sinks 5 uA (OTA) and 1.25 uA (test branch), sources 5 uA (OTA) through an lvt turnaround; 16 uA |
| testbranch | xschem/testbranch.sch, layout/testbranch.tcl | pfet_01v8 13/13 cascoded mirror (cross-quad) with an lvt follower level shift compensated by a 3.4 pF MIM, lvt steering pair, release switch; 5 uA |
| top | spice/alacount_analog.spice | the blocks, Cint, the reset T-switch, clr = rst or hold, the DAC's feed-forward (a 6.25 uA lvt PMOS copy steered into vout while q = 1, into vref while q = 0), estimated loads of the wires between blocks |
| logic | rtl/alacount_logic.sv, flow/ | reset sequence, 16 settling clocks, 256-clock windows, count, valid, pass (30 to 34 in test mode), ovr; 259 cells of sky130_fd_sc_hd |
| model | model/alacount_model.sv, model/decks/, model/*.py | the loop, comparator and DAC one clock an event; parameters from the decks at each corner |

Block detail, with each block's own bench figures and its layout: doc/blocks/. The
datasheet: doc/datasheet.md. The design review table: doc/design_review.rst. Design
failures: doc/design-notes.md. Recorded runs: doc/runs/.

## Results

Figures on the final design come from the clean-clone `signoff run` of CI's command
(`.ci/run`, 2026-12-21): the OTA, DAC and test branch from their extracted layouts, the bias
block, the comparator and the top from their schematics (build/signoff/alacount/spec/values.csv
of that run); the model with the block parameters of each run's own corner. The transistors'
own linearity comes from `make linearity` (doc/runs/linearity.txt). `make crossings`
(doc/runs/crossings.txt) was last run before the DAC's feed-forward and the latch's later
reset edge were added.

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
| comparator offset, mean +- 3 sigma, 40 draws (project row) | within 50 mV | -35.0 to +34.6 mV | - | - | schematic comparator, extracted integrator; signoff run, cmp_offset |
| INL 1% to 95% FS, 65536-clock windows | 0.3% FS (stretch 0.1%) | 0.060% | 0.049% | 0.079% | model; signoff run, model |
| INL of the residue-corrected counts, 11 inputs 1% to 95% FS, 256-clock windows | 0.3% FS (stretch 0.1%) | 0.073% | 0.058% | 0.079% | extracted core; make linearity (doc/runs/linearity.txt) |
| charge each DAC on-event fails to take from sum, fitted | 4 fC (plan) | -1.08 fC | 1.27 fC | -1.26 fC | extracted core; make linearity |
| model against transistors, 0.5 / 2.5 / 5 / 9 uA | within 2 counts | 0 / 0 / 0 / +1 | 0 / 0 / +1 / 0 | 0 / 0 / 0 / +1 | model and extracted core; signoff run, conv |
| model against transistors, residue-corrected error (project row) | within 0.25 count | +0.080 worst (9 uA) | -0.035 worst (5 uA) | +0.177 worst (9 uA) | model and extracted core; signoff run, conv |
| model's charge per on-event on the loop-DAC patterns (project row) | within 1 fC | 0.71 fC | 0.38 fC | 0.68 fC | model and extracted core; signoff run, patterns |
| logic bench failures / unknown outputs after reset | 0 / 0 | 0 / 0 | | | RTL and model in Icarus; signoff run, logic |
| OpenROAD flow: violations / setup / hold slack | 0 / >= 0 / >= 0 | 0 / 9.28 ns / 0.16 ns | | | sky130_fd_sc_hd, slow and fast corners, 5% derate; signoff run, flow |

At 2.5 and 5 uA the ideal count is a whole number (64, 128), and a window's count is fixed
only to within one count by the integrator's residue at its start, so these inputs read
either the ideal count or one more.

What is not built yet is listed in signoff/pending, which CI prints: the later modes (second
range, bipolar input), and the reset re-centring, summed windows at low currents, matching at
ss_cold and the integrator's datasheet tables.

## Commands

This project needs `signoff`, the project's sign-off tool (on this machine's PATH), with
ngspice, xschem, Magic, Icarus Verilog, the sky130A kit under $PDK_ROOT, the OpenROAD flow
scripts under $FLOW_HOME (with Yosys, OpenROAD and KLayout), and Python 3 with numpy, scipy,
matplotlib and pytest. Only a last line of `SIGNOFF PASS` from `signoff run` is signed
off; `SIGNOFF OPEN` means that everything that failed is on the pending list.

The main job, the whole channel at 5 uA at the typical corner (prints the count and writes
doc/plots/demo_5u.png of vout and the bits; a few minutes):

    make demo

The tests, as CI runs them (netlists, layouts, logic, pytest, then `signoff run` on each
configuration in signoff/ and the pending list; on clean clones of 2026-12-21, 1270 s and
135 CPU-minutes on 8 cores, and 3987 s and 130 CPU-minutes on 2 cores):

    make check

Other targets (`make help`): `make layout` (GDS and centroids of the drawn blocks),
`make model-plots` (the model bench at each corner and the datasheet's transfer and INL plots),
`make flow` (the logic through the OpenROAD flow, about 3 minutes, and its layout picture),
`make block BENCH=ota_ac CORNER=ss_cold` (one block bench at one corner), and the recorded
runs `make linearity` (the channel's residue-corrected counts at 11 inputs and three
corners, about 17 minutes on 8 cores), `make trim`, `make spare`, `make overrange`, `make
gradient` and `make crossings`, whose results are committed in doc/runs/. Every parallel run
takes its job count from `nproc`.
