# ota: integrator OTA

Single-ended folded-cascode OTA for the Alacount integrator. It has an nfet_01v8_lvt input
pair, lvt PMOS folding sources and cascodes, an NMOS wide-swing cascoded mirror at the
output, and a 0.52 pF MIM capacitor on the output for compensation. Every bias is a mirror
copy of the two 5 uA currents from the bias block. The cell has no ideal source, and it
has no self-biased loop, so it needs no start-up circuit.

Source: `xschem/ota.sch`, drawn in xschem with each size's reason in a text beside the
device, and `xschem/ota.sym`. The netlist is built by `make build/netlist/ota.spice`.

## Ports (subcircuit order)

| port | dir | DC level / current (tt, 1.8 V, 27 C unless stated) |
|---|---|---|
| avdd | supply | 1.62 to 1.98 V. The OTA draws 56.9 / 58.6 / 59.9 uA (ss / tt / ff), including the ibp diode current. |
| avss | supply | 0 V |
| inp | in | vref 0.9 V (from the bench through 100 ohm). Gate only. |
| inn | in | sum, held at vref by the loop. Gate only. |
| out | out | vout, 0.55 to 1.2 V in use. It drives Cint's bottom plate and the comparator. |
| ibp | bias | The bias block sinks 5 uA from the OTA's lvt PMOS diode. The pin sits at 0.81 / 1.18 / 1.54 V (ss / tt / ff). |
| ibn | bias | The bias block sources 5 uA into the OTA's NMOS diode. The pin sits at 0.74 / 0.69 / 0.65 V (ss / tt / ff). |

## Branch currents (review item R5)

Design ratios: the tail is 5 NMOS units of 5 uA (25 uA). Each folding source is 10 lvt
PMOS units of 2.5 uA (25 uA). Each cascode branch is folding minus half the tail
(12.5 uA). The vbpc leg is an NMOS 3/2 (about 2.5 uA). The vbnc leg is 1 PMOS unit
(2.5 uA). The ibp diode is 2 PMOS units (5 uA).

The table gives the measured values, unity-gain follower at 0.9 V, from
`benches/blocks/ota_op.sp` on the schematic. The tt column is the reference for the
whole-channel check.

| branch | ss 1.62 V -40 C | tt 1.8 V 27 C | ff 1.98 V 85 C |
|---|---|---|---|
| tail (MNTa-e) | 23.3 uA | 23.8 uA | 24.2 uA |
| input device, each | 11.7 | 11.9 | 12.1 |
| folding source, each (MPF1*, MPF2*) | 23.2 | 23.9 | 24.4 |
| cascode branch, each (MPC1/2, MNC1/2) | 11.5 | 12.0 | 12.3 |
| vbpc leg (MNBP) | 3.2 | 3.3 | 3.4 |
| vbnc leg (MPBN) | 2.45 | 2.53 | 2.59 |
| total from avdd | 56.9 | 58.6 | 59.9 |

The folding sources sit 5 to 8% below their 5x ratio. The cause is channel-length
modulation: the ibp diode has Vsd 0.6 to 0.8 V and the sources have 0.22 to 0.3 V.

## Measured figures

The figures in this section come from the schematic, from the decks' first form, which
loaded the kit by hand with the MOS corner only (res and cap nominal). The decks now run on
the corners of benches/corners.toml through `make block BENCH=NAME CORNER=CORNER`; the
crossings' figures are in doc/runs/crossings.txt.

### `benches/blocks/ota_ac.sp` (AC)

The loops are broken at the OTA output by Middlebrook's double injection. The normal mode
has the release switch on, the sensor (10 pF, 100 Mohm) and 0.2 pF at sum. The test mode
has the pin parked and 0.3 pF at sum. The reset mode has the T-switch closed across Cint
and 0.3 pF at sum. The bench loads vout with the comparator gate (nfet 4/0.5) and 50 fF.

| figure | ss 1.62 V -40 C | tt 1.8 V 27 C | ff 1.98 V 85 C |
|---|---|---|---|
| open-loop gain at 10 Hz | 62.5 dB | 63.5 dB | 64.0 dB |
| GBW, 3.43 pF load (normal-mode effective load) | 10.7 MHz | 9.5 MHz | 8.6 MHz |
| pm_deg normal / unity-gain frequency | 103.9 deg / 3.6 MHz | 93.0 / 3.1 MHz | 91.6 / 2.8 MHz |
| pm_deg test / unity-gain frequency | 77.9 / 41 MHz | 77.3 / 37 MHz | 77.3 / 33 MHz |
| pm_deg reset / unity-gain frequency | 78.5 / 36 MHz | 77.4 / 32 MHz | 77.7 / 29 MHz |
| release-switch Ron in the bench (lvt TG 8/16 um) | 1.26 kohm | 0.39 kohm | 0.27 kohm |

All three loops keep at least 60 deg at every corner, with the least margin at 77 deg.

### `benches/blocks/ota_op.sp` (DC and transient)

The swing test uses an inverting gain of -1 with 1 Gohm bench resistors and a load
current at out. The swing edges are the output voltages where the incremental gain
dvout/dvinn falls to 40 dB. The gain is also given at 0.55, 0.9 and 1.2 V.

| load | ss edges (gain 0.55/0.9/1.2 V) | tt edges | ff edges |
|---|---|---|---|
| 0 | 0.25 to 1.26 V (63/62/48 dB) | 0.30 to 1.37 (63/63/57) | 0.33 to 1.49 (62/64/61) |
| OTA sources 10 uA | 0.21 to 1.23 (61/59/44) | 0.25 to 1.34 (61/60/52) | 0.28 to 1.45 (61/61/57) |
| OTA sinks 10 uA | 0.29 to 1.27 (60/62/49) | 0.34 to 1.38 (59/62/58) | 0.39 to 1.50 (58/62/61) |
| OTA sources 20 uA | 0.26 to 1.02 (46/43/27) | 0.29 to 1.15 (48/46/37) | gain 49/48/43 dB; the edge measure failed (see below) |
| OTA sinks 20 uA | 0.41 to 1.20 (45/49/40) | 0.46 to 1.31 (45/51/49) | 0.50 to 1.43 (43/51/52) |

On start-up, avdd and both bias currents ramp from 0 over 1 us. The follower output reads
0.8999 V at 3 us at every corner, and the supply current equals the operating-point value
(58.6 uA at tt).

### `benches/blocks/ota_settle.sp` (transient, normal-mode loads)

The bench resets through the T-switch. It then applies one 10 uA DAC pulse of 100 ns,
followed by a charge-balanced pattern: 5 uA in, with the DAC on every other period.

| figure | ss | tt | ff |
|---|---|---|---|
| vout step for one pulse (1 pC / Cint) | 198.2 mV | 198.3 mV | 198.4 mV |
| residual 100 ns after the pulse ends (next clock edge), against the settled value | -18.1 mV | -19.9 mV | -24.8 mV |
| sum - vref at a clock edge in the balanced pattern (after off / after on) | +16.1 / -16.6 mV | +17.4 / -17.9 mV | +18.3 / -18.7 mV |
| vout drift over one balanced 200 ns cycle | 0.002 mV | 0 | 0 |

After the pulse, the slow settling has a time constant of about 60 ns at tt.

## Layout

`layout/ota.tcl` draws the cell with the kit's Magic device generators, one generated cell
for each device with its own guard ring, and paints the wiring by hand. Met1 carries the
rails, the gate lines and short jumpers, met2 the vertical drop from each terminal, met3 the
horizontal trunks, and met4 the vbnc run down the left edge and the tap onto CC's top plate.
`make build/layout/ota.gds` writes the GDS and `ota.units.txt` (the drawn centre of every
matched device) in build/layout, and prints one centroid line for each matched group.

The cell is 47.6 x 48.1 um (2287 um2). From the top, it has two rows of the 8/2 lvt PMOS
units on ibp, then the cascodes MPC1/MPC2 with the vbpc stack, the NMOS mirror and CC, and
at the bottom the input pair beside the tail and bias row.

| group | pattern | centroid x, y (um), both sides |
|---|---|---|
| input pair MN1/MN2 | ABBA in one row, each side drawn as two 10/0.5 halves | 5.150, 5.995 |
| folding units MPF1a-j / MPF2a-j | ABBAABBAAB over BAABBAABBA | 23.760, 36.180 |
| mirror MNM1/MNM2 | ABBA columns, each side as two 2/1 halves | 22.750, 16.985 |
| mirror cascodes MNC1/MNC2 | the same columns, 2/0.5 halves | 22.500, 20.965 |

MPD1, MPD2 and MPBN are units of the same PMOS mirror and stand at the row ends, so every
folding unit has a unit on each side. A dummy unit with every terminal on avdd fills the
last place of the second row. LVS merges the halves into the schematic's single devices.
Note that the extracted netlist simulates each half at its drawn width, so the mirror and
its cascodes run on the 1 to 3 um model bin instead of the 3 to 5 um one. This costs
0.45 dB of gain, moves the lower swing edges by up to 18 mV and the judged edges by less
than 6 mV. The schematic netlist with the same halves, run by hand, gives the extracted
figures within 1 mV and 0.04 dB, so the shift comes from the bin and not from the wiring.
CC's top plate is on out, as in the schematic (XCC out avss).

`signoff run signoff/ota.toml` passes: DRC clean (the kit's KLayout deck and Magic's full
rules), LVS matched, and the three rows met at every corner. The rows are judged on the
C-only extracted netlist with `benches/blocks/ota_drive.sp`, the swing part of ota_op.sp at
12 uA. The run takes about 90 s. The schematic column comes from `signoff sim
signoff/ota.toml ota_drive --corner ss_cold --schematic`.

| figure (ota_drive) | limit | ss_cold | tt | ff_hot | ss_cold, schematic |
|---|---|---|---|---|---|
| vout_hi_src12_v, upper 40 dB edge sourcing 12 uA | at least 1.2 V | 1.219 | 1.324 | 1.436 | 1.218 |
| vout_lo_snk12_v, lower 40 dB edge sinking 12 uA | at most 0.55 V | 0.302 | 0.359 | 0.405 | 0.296 |
| dc_gain_db, no load, vout at 0.9 V | at least 60 dB | 61.98 | 63.02 | 63.53 | 62.43 |
| vout_lo_src12_v (printed, not judged) | | 0.215 | 0.256 | 0.293 | 0.204 |
| vout_hi_snk12_v (printed, not judged) | | 1.263 | 1.376 | 1.496 | 1.263 |

The sourcing edge at ss_cold clears its row by 19 mV, as it does on the schematic. The gain
row's 60 dB sits 2.4 dB under the schematic's ss_cold figure.
The picture `doc/plots/layout_ota.png` is made from the GDS by
`$PYTHON_EXE meas/plot_layout.py build/layout/ota.gds doc/plots/layout_ota.png 640`.

## Not met, or not run

- **Settling to well under 1 mV at the next clock edge: not met.** About 20 mV is left
  100 ns after a DAC pulse ends. During the pulse, sum moves by I/gm (45 mV at the peak,
  tt). That puts about 0.45 pC on the 10 pF sensor capacitance, and the loop returns it
  with a time constant of about 60 ns. In normal mode the feedback factor is only about
  0.33 and the loop crosses at 2.8 to 3.6 MHz. A residual of 1 mV or less needs a time
  constant of about 20 ns: roughly 3x the gm, or about 60 uA per input device in weak
  inversion, which is more than the 60 uA budget for the whole OTA. No charge is lost
  (the drift over a balanced cycle is 0), so to first order this acts as an extra pole of
  about 2.7 MHz inside the first-order modulator, not as a count error. The channel
  bench judges it: the charge still in transit at the window edges is at most
  about 0.45 pC, about 0.45 count.
- **Output current.** The largest Cint current the channel meets is 12 uA (1.2 IFS over
  range with the DAC on dump). The extracted OTA holds its 40 dB swing edges inside 0.55 to
  1.2 V at 12 uA each way at every corner, with 19 mV to spare at ss_cold while sourcing
  (rows of signoff/ota.toml). At 20 uA the sourcing edge falls to 1.02 V at ss, because the
  folding current of about 25 uA leaves only 1 to 2 uA over (I_t + 20 uA)/2; no case of the
  channel asks for that current.
- **Supply current.** The OTA draws 59.9 uA at ff, just under the 60 uA limit, and has
  no 20% margin.
- **GBW.** The GBW is 8.6 to 10.7 MHz with the 3.43 pF load, at the low end of the
  10-20 MHz aim, because CC (0.52 pF) was sized for the test and reset loops. A smaller
  CC (about 0.3 pF) would still give about 64 deg in test and reset, judging from the
  prototype. It was not re-run on the final sizes.
- **Loads in the benches.** The switches are transmission gates of lvt devices (8/0.35
  and 16/0.35) standing in for the testbranch cell's. The same gate built from
  nfet_01v8 8/0.15 and pfet_01v8 16/0.15 reads 0.81 kohm at 0.9 V at tt, but 100 kohm at
  ss 1.62 V -40 C. The release
  switch in the testbranch cell therefore uses lvt devices.
  The DAC is an ideal current pulse with 1 ns edges, and the bias currents are ideal.
- **Not run:** mismatch (offset) runs, .noise, the AC and settling benches on the
  extracted layout (only ota_drive runs on it), and the ff +20 uA swing edges. For the last, the 40 dB measure returned 1.399/1.403 V because the
  gain stays near 40 dB across the range, so only the gains are reported.

## Design failures

- **Model bin mismatch.** Fingered devices (W=4 with nf=2, L=1) stopped ngspice with
  "Dsub is negative". The sky130 model picks its bin from the total W, while BSIM
  evaluates per finger, so the two fell in different bins. Fix: every device has nf=1.
  Ratioed mirrors are drawn as separate identical units, which also gives each unit its
  own mismatch draw.
- **Mirror ratio off by 20%.** A 4 um diode and an 18 um source were in different model
  bins, which have separately fitted parameters. Fix: every mirror is built from identical
  unit devices.
- **ibp pin below 0.5 V at ss -40 C.** A pfet_01v8 diode at 2.5 uA needs Vsg of 1.15 to
  1.2 V whatever its W/L, because Vth is about 1.1 V cold. That left ibp at 0.41 V, below
  what the bias block's cascoded sink allows. Fix: the PMOS diode, folding sources and
  cascodes are pfet_01v8_lvt, which puts the pin at 0.81 V at ss.
- **Low gain (55 dB) on the first cut.** The NMOS mirror had Vds 0.13 V against vdsat
  0.12 V, and the PMOS sources (L=1) and cascodes (L=0.5) had low ro. Fix: the vbnc stack
  bottom is 1/8, which gives the mirror Vds about 0.26 V. The folding sources are L=2 and
  the cascodes L=1. The gain is now 62 to 64 dB.
- **Loop-gain bench read garbage (T near -1 at high frequency).** The voltage-injection
  and current-injection copies shared one vref node through 100 ohm, so the 1 A current
  injection moved the other copies' reference. Fix: each copy has its own vref source.
  The Middlebrook formula was first checked against a toy loop with a known answer, and
  the two agree exactly.
- **Phase margin 54 deg in test mode and reset with no compensation.** With beta near 1
  and only about 0.35 pF of load, the crossover reached 90 MHz, near the folding and
  mirror poles. Fix: CC, a 16x16 um MIM (0.52 pF) on out, gives 77 to 78 deg.
- **20 uA sinking impossible with 22 uA folding current.** The first sizing used a 30 uA
  tail with 22 uA folding sources. Fix: the tail is now 25 uA and the folding sources
  25 uA, within the 60 uA budget. Sourcing 20 uA is still marginal (see above).
