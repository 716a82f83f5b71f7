# testbranch: test current turnaround and release switch

Leaf cell `xschem/testbranch.sch` / `testbranch.sym`; the .sch is the source, drawn in xschem with each size's reason beside its device. Netlist: `make build/netlist/testbranch.spice`.
Turns the DAC's 1.25 uA test unit (a sink at `itest`) around with a cascoded pfet_01v8 mirror
and sources it into `sum` (tm = 1) or `dump` (tm = 0); it never turns off. Holds the release
switch of the sensor pin and its own logic (tmb, nor, inverters).

## Ports (subckt order)

| port | dir | DC level / current |
|---|---|---|
| avdd, avss | supply | 5.0 uA from avdd in all (mirror 2 x 1.25, follower 0.625, its bias 1.25 + 0.625) |
| itest | inout | 1.25 uA out of this cell into the DAC's test unit; 1.08 V (tt), 0.84 V (ss_cold), 1.32 V (ff_hot) |
| ibp_test | inout | 1.25 uA sunk by the bias block from an lvt PMOS diode; 1.13 / 0.78 / 1.47 V |
| sum | inout | 1.25 uA into sum while tm = 1 |
| dump | inout | 1.25 uA into dump while tm = 0 |
| iin | inout | sensor pin: to sum when tm = 0 and rst = 0, else parked on vref |
| vref | inout | 0.9 V |
| tm, rst | in | logic levels |

## Circuit

- Mirror: MP1, MP2 pfet_01v8 W/L 13/13 (169 um2; 0.41% sigma a device at 1.25 uA from a
  40-draw run; 85 um2 gave 0.58%, too much for the 0.45% share). Cascodes MP1c, MP2c
  pfet_01v8 20/0.5 with their gates on the mirror gate vgp: their Vsg is 0.2 to 0.3 V below
  MP1's, which is MP1's and MP2's (equal) Vsd.
- R7 level shift: the mirror gate vgp is itest shifted down by an nfet_01v8_lvt follower
  (8/1). So itest = avdd - Vsg(MP1) + Vgs(follower): 0.84 V at ss_cold instead of 0.3 V.
  The follower's sink must work at vgp = 0.30 V (ss_cold), below a unit leg's compliance:
  ibp_test (one unit leg in the bias block) sinks from an lvt PMOS diode MPb (2/2, node
  0.78 V at ss_cold), MPbo (1/2) mirrors half into an NMOS diode MNd (2/4), and MNk (2/4)
  sinks 0.625 uA from vgp. All copies of iref, no self-biased loop.
- Loop compensation: Cit, a cap_mim_m3_1 of two 28 x 30 um plates (MF 2) from itest to
  avdd, 3.4 pF typical and 3.0 pF at cap low. It makes itest the dominant node of the
  follower loop (itest -> vgp -> MP1 -> itest). The top plate is on itest and the bottom
  plate on avdd, so that itest follows a supply step and the mirror's Vsg does not move.
- Steering: pfet_01v8_lvt 2/0.35 to sum (gate tmb) and to dump (gate tm). An nfet_01v8_lvt
  pair at 0.9 V was off at ss_cold (see failures).
- Release: TG nfet_01v8_lvt 2/0.15 + pfet_01v8_lvt 2/0.35 from iin to sum (on when rel =
  nor(tm, rst)), and the same TG from iin to vref (on when relb). Off-state Vds near 0: iin
  is parked on vref while sum sits at vref.

## Measured (schematic)

benches/blocks/dac_dc.sp (with the DAC and bias cells; tm = 1, q = 0 for the test current):

| figure | tt | ss_cold (res high) | ff_hot |
|---|---|---|---|
| test current into sum / (IFS/8) - 1 | +0.020% | +0.065% | +0.030% |
| DAC test leg spare Vds ((Vds-Vdsat) mirror + cascode) | 0.626 V | 0.418 V | 0.809 V |
| V(itest) | 1.083 V | 0.837 V | 1.324 V |
| V(vgp) | 0.571 V | 0.297 V | 0.837 V |
| V(y1) (MP1 drain) / V(tbo) (MP2c drain, tm = 1) | 1.541 / 0.910 V | 1.410 / 0.916 V | 1.683 / 0.908 V |

benches/blocks/testbranch_start.sp (avdd and iref ramp from 0 in 1 us, tm = 1):

| figure | tt | ss_cold (res high) | ff_hot |
|---|---|---|---|
| test current at 12 us | 1.2500 uA | 1.2498 uA | 1.2503 uA |
| p-p over 10..12 us (no sustained ringing) | 0.45 nA | 0.12 nA | 0.29 nA |
| last crossing of 99% | 3.76 us | 4.17 us | 3.30 us |

These come from `signoff sim benches/blocks.toml testbranch_start --corner C` on the
schematic with Cit. The peak-to-peak figure is not ringing of the loop. It alternates from
one 5 ns time step to the next, which is the trapezoidal rule's own ringing, and the same
deck with `method=gear` reads under 0.1 pA at tt and ss_cold.

Mismatch (a 40-draw deck of the first cut, tt): test ratio error sigma 0.64%, 3 sigma 1.92% (limit 3%). The match bench of signoff/alacount.toml now carries the row.

Not run: release switch on-resistance, charge injection and leakage at ff_hot; the logic's
timing.

## Follower loop stability

benches/tbstab.sp breaks the follower loop with Tian's probe and meas/loopgain.py reads the
return ratio from its two AC runs. The dac, bias and OTA cells are transistors, tm = 1 and
q = 0. The loop closes inside this cell (the dac only sinks current from itest), so the
itest port cannot break it: the deck carries a copy of the cell with the follower's gate lead
brought out, and the probe sits between itest and MSF's gate. tests/test_tbstab.py checks
that the copy matches the netlist but for that lead. The project's row
test_loop_stability asks 60 deg, as the integrator's loop does.

The loop has two slow nodes. vgp carries the gates of MP1 and MP2 (0.84 to 0.94 pF each) on
the follower's output resistance of about 50 kohm, a pole near 1.7 MHz at every corner. Cit
puts the dominant pole on itest, and with about 10 uS of loop transconductance (MP1's gm
through the follower) the crossover lands at 0.38 to 0.58 MHz, well under the vgp pole.
ss_cold with cap low is the worst case, because it has the largest transconductance and the
smallest Cit.

Cit was sized by sweeping the MIM in a copy of the deck at every corner. At ss_cold_rclow a
single 40 x 40 um MIM (3.2 pF) gave 65.9 deg, two 28 x 30 um plates 66.9 deg and two
30 x 30 um plates 68.3 deg. The figures below are on this cell's schematic with Cit, from
`signoff sim signoff/alacount.toml tbstab --corner C` (tt, ss_cold, ff_hot, with the DAC's
extracted layout) and `make crossings` (doc/runs/crossings.txt; the crossings, DAC
extracted):

| corner | phase margin | crossover | gain at 1 kHz |
|---|---|---|---|
| tt | 71.0 deg | 0.459 MHz | 53.5 dB |
| ss_cold | 71.4 deg | 0.463 MHz | 53.5 dB |
| ff_hot | 69.9 deg | 0.472 MHz | 53.8 dB |
| ff_hot_lowv | 69.7 deg | 0.463 MHz | 53.6 dB |
| ss_hot_highv | 72.9 deg | 0.373 MHz | 51.7 dB |
| ss_cold_rclow | 67.1 deg | 0.575 MHz | 55.6 dB |
| ff_hot_rchigh | 73.8 deg | 0.378 MHz | 51.7 dB |

The itest pole lies below 1 kHz, so the gain read at 1 kHz falls in proportion to Cit. The
deck's copy of the cell is the schematic, so the loop was not run on the extracted layout.
The C-only extraction of `signoff run signoff/testbranch.toml` adds 172 fF of wiring to
itest and 47 fF to vgp, against 3.4 pF and about 1.8 pF on those nodes.

## Layout

`layout/testbranch.tcl` draws the cell in the same way as the OTA: the kit's Magic device
generators, one guard ring for each device, met1 rails and gate lines, met2 drops, met3
trunks. `make build/layout/testbranch.gds` writes the GDS and `testbranch.units.txt` in
build/layout, and prints the centroids.

The cell is 59.8 x 52.3 um (signoff reads 3123 um2). The top band holds the 13/13 mirror
and its cascodes. The lower band has a PMOS row above an NMOS row with their gate lines
facing, so that a shared gate is one jumper. The bias legs and the follower MSF are on the
left, and the steering pair, the two transmission gates and their logic are on the right.

Cit is drawn as two 28 x 30 um MIMs side by side, because the kit's generator stops at 30 um
a side. They sit over the upper half of the top band, where the only met3 is the pair of y1
and y2 trunks, and their capm keeps 1.34 um from those trunks. The plates cover the quad's
top row (MP1a and MP2a) and the upper part of all four cascode halves, so each side of a
matched pair sees the same metal above it. The two met3 bottom plates abut into one, which
a via2 joins to the avdd rail between the caps, outside both capm. Each top plate reaches
the itest trunk through its own met4 strap.

| group | pattern | centroid x, y (um), both sides |
|---|---|---|
| mirror MP1/MP2 | cross-quad of 6.5/13 halves (MP1a top left, MP2a top right, MP2b bottom left, MP1b bottom right) | 14.960, 18.840 |
| cascodes MP1c/MP2c | ABBA of 10/0.5 halves | 34.840, 19.020 |

LVS merges the halves. The extracted netlist simulates each half at its own width, and a
6.5 um half falls in the 5 to 7 um model bin instead of the 7 um and wider one. On it
V(itest) reads 6 mV above the schematic, and the test current moves by less than 0.1 nA.

`signoff run signoff/testbranch.toml` passes: DRC clean (KLayout deck and Magic), LVS
matched, and the test-current row met at every corner on the C-only extracted netlist. The
run takes about 7 s. The bench is `benches/blocks/testbranch_out.sp`: tm = 1, a 1.25 uA sink
on itest for the DAC's test unit, 1.25 uA sunk from ibp_test, and sum, dump and vref held at
0.9 V. The schematic figures come from `signoff sim signoff/testbranch.toml testbranch_out
--corner CORNER --schematic`.

| figure (testbranch_out) | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| itest_out_ua, extracted | 1.20 to 1.30 uA | 1.25022 | 1.24984 | 1.25034 |
| itest_out_ua, schematic | | 1.25021 | 1.24983 | 1.25034 |
| itest_v, extracted (printed, not judged) | | 1.088 V | 0.843 V | 1.330 V |
| dump_pa, leakage into dump (printed, not judged) | | 0.90 pA | 0.72 pA | 1.21 pA |

The picture `doc/plots/layout_testbranch.png` is made by
`$PYTHON_EXE meas/plot_layout.py build/layout/testbranch.gds doc/plots/layout_testbranch.png 760`.

## Design failures

- A plain wide-swing PMOS diode (gate on the cascode drain) leaves itest near 0.3 V at
  ss_cold (R7). A follower from itest needs a sink at vgp = 0.3 V: a unit leg (ibp_test)
  cannot sink there (compliance 0.5 V). Fix: ibp_test into an lvt PMOS diode, turned
  around into a plain NMOS sink that works at 0.15 V.
- Cascode gate below vgp by a resistor would need vcp near 0 V at ss_cold (pfet_01v8 Vsg
  1.13 to 1.32 V at -40 C). Fix: cascode gates on vgp, the cascode wider and shorter (20/0.5)
  than the mirror (13/13), so its lower Vsg sets the mirror's Vsd (0.19 to 0.30 V).
- Test steering with nfet_01v8_lvt at 0.9 V passed 0.19 uA of 1.25 at ss_cold (Vgs 0.72 V
  with body effect). Fix: pfet_01v8_lvt pair, Vsg = V(tbo), near 0.9 V and up.
- The follower loop had 13.5 (ss_cold) to 29.1 deg of phase margin with a pfet_01v8 15/15
  MOS cap on itest (tbstab, schematic). The cap sees 0.66 to 0.78 V of Vsg against a
  threshold of 0.96 to 1.17 V, so it stays in depletion at 0.39 to 0.55 pF instead of the
  1.8 pF it was sized for, and the crossover (1.6 to 2.5 MHz) lay above the vgp pole. Fix:
  Cit, a 3.4 pF MIM, which gives 66.9 deg or more at every corner.
