# ota: integrator OTA

Single-ended folded-cascode OTA for the Alacount integrator. It has an nfet_01v8_lvt input
pair, lvt PMOS folding sources and cascodes, an NMOS wide-swing cascoded mirror at the
output, and a 1.17 pF MIM capacitor on the output for compensation. Every bias is a mirror
copy of the two 5 uA currents from the bias block. The cell has no ideal source, and it
has no self-biased loop, so it needs no start-up circuit.

Source: `xschem/ota.sch`, drawn in xschem with each size's reason in a text beside the
device, and `xschem/ota.sym`. The netlist is built by `make build/netlist/ota.spice`.

## Ports (subcircuit order)

| port | dir | DC level / current (tt, 1.8 V, 27 C unless stated) |
|---|---|---|
| avdd | supply | 1.62 to 1.98 V. The OTA draws 56.5 / 58.7 / 60.3 uA (ss / tt / ff), including the ibp diode current, and 60.1 uA at ff, 85 C, 1.62 V. |
| avss | supply | 0 V |
| inp | in | vref 0.9 V (from the bench through 100 ohm). Gate only. |
| inn | in | sum, held at vref by the loop. Gate only. |
| out | out | vout, 0.55 to 1.2 V in use. It drives Cint's bottom plate and the comparator. |
| ibp | bias | The bias block sinks 5 uA from the OTA's lvt PMOS diode. The pin sits at 0.86 / 1.24 / 1.60 V (ss / tt / ff). In the top it also biases the DAC feed-forward (two 16/2 and one 8/2 units, 6.25 uA). |
| ibn | bias | The bias block sources 5 uA into the OTA's NMOS diode. The pin sits at 0.74 / 0.69 / 0.65 V (ss / tt / ff). |

## Branch currents (review item R5)

Design ratios: the tail is 6 NMOS units of 5 uA (30 uA). Each folding source is 10 lvt
PMOS units of 2.5 uA (25 uA). Each cascode branch is folding minus half the tail
(10 uA). The vbpc leg is an NMOS 3/2 (about 2.5 uA). The vbnc leg is 1 PMOS unit
(2.5 uA). The ibp diode is 2 PMOS units (5 uA).

The table gives the measured values, unity-gain follower at 0.9 V, from
`benches/blocks/ota_op.sp` on the schematic. The tt column is the reference for the
whole-channel check.

| branch | ss 1.62 V -40 C | tt 1.8 V 27 C | ff 1.98 V 85 C |
|---|---|---|---|
| tail (MNTa-f) | 28.0 uA | 28.6 uA | 29.0 uA |
| input device, each | 14.0 | 14.3 | 14.5 |
| folding source, each (MPF1*, MPF2*) | 22.9 | 23.9 | 24.6 |
| cascode branch, each (MPC1/2, MNC1/2) | 8.9 | 9.6 | 10.1 |
| vbpc leg (MNBP) | 3.2 | 3.3 | 3.5 |
| vbnc leg (MPBN) | 2.45 | 2.55 | 2.63 |
| total from avdd | 56.5 | 58.7 | 60.3 |
| folding sources' Vsd (vds_fold_v) | 0.197 V | 0.243 V | 0.284 V |

The folding sources sit 2 to 8% below their 5x ratio. The cause is channel-length
modulation: the ibp diode has Vsd 0.38 to 0.76 V and the sources have 0.20 to 0.28 V. At
ff, 85 C and 1.62 V the OTA draws 60.1 uA and the folding sources' Vsd is 0.276 V, 0.13 V
over their vdsat of 0.145 V.

## Measured figures

All figures in this section come from the schematic, each bench run by `make block
BENCH=NAME CORNER=CORNER` (signoff sim with benches/blocks.toml) at the corners of
benches/corners.toml.

### `benches/blocks/ota_ac.sp` (AC)

The loops are broken at the OTA output by Middlebrook's double injection. The normal mode
has the release switch on, the sensor (10 pF, 100 Mohm) and 0.2 pF at sum. The test mode
has the pin parked and 0.3 pF at sum. The reset mode has the T-switch closed across Cint
and 0.3 pF at sum. The bench loads vout with the comparator gate (nfet 4/0.5) and 50 fF.

| figure | ss 1.62 V -40 C | tt 1.8 V 27 C | ff 1.98 V 85 C |
|---|---|---|---|
| open-loop gain at 10 Hz | 63.9 dB | 65.4 dB | 66.3 dB |
| GBW, 3.43 pF load (normal-mode effective load) | 10.5 MHz | 9.7 MHz | 9.1 MHz |
| pm_deg normal / unity-gain frequency | 102.7 deg / 3.6 MHz | 92.4 / 3.2 MHz | 91.0 / 2.9 MHz |
| pm_deg test / unity-gain frequency | 79.0 / 27 MHz | 77.3 / 26 MHz | 76.1 / 25 MHz |
| pm_deg reset / unity-gain frequency | 78.6 / 25 MHz | 76.4 / 24 MHz | 75.5 / 24 MHz |
| release-switch Ron in the bench (lvt TG 8/16 um) | 1.26 kohm | 0.39 kohm | 0.27 kohm |

All three loops keep at least 60 deg at every corner, with the least margin at 75.5 deg.
The channel's own loop-gain bench, with the real switches and the extracted OTA, DAC and
test branch, gives less (next table).

The channel's stab bench (`benches/stab.sp`) with the OTA, DAC and test branch extracted,
from `signoff sim signoff/alacount.toml stab --corner tt,ss_cold,ff_hot` and `signoff sim
benches/crossings.toml stab --corner ff_hot_lowv,ss_hot_highv,ss_cold_rclow,ff_hot_rchigh`:

| pm_deg | tt | ss_cold | ff_hot | ff_hot_lowv | ss_hot_highv | ss_cold_rclow | ff_hot_rchigh |
|---|---|---|---|---|---|---|---|
| normal | 101.8 | 92.7 | 93.5 | 110.5 | 96.9 | 89.5 | 93.5 |
| test | 68.9 | 71.9 | 66.7 | 66.7 | 70.6 | 68.3 | 70.5 |
| reset | 68.6 | 71.7 | 66.4 | 66.5 | 70.3 | 68.0 | 70.2 |

The worst loop is reset at ff_hot, 66.4 deg against the row's 60 (63.4 deg with the
previous sizes). The test and reset loops cross near 25 to 37 MHz, down from about 57 MHz,
because CC is larger.

### `benches/blocks/ota_op.sp` (DC and transient)

The swing test uses an inverting gain of -1 with 1 Gohm bench resistors and a load
current at out. The swing edges are the output voltages where the incremental gain
dvout/dvinn falls to 40 dB. The gain is also given at 0.55, 0.9 and 1.2 V.

| load | ss edges (gain 0.55/0.9/1.2 V) | tt edges | ff edges | ff, 85 C, 1.62 V edges |
|---|---|---|---|---|
| 0 | 0.22 to 1.35 V (64/64/58 dB) | 0.26 to 1.48 (65/65/63) | 0.29 to 1.61 (65/66/65) | 0.29 to 1.25 (64/64/47) |
| OTA sources 10 uA | 0.15 to 1.34 (63/62/56) | 0.18 to 1.47 (64/64/61) | 0.21 to 1.60 (65/65/63) | 0.21 to 1.24 (64/62/45) |
| OTA sinks 10 uA | 0.26 to 1.34 (63/63/58) | 0.32 to 1.47 (63/64/63) | 0.36 to 1.60 (61/65/64) | 0.36 to 1.24 (61/63/45) |
| OTA sources 20 uA | lower edge not found, to 1.17 (47/45/39) | 0.01 to 1.34 (52/50/47) | 0.07 to 1.54 (59/58/56) | 0.07 to 1.18 (57/55/37) |
| OTA sinks 20 uA | 0.50 to 1.15 (42/48/29) | 0.45 to 1.28 (47/54/53) | 0.44 to 1.47 (50/57/58) | 0.45 to 1.10 (49/55/31) |

The ss column comes from the same deck run by ngspice directly in signoff's run folder,
because a second `make block` run at ss_cold hit signoff's time limit. The first one gave
the same ranges of edges and gains within 1 mV and 0.3 dB.

At ff, 85 C and 1.62 V the upper edge is now 1.10 to 1.25 V over the load cases, where the
previous sizes gave 0.90 to 1.14 V. At 20 uA the OTA works at its current limit of
2 x 25 - 30 = 20 uA, held up only by the folding sources' channel-length modulation, so
those rows show where the limit lies and are not a working point of the channel.

On start-up, avdd and both bias currents ramp from 0 over 1 us. The follower output reads
0.8999 V at 3 us at every corner, and the supply current equals the operating-point value
(58.7 uA at tt).

### `benches/blocks/ota_settle.sp` (transient, normal-mode loads)

The bench resets through the T-switch. It then applies one 10 uA DAC pulse of 100 ns,
followed by a charge-balanced pattern: 5 uA in, with the DAC on every other period.

| figure | ss | tt | ff |
|---|---|---|---|
| vout step for one pulse (1 pC / Cint) | 177.3 mV | 198.5 mV | 223.8 mV |
| residual 100 ns after the pulse ends (next clock edge), against the settled value | -15.4 mV | -17.7 mV | -23.5 mV |
| sum - vref at a clock edge in the balanced pattern (after off / after on) | +15.3 / -15.7 mV | +16.6 / -17.0 mV | +17.5 / -17.9 mV |
| vout drift over one balanced 200 ns cycle | 0.002 mV | 0 | 0 |

The step follows Cint's cap corner (high at ss_cold, low at ff_hot). After the pulse, the
slow settling has a time constant of about 60 ns at tt.

## Layout

`layout/ota.tcl` draws the cell with the kit's Magic device generators, one generated cell
for each device with its own guard ring, and paints the wiring by hand. Met1 carries the
rails, the gate lines and short jumpers, met2 the vertical drop from each terminal, met3 the
horizontal trunks, and met4 the vbnc run down the left edge, the out run up to CC's top
plate and the avss run up the right edge to its bottom plate.
`make build/layout/ota.gds` writes the GDS and `ota.units.txt` (the drawn centre of every
matched device) in build/layout, and prints one centroid line for each matched group.

The cell is 49.4 x 72.9 um (3592 um2). From the bottom, it has the input pair beside the
tail and bias row, then the vbpc stack and the PMOS cascodes in two groups of four 10/1
pieces with the NMOS mirror between them, and at the top two rows of the 16/2 lvt PMOS
units on ibp. CC lies over the right half of the upper unit row. Its bottom plate is on
avss, so it screens that row's wiring from out, and its met3 keeps 1.34 um from the f
trunks between the rows.

| group | pattern | centroid x, y (um), both sides |
|---|---|---|
| input pair MN1/MN2 | ABBA in one row, each side drawn as two 10/0.5 halves | 5.150, 5.995 |
| folding units MPF1a-j / MPF2a-j | ABBAABBAAB over BAABBAABBA | 23.760, 44.180 |
| mirror MNM1/MNM2 | ABBA columns, each side as two 2/1 halves | 29.325, 16.985 |
| mirror cascodes MNC1/MNC2 | the same columns, 2/0.5 halves | 29.075, 20.965 |
| PMOS cascodes MPC1/MPC2 | ABBA left of the mirror and ABBA right of it, each side as four 10/1 pieces | 28.990, 20.240 |

MPD1, MPD2 and MPBN are units of the same PMOS mirror and stand at the row ends, so every
folding unit has a unit on each side. A dummy unit with every terminal on avdd fills the
last place of the second row. LVS merges the halves and pieces into the schematic's single
devices. Note that the extracted netlist simulates each half at its drawn width, so the
mirror and its cascodes run on the 1 to 3 um model bin instead of the 3 to 5 um one. The
PMOS cascode pieces stay in the kit's bin for W of 7 um and more, as the 40 um device does.
CC's top plate is on out, as in the schematic (XCC out avss).

`signoff run signoff/ota.toml` passes: DRC clean (the kit's KLayout deck and Magic's full
rules), LVS matched, and the six rows met, three at every corner and three at ff, 85 C and
1.62 V. The rows are judged on the C-only extracted netlist with
`benches/blocks/ota_drive.sp`, the swing part of ota_op.sp at 12 uA. The extracted columns
come from `signoff sim signoff/ota.toml ota_drive --corner tt,ss_cold,ff_hot`, which also
runs each corner at 1.62 V. The schematic column comes from `signoff sim signoff/ota.toml
ota_drive --corner ff_hot --at vdd=1.62 --schematic`.

| figure (ota_drive) | limit | ss_cold | tt | ff_hot | ff_hot at 1.62 V | ff_hot at 1.62 V, schematic |
|---|---|---|---|---|---|---|
| vout_hi_src12_v, upper 40 dB edge sourcing 12 uA | at least 1.2 V | 1.335 | 1.461 | 1.593 | 1.233 | 1.233 |
| vout_lo_snk12_v, lower 40 dB edge sinking 12 uA | at most 0.55 V | 0.278 | 0.332 | 0.377 | 0.375 | 0.368 |
| dc_gain_db, no load, vout at 0.9 V | at least 60 dB | 63.54 | 65.06 | 65.93 | 63.83 | 64.05 |
| vout_lo_src12_v (printed, not judged) | | 0.139 | 0.175 | 0.207 | 0.206 | 0.194 |
| vout_hi_snk12_v (printed, not judged) | | 1.336 | 1.461 | 1.593 | 1.232 | 1.232 |

The least margin is the sourcing edge at ff, 85 C and 1.62 V, 33 mV over its row. The gain
keeps 3.5 dB over its row at every corner. At 1.98 V the upper edge lies near 1.6 V, so the
bench sweeps its input from -0.2 V to let out reach it.
The picture `doc/plots/layout_ota.png` is made from the GDS by
`$PYTHON_EXE meas/plot_layout.py build/layout/ota.gds doc/plots/layout_ota.png 640`.

## Not met, or not run

- **Settling to well under 1 mV at the next clock edge: not met.** About 18 mV is left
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
  The top feeds half of each DAC step forward into vout (6.25 uA while q = 1), so the OTA's
  current steps at the DAC's edges are halved at mid-scale and sum ends an on-period at vref
  there. The channel's stab bench reads the same margins with it (101.86 / 68.92 / 68.65 deg
  at tt, 92.71 / 71.91 / 71.65 at ss_cold, 93.51 / 66.67 / 66.38 at ff_hot, normal / test /
  reset; `signoff sim signoff/alacount.toml stab --corner tt,ss_cold,ff_hot -j 3`,
  2026-12-21, extracted OTA, DAC and test branch).
- **Output current.** The largest Cint current the channel meets is 12 uA (1.2 IFS over
  range with the DAC on dump). The extracted OTA holds its 40 dB swing edges inside 0.55 to
  1.2 V at 12 uA each way at every corner and at ff, 85 C, 1.62 V, with 33 mV to spare
  there while sourcing (rows of signoff/ota.toml). The output current is limited to
  2 x 25 - 30 = 20 uA each way (25 uA with the previous 25 uA tail); no case of the
  channel asks for more than 12 uA.
- **Supply current.** The OTA draws 56.5 / 58.7 / 60.3 uA (ss_cold / tt / ff_hot) and
  60.1 uA at ff, 85 C, 1.62 V, as before the change, because the tail's extra 5 uA flows
  through the folding sources. The channel's plan now allows up to about 80 uA.
- **GBW.** The GBW is 9.1 to 10.5 MHz with the 3.43 pF load, at the low end of the
  10-20 MHz aim, because CC (1.17 pF) is sized for the test and reset loops.
- **Loads in the benches.** The switches are transmission gates of lvt devices (8/0.35
  and 16/0.35) standing in for the testbranch cell's. The same gate built from
  nfet_01v8 8/0.15 and pfet_01v8 16/0.15 reads 0.81 kohm at 0.9 V at tt, but 100 kohm at
  ss 1.62 V -40 C. The release
  switch in the testbranch cell therefore uses lvt devices.
  The DAC is an ideal current pulse with 1 ns edges, and the bias currents are ideal.
- **Not run:** mismatch (offset) runs, .noise, and the block's AC and settling benches on
  the extracted layout (ota_drive and the channel's stab bench run on it).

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
  mirror poles. Fix: CC, a 16x16 um MIM (0.52 pF) on out, gave 77 to 78 deg. It is now
  24x24 um (1.17 pF) for the larger folding node (see the last item).
- **20 uA sinking impossible with 22 uA folding current.** The first sizing used a 30 uA
  tail with 22 uA folding sources. Fix: the tail was set to 25 uA and the folding sources
  to 25 uA, within the 60 uA budget. The tail is now 30 uA again (next item), which puts
  the OTA's output current limit at 20 uA each way.
- **Upper swing and gain missed at ff, 85 C and 1.62 V.** The extracted OTA with 8/2
  folding units, 10/1 cascodes, a 25 uA tail and MPBT 1/2 gave an upper edge of 1.075 V
  while sourcing 12 uA (row 1.2 V) and 58.1 dB of gain (row 60 dB). Hot, the folding
  sources had a vdsat of 0.19 V and the cascode, carrying 18.5 uA while sourcing, 0.28 V,
  so together they took 0.55 V off the top. At vout 0.9 V the cascode's Vsd was only
  0.43 V, which cost the gain. A wider MPBT alone only pushed the folding sources into
  their knee (52 dB). The fix works on both vdsats. The folding units are 16/2 and the
  cascodes 40/1. The tail of 30 uA leaves the cascodes 10 uA (16 uA while sourcing
  12 uA). MPBT is 2.5/2, which holds the folding Vsd 0.10 to 0.13 V over vdsat at every
  corner, against the lower Vsg of the wider cascodes. The folding node gained
  capacitance, so CC grew to 1.17 pF to keep the test and reset loops at 60 deg. The
  supply current did not change, because the tail current flows through the folding
  sources.
