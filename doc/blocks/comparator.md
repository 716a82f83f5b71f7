# comparator: StrongARM latch + NAND SR latch with clear

The loop's one-bit quantizer. On each rising clock edge a StrongARM latch compares vref
(inp) with vout (inn). A NAND SR latch then holds the decision for the whole period while
the StrongARM resets. q = 1 when v(inp) > v(inn), i.e. when vout < vref (DAC into sum).
clr = 1 forces q = 0, qb = 1 (DAC to dump) whatever the inputs. No bias current flows.
The block draws only switching current and leakage.

Sources:
- `xschem/strongarm.sch`, `.sym`: leaf cell, ports `avdd avss inp inn clk outp outn`.
- `xschem/srlatch.sch`, `.sym`: leaf cell, ports `avdd avss s_n r_n clr q qb`.
- `spice/comparator.spice`: hand-written level,
  `.subckt comparator avdd avss inp inn clk clr q qb`. It holds one strongarm and one
  srlatch (outn -> s_n, outp -> r_n) and nothing ideal.

Netlists: `make build/netlist/strongarm.spice build/netlist/srlatch.spice`. The .sch files
are the sources, drawn in xschem, and each size has its reason in a text beside the device.

## Circuit

strongarm (11 devices):
- M0: tail switch, nfet_01v8 2/0.15, gate clk.
- M1, M2: input pair, nfet_01v8_lvt 2/0.3. Each is its own instance, mult = 1.
- M3, M4: cross-coupled nfet 1/0.15, with sources on the pair's drains xp and xn.
- M5, M6: cross-coupled pfet 1/0.15.
- M7 to M10: four reset pfets 0.5/0.15. They pull outp, outn, xp and xn to avdd while
  clk = 0, so no decision is remembered from one clock to the next.
- With inp > inn, xp falls first, outn goes to 0 and outp stays at avdd.

srlatch (26 devices):
- s_n and r_n each drive two inverters first (n 0.5 / p 0.5, then n 1 / p 2), giving sd_n
  and rd_n. The StrongARM outputs therefore see the same load whatever state the latch
  holds (see Design failures).
- The second inverter on r_n pulls rd_n down through a long nfet, 0.42/1 in place of
  1/0.15. It brings the reset edge (q falling, qb rising) about 0.2 ns late and leaves
  the set edge alone, so each DAC pulse is that much longer. The DAC's steering loses
  charge at its turn-on, most at ss_cold, and the long nfet's delay grows the same way
  (design notes, "The DAC's charge per on-event").
- qi = NOT(clr OR (sd_n AND qbi)). This is a NAND gate with a clear leg: a series clear
  pfet of 2/0.15 and a parallel clear nfet.
- qbi = NAND(rd_n, qi).
- q and qb each pass through two inverters. The last stage is n 2 / p 4 (nf 2) and drives
  the 30 fF of the DAC driver plus the 10 fF of the logic input.
- The first buffer stages are skewed to equalise rise and fall delay:
  - for q, n 0.6 / p 0.84, because the q fall path passes one more latch gate than the q
    rise path;
  - for qb, n 0.42 / p 2.2, because the qb fall path is the longer one.

## Ports

| port | dir | DC level / current |
|---|---|---|
| avdd | supply | 1.62 to 1.98 V. Average 1.26 / 1.45 / 2.32 uA at ss / tt / ff (10 MHz, q toggling every clock). Static (clock stopped) 0.6 nA / 3.5 nA / 0.46 to 0.62 uA (leakage only). |
| avss | supply | 0 V |
| inp | in | vref, 0.9 V. Gate of the lvt input device only (no DC current). Kickback 1.3 to 2.0 mV through the bench's 100 ohm. |
| inn | in | vout, 0.55 to 1.25 V. Gate only. Kickback under 0.8 mV on 5 pF. |
| clk | in | 0 to avdd, 10 MHz, 50 %. Reset while low, decision on the rising edge. It loads 1 nfet 2/0.15 and 4 pfet 0.5/0.15 gates. |
| clr | in | logic level. 1 forces q = 0 and qb = 1 asynchronously (q falls within 15 ns at every corner). |
| q, qb | out | full swing, complementary, held a whole period. Loads: q 40 fF, qb 30 fF in the benches. |

## Benches

All benches are in `benches/blocks/` and are plain ngspice decks. Each one:
- ramps avdd from 0 in 1 us with clr = 1, then releases clr;
- drives the clock from a 0-to-avdd pulse source through 50 ohm, with 1 ns edges,
  10 MHz, 50 %;
- drives vref from a source through 100 ohm, with 10 fF of wire and no decoupling;
- drives vout from a source behind 20 kohm || 5 pF;
- loads q with 40 fF (30 fF DAC driver + 10 fF logic) and qb with 30 fF.

Each bench runs at a corner by `make block BENCH=NAME CORNER=CORNER` (tt 1.8 V 27 C,
ss_cold 1.62 V -40 C, ff_hot 1.98 V 85 C, and the crossings of benches/corners.toml). The
cells hold no R or C, so the passive corners do not move them. All figures come from the
schematic, with junction areas; the comparator is not drawn.

- `cmp_delay.sp`: vout = 0.9 V - sign x overdrive, with vref fixed, as in the top. The
  sign alternates every clock, so both q edges are timed. Overdrives are 1, 3, 10, 30, 100
  and 150 mV, four clocks each. The bench prints the delay from clk 50 % to q 50 % and to
  qb 50 %. It also reports the kickback (largest deviation of the vref pin and of vout from
  their sources), the clear test, and the average and static avdd current. With
  `.param side=1` the overdrive goes on vref instead; this mode was not run for the tables
  below.
- `cmp_offset.sp`: d = vref - vout is stepped once a clock in 0.1 mV steps, -1.5 to +1.5 mV
  and back. The bench prints the trip points up and down, the systematic offset, the
  hysteresis, the number of q edges, and the largest glitch on q or qb while they hold.
- `cmp_range.sp`: with vref at 0.9 V, vout takes the values 0.55, 1.25, 0.65, 1.15, 0.8,
  1.0, 0.899 and 0.901 V. With vout at 0.9 V, vref takes the same values in mirror order.
  The bench checks every decision and prints the delay and kickback for each.

Three more decks put the comparator among its neighbours from the top, as set up in
`benches/comparator.inc`. vref comes through 100 ohm with 40 fF of wire and also carries
the OTA's input. vout is the output of the integrator itself (the extracted OTA, Cint,
the release switch of the extracted test branch, and the sensor's 10 pF and 100 Mohm),
held at 0.9 V on average by a slow servo current into sum. The overdrive is an ideal
source in series between the integrator's output and the comparator's inn pin, so inn sees
the integrator's impedance while its level is exact. q and qb carry the extracted dac's
driver inputs (6.4 and 5.6 fF at tt) plus the top's wires (14 and 12 fF). Each run starts
from the operating point with the clock low and clr = 1.

- `model/decks/cmp.sp` prints the model's comparator parameters: vos_v and the delay
  tables tq_rise_s_* and tq_fall_s_*. The overdrive d = vref - vout alternates in sign on
  clocks 2 to 11 at 1, 3, 10, 30 and 100 mV. From clock 12, d searches the trip point
  (d falls after a 1 and rises after a 0, by 1 mV x 0.6^j), and vos_v is minus the middle
  of the narrowest bracket.
- `benches/cmp_offset.sp` is the same search with one mismatch draw a run, starting at
  32 mV steps. It prints cmp_offset_mv, the trip point of vout against vref, and carries
  the project row comparator_offset of signoff/alacount.toml.
- `model/decks/noise.sp` is the noise estimate below. It uses the integrator and the dac
  with q = 1, and no comparator.

The model decks are run by model/params.py inside the model's command bench. The figures
below come from a scratch command bench that ran cmp.sp and noise.sp the same way through
`signoff sim`, with the sign-off's header and cells at each corner.

## Figures (schematic)

| figure | target | ss 1.62 V -40 C | tt 1.8 V 27 C | ff 1.98 V 85 C | bench |
|---|---|---|---|---|---|
| decision, clk 50 % -> q 50 %, 1 mV overdrive (q rise / q fall) | <= 5 ns at ss_cold | 1.36 / 1.18 ns | 0.71 / 0.70 ns | 0.56 / 0.55 ns | cmp_delay |
| slowest decision, inputs anywhere in 0.55 to 1.25 V | - | 1.38 ns | 0.72 ns | 0.56 ns | cmp_range |
| wrong decisions (16 cases over the input range) | 0 | 0 | 0 | 0 | cmp_range |
| kickback on vref (100 ohm source) | <= 10 mV | 1.96 mV | 2.02 mV | 1.94 mV | cmp_range (cmp_delay: 1.34 / 1.49 / 1.60) |
| kickback on vout (20 kohm // 5 pF) | <= 10 mV | 0.69 mV | 0.74 mV | 0.79 mV | cmp_range (cmp_delay: 0.43 / 0.48 / 0.53) |
| average avdd current, 10 MHz, q toggling every clock | <= 15 uA | 1.26 uA | 1.45 uA | 2.32 uA | cmp_delay |
| average avdd current, full-range inputs | <= 15 uA | 1.27 uA | 1.46 uA | 2.34 uA | cmp_range |
| static avdd current, clk held low / high | no static current | 0.59 / 0.03 nA | 3.5 / 3.7 nA | 457 / 624 nA (leakage) | cmp_delay |
| systematic offset (trip point of vref - vout) | - | +0.65 mV | +0.75 mV | +0.55 mV | cmp_offset |
| hysteresis | - | 0 (0.1 mV step) | 0 | 0 | cmp_offset |
| q edges over 62 clocks near threshold / largest glitch | 2 / - | 2 / 0.11 mV | 2 / 0.17 mV | 2 / 0.22 mV | cmp_offset |
| clear: q 15 ns after clr rises; q, qb under clr at +10 mV | q = 0, qb = 1 | yes | yes | yes | cmp_delay |

## Offset

The random offset comes from 40 mismatch draws at tt through the schematic StrongARM and
latch, with the extracted OTA and test branch around them (`signoff sim
signoff/alacount.toml cmp_offset --corner tt`, row comparator_offset). The trip point of
vout against vref has a mean of -0.22 mV and a sigma of 11.6 mV, with draws from -29.6 to
+21.7 mV. Mean +- 3 sigma is -35.0 to +34.6 mV, against the row's +-50 mV. A 40-draw sigma
is itself uncertain by about 11%.

| figure | value | view, run |
|---|---|---|
| mean of cmp_offset_mv | -0.22 mV | schematic comparator; signoff sim, cmp_offset, 40 draws at tt |
| sigma | 11.6 mV | same run |
| least / greatest draw | -29.6 / +21.7 mV | same run |
| mean - 3 sigma / mean + 3 sigma | -35.0 / +34.6 mV | same run; row limit -50 / +50 mV |

The offset moves vout's band (0.65 to 1.15 V) and not the count. The OTA's swing (0.55 to
1.2 V at ss_cold) leaves 50 mV above the band and 100 mV below it, so the row holds mean
+- 3 sigma within +-50 mV.

The systematic offset depends on what loads vref and vout. In the block benches vref has
only 10 fF behind its 100 ohm while vout sits on 5 pF. The input pair's gate charge at the
tail's turn-on then dips vref by about 1 mV, and the trip point sits at vref - vout = +0.55
to +0.75 mV. In the top's surroundings vref also carries the OTA's input pair, and vout
has far less capacitance than 5 pF at the kickback's speed. Both kick by similar amounts
(1.0 to 1.3 mV on the vref pin, 1.4 to 1.8 mV on vout, cmp.sp), and the threshold moves
to within 30 uV of vref at tt and ss_cold. At ff_hot it sits 0.38 mV above vref.

| figure (cmp.sp, top's surroundings, no mismatch) | ss_cold | tt | ff_hot |
|---|---|---|---|
| vos_v: q = 1 when vout < vref + vos_v | -0.028 mV | +0.004 mV | +0.378 mV |
| kickback, vref pin / vout | 1.05 / 1.36 mV | 1.17 / 1.58 mV | 1.27 / 1.77 mV |

## Delay against overdrive (design-review case)

The delay tables on this page were measured before the reset input's second inverter
became 0.42/1. With it the reset edge (q falling, qb rising) comes 0.16 / 0.20 / 0.14 ns
later at tt / ss_cold / ff_hot, and the set edge is unchanged within 1 ps (the latch driving
the extracted dac as in model/decks/dacpulse.sp, a scratch copy through `signoff sim`,
2026-12-21). So the q fall and qb rise columns below now read that much longer, and q's fall
lags its rise by about that delay on purpose. The model takes the latch's own delays from the
loop-DAC deck at each run, so it follows. cmp_delay was not run again.

The bench is `cmp_delay.sp`, with vout moving and vref fixed as in the top. The
overdrive is vref - vout, and all delays are measured from the clock edge at 50 %. q
rises (and qb falls) for a positive overdrive, which turns the DAC on. q falls (and qb
rises) for a negative overdrive, which turns the DAC off. The difference column is the
q rise delay at +x minus the q fall delay at -x. At 10 fC per ns, 0.05 ns is 0.5 fC per
DAC pulse.

ss 1.62 V -40 C:

| overdrive | q rise | q fall | q rise - q fall | qb fall | qb rise | qb fall - qb rise |
|---|---|---|---|---|---|---|
| 1 mV | 1.358 ns | 1.177 ns | +0.181 ns | 1.346 | 1.112 | +0.234 |
| 3 mV | 1.079 | 1.081 | -0.002 | 1.068 | 1.016 | +0.052 |
| 10 mV | 0.957 | 0.991 | -0.034 | 0.945 | 0.926 | +0.019 |
| 30 mV | 0.909 | 0.933 | -0.024 | 0.898 | 0.868 | +0.030 |
| 100 mV | 0.894 | 0.882 | +0.012 | 0.883 | 0.818 | +0.065 |
| 150 mV | 0.889 | 0.863 | +0.026 | 0.878 | 0.799 | +0.079 |

tt 1.8 V 27 C:

| overdrive | q rise | q fall | q rise - q fall | qb fall | qb rise | qb fall - qb rise |
|---|---|---|---|---|---|---|
| 1 mV | 0.709 ns | 0.698 ns | +0.011 ns | 0.708 | 0.646 | +0.062 |
| 3 mV | 0.645 | 0.675 | -0.030 | 0.643 | 0.623 | +0.020 |
| 10 mV | 0.607 | 0.645 | -0.038 | 0.606 | 0.593 | +0.013 |
| 30 mV | 0.582 | 0.613 | -0.031 | 0.581 | 0.560 | +0.021 |
| 100 mV | 0.567 | 0.574 | -0.007 | 0.567 | 0.522 | +0.045 |
| 150 mV | 0.562 | 0.560 | +0.002 | 0.561 | 0.507 | +0.054 |

ff 1.98 V 85 C (same bench): q rise - q fall is within +-0.03 ns at every overdrive
(0.555 / 0.545 ns at 1 mV, 0.451 / 0.421 ns at 150 mV).

Reading of these figures:
- At 3 to 150 mV, the rise and fall delays of q agree within 0.04 ns at every corner,
  which is 0.4 fC per DAC pulse.
- The q/qb crossing is within 0.065 ns. q rises 0 to 0.02 ns after qb falls, and q falls
  0.05 to 0.065 ns after qb rises.
- The larger differences at 1 mV (0.18 ns for q and 0.23 ns for qb at ss_cold) come from
  the +0.65 mV kickback offset. The two signs are not equally far from the trip point
  (about 0.35 against 1.65 mV).
- In a DAC on/off pair, the error is the on delay at the first decision's overdrive minus
  the off delay at the later one. Over 1 to 150 mV this spreads by at most 0.47 ns at
  ss_cold (1.358 against 0.882 ns), or about 5 fC, if the on-event happens at 1 mV and
  the off-event at 100 mV or more. This is the StrongARM's own dependence on overdrive
  (regeneration time), not a rise/fall mismatch. Typical in-loop overdrives are tens of
  mV, where the spread is under 0.1 ns. Whether the 4 fC per-pulse budget holds on
  average is a question for the loop/model, see Open problems.

## Model parameters

The real-number model takes the comparator's threshold, its delay tables and a noise
charge from model/decks/cmp.sp and model/decks/noise.sp, run at the model's own corner.
The figures here come from the schematic comparator with the extracted OTA, test branch
and dac around it, through a scratch command bench under `signoff sim` at each corner.

Delay from clk 50 % at the comparator's pin to q 50 %, in ns. q rises when vout is below
vref by the overdrive (DAC on) and falls when vout is above it (DAC off). The overdrive is
taken from vref, not from the trip point, as the model uses it.

| overdrive | tt rise | tt fall | ss_cold rise | ss_cold fall | ff_hot rise | ff_hot fall |
|---|---|---|---|---|---|---|
| 1 mV | 0.632 | 0.683 | 1.156 | 1.211 | 0.474 | 0.534 |
| 3 mV | 0.601 | 0.651 | 1.006 | 1.064 | 0.458 | 0.507 |
| 10 mV | 0.570 | 0.618 | 0.907 | 0.963 | 0.437 | 0.479 |
| 30 mV | 0.547 | 0.585 | 0.861 | 0.901 | 0.420 | 0.452 |
| 100 mV | 0.532 | 0.546 | 0.846 | 0.850 | 0.404 | 0.412 |

The table comes from the earlier loads of 20 and 18 fF. The top's DAC feed-forward switches
(2.3 fF of gate each) and their wires raised them to 27 and 24 fF in benches/comparator.inc.
cmp.sp in the conv runs with these loads (`signoff sim signoff/alacount.toml conv --corner
tt,ss_cold --at iin=5u,9u -j 3`, 2026-12-21) reads every delay about 10 ps longer at tt and
12 to 17 ps longer at ss_cold (0.643 / 0.693 ns at 1 mV and 0.543 / 0.556 ns at 100 mV at
tt), with the rise against fall difference within 6 ps of the table; ff_hot was not run
again.

With the top's lighter loads (20 and 18 fF in place of 40 and 30 fF) the skewed buffers
leave q's fall 0.04 to 0.06 ns behind its rise from 1 to 10 mV at every corner. A DAC pulse
whose edges both come at such overdrives is that much longer, about 0.5 fC at 10 uA. Inside
the dac the steering gates cross 50 % 89 / 137 / 58 ps after q (tt / ss_cold / ff_hot),
within 10 ps of each other on the two edges, so q at 50 % times both DAC edges. With the
dac cell itself in place of its measured input capacitance every delay moved by 3 ps or
less. Plain ngspice, without the sign-off's HSPICE compatibility mode, gives the ff_hot
rise delays 15 ps longer, and the other figures within 6 ps.

The noise charge is an estimate from .noise, not a transient with noise. noise.sp takes
the noise density at vout with the DAC on (q = 1) and its real neighbours, and turns it
into the rms charge that one clock period adds at sum: Cint times the rms change of vout
over 100 ns, integrated from 1 kHz to 1 GHz. The comparator's own noise is not in it.

| figure (noise.sp) | ss_cold | tt | ff_hot |
|---|---|---|---|
| qnoise_c, DAC on | 1.06 fC | 1.005 fC | 1.045 fC |
| share of the variance above 10 MHz | 0.75 | 0.40 | 0.30 |

A copy of the deck with the DAC on dump (q = 0) and no input current gives 0.95 fC at tt,
so the DAC adds about 0.34 fC in quadrature. The sensor's 100 Mohm alone gives
sqrt(4kT/R x T/2) = 2.9 aC. The rest comes from the OTA, its bias and the vref pin's
100 ohm, which the deck does not split. Against the 1 pC quantum this is 0.1%. The deck also
checks that a res_high_po resistor makes the thermal noise of an ideal resistor of the
same value (ratio 1.000 at every corner).

cmp.sp took 13 to 17 s a corner and noise.sp 5 to 6 s, two runs at a time on a shared
machine. The 40 draws of cmp_offset took 4 min 41 s with two at a time, about 13.5 s of
CPU a draw.

## What was not run

- Mismatch: 40 draws at tt only, and only of the offset.
- No transient noise, and no noise of the comparator itself.
- No sf/fs corners.
- Only the three listed corners.
- The block benches keep their 40 and 30 fF loads. The model decks use the dac's measured
  input capacitance, and one run with the dac cell itself in its place.
- No internal wire loads inside the cells.
- No whole-channel run.
- `cmp_delay.sp` with `side=1` (overdrive on vref) was not run after the final sizing.
  It was run on the earlier nfet_01v8 W 2 version (see Design failures).

## Design failures

1. **Hysteresis and offset of several mV.**
   - What failed: in the first cut, the StrongARM outputs drove the NAND latch gates
     directly. q never turned on at +1 or +3 mV, and it did not turn on at +6.5 mV on a
     staircase with q = 0.
   - Cause: the gate capacitance of the latch inputs depends on the latch state. On the
     q = 0 side, the set nfet has its channel formed at 0 V. On the other side, the
     reset nfet's source floats near avdd - Vth. So outn carried more load than outp,
     and the comparator favoured the state it already held.
   - Fix: two identical inverters in front of each latch input. After the fix there is no
     hysteresis at the 0.1 mV step, and the residual offset is +0.55 to +0.75 mV.
2. **Kickback offset from the 100 ohm vref source.**
   - What failed: with an input pair of nfet_01v8 4/0.3, the trip point sat at +0.95 mV,
     against -0.05 mV with a 0.01 ohm vref source.
   - Cause: the gate charge drawn when the tail turns on passes through the 100 ohm on the
     vref side only.
   - Fix: a smaller pair, W 2 L 0.3 (+0.35 mV with nfet_01v8, +0.55 to +0.75 mV with the
     final lvt pair). The cost is a larger random offset, which only moves the band.
3. **Rise/fall delay mismatch that grows with overdrive.**
   - What failed: with nfet_01v8 inputs and vout moving, the q rise delay exceeded the
     fall delay by 0.13 ns (tt) and 0.27 ns (ss_cold) at 150 mV.
   - Cause: when vout is above vref, the input pair's common mode rises and the fall
     decision speeds up. With only about 0.25 V of overdrive voltage at ss_cold, the delay
     depends strongly on the common mode. A smaller tail did not help (0.31 ns).
   - Fix: an nfet_01v8_lvt input pair, which brought the difference to 0.05 / 0.10 ns.
     Skewed first buffer stages then centred it to within +-0.04 ns.
4. **Bench scripting.** `>` and `<` inside ngspice `.control` `let` and `if` statements are
   taken as file redirection, so a check silently compared the wrong values and wrote a
   file. The benches now use `gt`, `lt` and `ne`.

## Open problems

- The per-pulse charge error that depends on overdrive reaches the loop through the
  model's delay tables. Whether the 4 fC budget holds on average is for the model's INL
  row to show.
- The cmp.sp set-up leaves out the dac's dump current through the vref pin's 100 ohm,
  which moves vref by about 1 mV with q. The OTA carries the step into sum and vout, so it
  reaches the comparator mostly as common mode; how much is left at the next decision was
  not measured.
- Leakage at ff 85 C is 0.46 to 0.62 uA with the clock stopped, mostly from the lvt pair
  and the buffers. This is within the 15 uA budget but not zero.
- The failures above are recorded in doc/design-notes.md.
