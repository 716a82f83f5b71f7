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
comparator, the bias tree, Cint and the top level are schematic. The real-number model, the
logic's sign-off benches and its OpenROAD flow are not built yet (signoff/pending).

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
| ota | xschem/ota.sch, layout/ota.tcl | single-ended folded cascode, nfet_01v8_lvt pair, lvt PMOS folding, NMOS wide-swing mirror, 1.17 pF MIM on out; @@OTAI@@ |
| comparator | xschem/strongarm.sch, xschem/srlatch.sch, spice/comparator.spice | StrongARM (lvt pair), buffered NAND SR latch with clear |
| dac | xschem/dac.sch, layout/dac.tcl | 1.25 uA units: nfet_01v8 4/16 over res_high_po_0p35 160 um under an 8/2 cascode; master 8, output 7, fine cell 2 (64 fingers of 1/32 unit, offset-binary trim), test 1, in one common-centroid array with dummies; lvt steering pair |
| bias | xschem/bias.sch | unit copies on vgn/vcn: sinks 5 uA (OTA) and 1.25 uA (test branch), sources 5 uA (OTA) through an lvt turnaround; 16 uA |
| testbranch | xschem/testbranch.sch, layout/testbranch.tcl | pfet_01v8 13/13 cascoded mirror (cross-quad) with an lvt follower level shift compensated by a 3.4 pF MIM, lvt steering pair, release switch; 5 uA |
| top | spice/alacount_analog.spice | the blocks, Cint, the reset T-switch, clr = rst or hold, estimated loads of the wires between blocks |
| logic | rtl/alacount_logic.sv | reset sequence, 16 settling clocks, 256-clock windows, count, valid, pass (30 to 34 in test mode), ovr |

Block detail, with each block's own bench figures and its layout: doc/blocks/. The
datasheet: doc/datasheet.md. The design review table: doc/design_review.rst. Design
failures: doc/design-notes.md. Recorded runs: doc/runs/.

## Results

@@RESULTS@@

What is not met or not built is listed in signoff/pending, which CI prints.

## Commands

This project needs `signoff`, the project's sign-off tool (on this machine's PATH), with
ngspice, xschem, Magic, Icarus Verilog and the sky130A kit under $PDK_ROOT, and Python 3 with
numpy, scipy, matplotlib and pytest. Only a last line of `SIGNOFF PASS` from `signoff run` is signed
off; `SIGNOFF OPEN` means that everything that failed is on the pending list.

The main job, the whole channel at 5 uA at the typical corner (prints the count and writes
doc/plots/demo_5u.png of vout and the bits; about 3 minutes):

    make demo

The tests, as CI runs them (netlists, layouts, logic, pytest, then `signoff run` on each
configuration in signoff/ and the pending list; @@CITIME@@ on 8 cores):

    make check

Other targets (`make help`): `make layout` (GDS and centroids of the drawn blocks),
`make block BENCH=ota_ac CORNER=ss_cold` (one block bench at one corner), and the recorded
runs `make trim`, `make spare`, `make overrange`, `make gradient` and `make crossings`,
whose results are committed in doc/runs/.
