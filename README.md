# Alacount

Alacount is a current-input, first-order delta-sigma channel for a microcontroller's analog
front end, on SKY130 at 1.8 V (1.62 to 1.98 V, -40 to 85 C). It turns 0 to 10 uA from a
photodiode or electrochemical sensor pin into a count of ones over a 256-clock window at
10 MHz: count = Iin x 256 / 10 uA. It balances charge with a feedback current that never
turns off: a complementary pair steers the DAC's 10 uA either into the integrator's
summing node or into a dump node held at the integrator's reference, so every clock removes
the same charge. A test mode sources one eighth of full scale into the integrator, so that
a tester can check the whole channel (count 30 to 34, pass flag) without a precision source.

This is the first cut: every block is transistors (schematics), the whole channel converts
at every corner, and no block is drawn yet.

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
   bias: unit copies for the OTA (5 uA each way) and the test branch
 logic (rtl/alacount_logic.sv): rst_n, tm_req, q -> rst, tm, count[8:0], valid, pass, ovr
```

| block | source | what it is |
|---|---|---|
| ota | xschem/ota.sch | single-ended folded cascode, nfet_01v8_lvt pair, lvt PMOS folding, NMOS wide-swing mirror, 1.17 pF MIM on out; 59 uA |
| comparator | xschem/strongarm.sch, xschem/srlatch.sch, spice/comparator.spice | StrongARM (lvt pair), buffered NAND SR latch with clear |
| dac | xschem/dac.sch | 1.25 uA units: nfet_01v8 4/16 over res_high_po 0.35 x 160 under an 8/2 cascode; master 8, output 7, fine cell 2 (64 fingers of 1/32 unit, offset-binary trim), test 1; lvt steering pair |
| bias | xschem/bias.sch | unit copies on vgn/vcn: sinks 5 uA (OTA) and 1.25 uA (test branch), sources 5 uA (OTA) through an lvt turnaround; 16 uA |
| testbranch | xschem/testbranch.sch | pfet_01v8 13/13 cascoded mirror with an lvt follower level shift, lvt steering pair, release switch; 5 uA |
| top | spice/alacount_analog.spice | the blocks, Cint, the reset T-switch, clr = rst or hold, estimated wire loads |
| logic | rtl/alacount_logic.sv | reset sequence, 16 settling clocks, 256-clock windows, count, valid, pass (30 to 34 in test mode), ovr |

Block detail, with each block's own bench figures: doc/blocks/. The datasheet:
doc/datasheet.md. The design review table: doc/design_review.rst. Design failures: doc/design-notes.md.

## Results

Every figure below is from the schematic (no block is drawn or extracted yet), simulated
in ngspice with junction areas and the top's estimated wire loads, the logic in Icarus
through d_cosim. Run: `signoff run signoff/alacount.toml` of 2026-12-20 (CI's command, `.ci/run` on a clean
clone, about 20 minutes on 8 cores),
corners tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, high R and C), ff_hot (ff, 1.98 V,
85 C, low R and C).

| row | limit | tt | ss_cold | ff_hot | view, run |
|---|---|---|---|---|---|
| conversion: count error at 0.5 / 2.5 / 5 / 9 uA | within 4 | +0.2 / -1 / 0 / -0.4 | +0.2 / 0 / 0 / -0.4 | +0.2 / -1 / +1 / -0.4 | schematic, conv |
| function_tt (the same at tt) | within 4 | met | - | - | schematic, conv |
| test mode: count / pass | 30 to 34 / 1 | 33 / 1 | 32 / 1 | 32 / 1 | schematic, test |
| input error current | within 1 nA | +0.0014 nA | +0.0006 nA | -0.0011 nA | schematic, leak |
| analog supply power (0.5 to 9 uA) | 310 uW at tt | 151.7 to 152.2 uW | (133.4 to 133.8) | (171.5 to 172.0) | schematic, conv |
| phase margin, normal / test / reset | 60 deg | 105 / 70.7 / 70.4 | 94 / 73.3 / 72.8 | 96 / 68.7 / 68.5 | schematic, stab |
| DAC full scale, sigma of 40 draws | 0.5% (stretch 0.25%) | 0.146% (mean 100.01%) | - | - | schematic, match (the row asks extracted: layout pending) |
| test ratio error, mean +- 3 sigma of 40 draws | within 3% | -1.61 to +2.05% | - | - | schematic, match (the row asks extracted: layout pending) |
| dark_start (the project's row): first window after a dark period, 0.5 uA | within 4 | +0.2 | -0.8 | +0.2 | schematic, dark |
| INL 1% to 95% FS, model | 0.3% FS | not built | | | pending (model) |
| model against transistors | within 2 counts | not built | | | pending (model) |
| logic bench, reset test, flow | 0 / 0 / no violation, slack >= 0 | not built as signoff benches | | | pending; tests/test_logic.py runs the logic's own bench |

What is not met or not built is listed in signoff/pending, which CI prints.

## Commands

This project needs `signoff`, the project's sign-off tool (on this machine's PATH), with
ngspice, xschem, Icarus Verilog and the sky130A kit under $PDK_ROOT, and Python 3 with numpy,
scipy, matplotlib and pytest. Only a last line of `SIGNOFF PASS` from `signoff run` is signed
off; `SIGNOFF OPEN` means that everything that failed is on the pending list.

The main job, the whole channel at 5 uA at the typical corner (prints the count and writes
doc/plots/demo_5u.png of vout and the bits; about 3 minutes):

    make demo

The tests, as CI runs them (netlists, logic, pytest, then `signoff run` and the pending list;
about 20 minutes on 8 cores):

    make check

Other targets: `make help` (trim sweep, over-range recovery, the test leg's spare at each
corner).
