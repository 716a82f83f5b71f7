# dac: the never-off feedback DAC

Leaf cell `xschem/dac.sch` / `dac.sym`; the .sch is the source, drawn in xschem with each size's reason beside its device. Netlist: `make build/netlist/dac.spice`.
A 10 uA NMOS current sink made of 1.25 uA degenerated, cascoded units, copied from the
bench's 10 uA reference. A complementary steering pair sends it to `sum` (q = 1) or to
`dump` (q = 0): it never turns off. A 4-bit offset-binary fine cell trims full scale by
1/32 unit (0.39% FS) a step around code 8, where it is exactly 8 units.

## Ports (subckt order)

| port | dir | DC level / current |
|---|---|---|
| avdd | supply | 1.62 to 1.98 V; drivers and trim inverters only (no static current) |
| avss | supply | 0 V |
| iref | in | 10 uA from avdd into the pin; pin at 1.24 V (tt), 1.31 V (ss_cold, res high), 1.24 V (ff_hot) |
| vgn | out | unit gate, 0.98 / 1.04 / 0.96 V; to the bias block only |
| vcn | out | cascode gate, = iref pin through 50 kohm, no DC current; to the bias block only |
| sum | inout | held at 0.9 V by the integrator; sinks IFS = 10 uA while q = 1 |
| dump | inout | 0.9 V (vref); sinks IFS while q = 0, plus the 25 + untrimmed fingers (1.25 uA at code 8) always |
| q, qb | in | latch outputs, full swing |
| trim3..trim0 | in | static logic levels, trim3 the MSB; code 8 = 1000b is nominal |
| itest | out | test unit's cascode drain: sinks 1.25 uA from the test branch's PMOS side; needs about 0.55 V |

## Circuit

- Unit (18 in the cell): nfet_01v8 W/L 4/16 (64 um2, 0.39 mV sigma Vth, moderate inversion),
  source resistor res_high_po W 0.35 L 160 (160 kohm, 0.20 V at 1.25 uA, 56 um2, 0.28%
  sigma), cascode nfet_01v8 W/L 8/2 (nf 2). Master 8 (cascode drains on vgn: the diode),
  output 7 (drains on `iout`), fine cell 2, test 1 (drain = `itest`). Each its own instance.
- vcn: the iref pin sits 10 uA x Rb (Rb = res_high_po 0.35 x 25, about 25 kohm) above vgn;
  vcn is that pin through Rvcn (0.35 x 50) into a MOS cap. So the cascode bias is iref
  itself: no separate branch, no self-biased loop. It leaves each unit mirror 0.31 to 0.38 V
  of Vds (Vdsat 0.15 to 0.22 V).
- Fine cell: 2 units (W 4/16 each, each its own resistor) with one drain `xf`, split by 64
  cascode fingers nfet_01v8 W/L 1/4, each its own instance: 24 to iout, 1/2/4/8 to t0..t3,
  25 to dump. A trim finger group goes to iout (trimK = 1) or dump through lvt switches
  (nfet_01v8_lvt 1/0.15, static, at most 0.31 uA); trimb from local inverters.
- Steering: nfet_01v8_lvt W/L 4/0.15 to sum (gate gs) and to dump (gate gd). Drivers: gs =
  not(qb), gd = not(q), each with PMOS 1/0.15 (fast rise) and NMOS 0.42/0.5 (slow fall), so
  the switch turning on leads and both are never off together.
- Decoupling: vgn and vcn each an nfet MOS cap W/L 10/10 (100 um2, about 0.85 pF).
  vgn already carries about 18 x 64 um2 of unit gates (several pF) at about 25 kohm
  (the master's 1/gm through degeneration); the extra cap is for the bias block's legs that
  hang on vgn/vcn. vcn: 50 kohm x 0.85 pF, about 4 MHz, holds the cascode gates against
  the 20 mV steps of iout at each q edge (measured vcn ripple 0.2 to 0.5 mV p-p).
- Dummies: drawn around the unit array (see Layout); LVS drops them as shorted devices.

## Measured (schematic; benches in benches/blocks)

dac_dc.sp: DAC + bias + testbranch; sum, dump at 0.9 V by sources; iref 10 uA source.
These figures come from the deck's first form, which loaded the kit by hand: ss_cold with
the kit's ss devices and high resistors and capacitors at 1.62 V, -40 C; tt 1.8 V 27 C; ff
1.98 V 85 C with nominal passives. The deck now runs through `make block BENCH=dac_dc
CORNER=...` on the corners of benches/corners.toml; its figures at ss_cold and the crossings
are in doc/runs/crossings.txt.

| figure | tt | ss_cold (res high) | ff_hot |
|---|---|---|---|
| IFS / iref at code 8 | 99.998% | 99.921% | 100.003% |
| trim code 0 / 15 (to code 8) | 96.875 / 102.736% | 96.889 / 102.734% | 96.874 / 102.736% |
| trim step, min..max (monotonic) | 0.3904..0.3912% | 0.3830..0.3920% | 0.3905..0.3914% |
| test current into sum / (IFS/8) - 1 (via testbranch) | +0.020% | +0.065% | +0.030% |
| output unit spare: (Vds-Vdsat) mirror + cascode | 0.435 V | 0.392 V | 0.379 V |
| compliance spare: 0.9 V - V(sum) where IFS falls 1% | 0.266 V | 0.270 V | 0.208 V |
| test unit spare: (Vds-Vdsat) mirror + cascode | 0.626 V | 0.418 V | 0.809 V |
| V(itest) | 1.083 V | 0.837 V | 1.324 V |
| V(iout) with q = 1 (steering drop from 0.9 V) | 0.892 V | 0.810 V | 0.896 V |
| current into sum, q = 0, tm = 0 | -1e-5 nA | -7e-4 nA | -3.5e-3 nA |

The ss run with the kit's plain ss section (res nominal) gave IFS 99.928%, compliance spare 0.324 V.

dac_tran.sp (q from a 50 ohm, 1 ns source through two inverters, pattern 1010 at 10 MHz;
charge into sum over one 200 ns period minus IFS x 100 ns):

| figure | tt | ss_cold (res high) | ff_hot |
|---|---|---|---|
| charge error per on-event | +1.25 fC | +0.50 fC | +1.61 fC |
| iout excursion over a period | 0.883..0.903 V | 0.802..0.842 V | 0.888..0.905 V |
| vcn / vgn ripple p-p | 0.23 / 0.01 mV | 0.49 / 0.02 mV | 0.25 / 0.01 mV |

A 40-draw deck of the first cut (tt, one draw a run, each instance its own draw; the match
bench of signoff/alacount.toml now carries these rows):
- IFS / iref: mean 100.005%, sigma 0.154% (min 99.700, max 100.271). Budget 0.3, limit 0.5.
- test ratio error (8 Itest/IFS - 1, through the testbranch's PMOS mirror): mean +0.08%,
  sigma 0.64%, 3 sigma 1.92% (max |err| 1.90%). Limit 3% at 3 sigma. An earlier 40-copy run
  of the DAC alone (itest into a source) gave 0.30% for the NMOS part, so the PMOS mirror
  (13/13, 169 um2 a device) carries about 0.56%.
- On the extracted DAC and test branch (match bench, 40 draws, tt, the clean-clone signoff
  run of 2026-12-21): full-scale sigma 0.110%, test ratio error -2.10 to +1.77% at mean
  +- 3 sigma.

In the running loop the charge of an on-event also depends on the common node iout (about
0.27 pF with its wiring, extracted). While the DAC is on, the steering switch is in triode and
iout follows sum; at switch-off its charge for the difference between sum and the dump leaves
with the dump. benches/onevent.sp measures this on the extracted core (`signoff sim
benches/onevent.toml onevent --corner C --at iin=5u`, 2026-12-21): 4.11 / 5.35 fC per
on-event at 1010 / 1100 at tt, 1.99 / 1.94 at ss_cold (switches near saturation, iout moves
2 mV) and 3.94 / 5.39 at ff_hot, before the top fed half of each step forward into vout.
With it, -0.20 / 0.21, 1.67 / 1.54 and -1.09 / -0.64 fC. The design notes have the runs.

Not run on the schematic: corners other than the three above;
the per-pulse error with the real latch and OTA (bench uses inverters and ideal sum/dump
sources); noise.

## Design failures

- Trim ratio 101.05% at code 8 (first cut). Cause: finger groups drawn as one device each
  with W = k x 1 um and nf 1..5; in the kit's model a device's current is not proportional
  to W across nf (a W 1 nf 1 finger gave 35.4 nA against 41.3 nA per finger of a W 24 nf 24
  device). Fix: every finger its own W/L 1/4 instance (64 instances); ratio 99.998%.
- Fine cell 1.5% high. Cause: the 2-unit device drawn as W 8 nf 2 with one W 0.7 resistor;
  nf 2 and the resistor's width correction (weff) both break the 2:1. Fix: the fine cell is
  two unit instances, each with its own unit resistor, drains joined.
- Steering drop at ss_cold: W 2 lvt switches left iout at 0.77 V; fingers to iout and to
  dump then split unevenly (IFS 99.88%). Fix: W 4 (iout 0.81 V, IFS 99.92%).

## Layout

`layout/dac.tcl` draws the cell with the kit's Magic device generators and paints the wires
between them; `make build/layout/dac.gds` runs it and prints the group centroids.

![DAC layout: unit array, fine fingers (lower right), trim and steering switches (lower left)](../plots/layout_dac.png)

The units sit in a grid of 8 x 5 slots of 17.2 x 19.0 um. A unit has its mirror (4/16) at
the bottom, its resistor above it and its cascode (8/2, nf 2) beside the resistor. The
resistor is the generator's snake: 13 fingers of 12.51 um, which Magic extracts as
l = 160.03 um. It is one device with one pair of ends, so no end resistance is added. The
extra 0.03 um moves vgn by about 40 uV and no current, because master and output resistors
move together. Rb and Rvcn are snakes too (extracted 24.99 and 50.01 um).

The pattern, top row first (M master, O output, F fine, T test, D dummy; the corners hold
the vgn cap C, the vcn cap K and the bias resistors R):

| row | slots |
|---|---|
| 4 | R D D D D D D K |
| 3 | D M O M F M O D |
| 2 | D M O O T O M D |
| 1 | D O M F M O M D |
| 0 | D D D D D D D C |

Each group is point-symmetric about the array centre, so a linear gradient cancels in
master, output and fine. The output's odd unit and the test unit share the pair next to the
centre. Centroids of the mirrors, from the drawn positions (`make layout` prints them;
every unit's position is written to build/layout/dac.units.txt):

| group | x (um) | y (um) | off the master |
|---|---|---|---|
| master | 68.990 | 40.735 | |
| output | 67.761 | 40.735 | -1.23 um (a fourteenth of the pitch) |
| fine | 68.990 | 40.735 | 0 |
| test | 77.590 | 40.735 | +8.60 um (half the pitch) |

At code 8 the full scale is the output units plus half the fine cell, whose centroid lies
1.08 um from the master's. The 19 dummy units have every terminal on avss. The extraction
holds 57 dummy MOS and 19 dummy resistors, and LVS drops them all as shorted devices.

The 64 fine fingers (1/4) lie in four rows of 16 under the array, two rows facing each
track band. The iout, dump and trim groups are each point-symmetric about the block centre,
except t0 (one finger), which pairs with a dump finger next to the centre. The steering
switches are drawn as two parallel 2/0.15 halves each; LVS merges them into the schematic's
4/0.15.

Each row carries met2 tracks, drawn only where a unit lands on them, which end on met3
spines at the right edge (avss, vgn, vcn, iout, itest, xf). The pins are on met2 at the left
ends of their tracks (iref, avdd, sum, dump, q, qb, trim3 to trim0) and on met3 at the top
of the spines (avss, vgn, vcn, itest).

Size 146.9 x 113.5 um (signoff reads 16,724 um2), about 42% of the drawn core's
200 x 200 um budget; the unit array is 137.6 x 95 um of it.

`signoff run signoff/dac.toml` (about 25 s) gives:

| check | result |
|---|---|
| drc (KLayout deck and Magic's full rules) | no violation |
| lvs | 142 devices and 14 ports match |
| pex | 814 fF of wiring (iout 121 fF, vgn 248 fF, vcn 251 fF, xf 101 fF) |
| fault dummy_drain_on_iout | caught by lvs (49 nfet_01v8 in the layout, 48 in the schematic) |

Full scale at code 8, DAC alone (benches/blocks/dac_fs.sp: iref 10 uA, sum and dump at
0.9 V, q = 1, itest at 1 V), row full_scale, limit 99 to 101%:

| corner | extracted (signoff run) | schematic (`signoff sim ... --schematic`) |
|---|---|---|
| tt | 99.999% | 99.999% |
| ss_cold | 99.909% | 99.923% |
| ff_hot | 100.008% | 100.01% |

A one-off run of dac_tran.sp with the extracted netlist in place of the schematic gave
0.32 fC per on-event at tt (1.25 fC on the schematic).

Not run on the layout: the 40 mismatch draws (the channel's configuration still simulates
the DAC's schematic), the trim sweep and the per-pulse charge at ss_cold and ff_hot.

## Gradient

The kit's mismatch model has no position term, so the 40-draw rows cannot tell a
common-centroid array from a careless one. `make gradient` puts a linear gradient over the
drawn positions by hand. `meas/gradient.py` reads every unit's centre from
build/layout/dac.units.txt (and the test branch's PMOS mirror from
build/layout/testbranch.units.txt; a device drawn in halves takes the shift at their centroid)
and writes copies of the dac, bias and testbranch netlists in
which each listed mirror and fine finger has a threshold shift dVth = gx x + gy y (a source in
its gate lead, raising |Vth|) and each listed resistor has its L scaled by 1 + rx x + ry y.
Positions are taken from the centre of the array's bounding box. `benches/gradient.sp`, the
match bench's circuit at code 8 with q = 1 and tm = 1, runs on these copies through
`signoff sim` at tt. So the figures come from the schematic netlists with the drawn
positions, not from the mismatch model and not from the extracted layout.

For comparison the same gradients are put on a naive arrangement whose positions the script
makes up: all master units in one row at one end, then the outputs, the fine cell and the
test unit, with the fine fingers in a row below (iout first, dump last). Errors against the
run with no gradient (full scale 99.9995%, test ratio +0.0185%):

| gradient | full scale, drawn | full scale, naive | test ratio, drawn | test ratio, naive |
|---|---|---|---|---|
| Vth 1 mV per 100 um along x | +0.0030% | -0.1567% | -0.0274% | -0.8812% |
| Vth, along y | +0.0001% | 0.0000% | -0.0001% | 0.0000% |
| Vth, diagonal | +0.0022% | -0.1106% | -0.0194% | -0.6235% |
| sheet resistance 1% per 100 um along x | +0.0073% | -0.9594% | -0.0675% | -0.6431% |
| sheet resistance, along y | 0.0000% | 0.0000% | -0.0001% | 0.0000% |
| sheet resistance, diagonal | +0.0053% | -0.6787% | -0.0478% | -0.4558% |

The drawn pattern is symmetric in y, so a gradient along y moves nothing (nor in the naive
row, which is one row). Along x, what is left comes from the two offsets in the centroid table
above: the output group 1.23 um left of the master moves full scale by less than 0.01%, and
the test unit half a pitch to the right moves the test ratio by 0.03% (threshold) and 0.07%
(sheet resistance). Both are small against the matching budgets (0.3% full-scale sigma,
0.7% test-ratio sigma). The naive row leaves up to 0.96% of full scale and 0.64% of test
ratio for the same gradients. Its full-scale error under a threshold gradient is the smaller
one only because its iout fingers sit at the low-threshold end and make up part of the output
units' loss: a one-off run with the fingers left unshifted gave -0.39%.

The test branch's mirror halves are drawn as a cross-quad, so its own share of a threshold
gradient cancels (the drawn test-ratio change is the same with and without it); in the naive
arrangement its two devices stand side by side and add about 0.4% to the test ratio. The bias block's legs have no
drawn positions and are copied unchanged. The record, with the centroid of every group, is
doc/runs/gradient.txt.
