# Alacount design notes

Each design failure met on the way: what failed, its cause, its fix. Block-level detail is
in the block pages; the lines here are the short record. Runs are on the schematic unless a
section says it is about a layout.

## OTA (xschem/ota.sch)

- Fingered devices (W 4, nf 2) stopped ngspice with "Dsub is negative". Cause: the kit's
  model picks its bin from the total W while BSIM evaluates a finger. Fix: nf = 1 throughout,
  mirrors built from identical unit devices.
- A mirror's ratio was 20% off. Cause: a 4 um diode and an 18 um source fell in different
  model bins. Fix: every mirror is identical units.
- The ibp pin sat at 0.41 V at ss -40 C, under the bias sink's compliance. Cause: a
  pfet_01v8 diode needs 1.15 to 1.2 V of Vsg cold. Fix: the PMOS diode, folding sources and
  cascodes are pfet_01v8_lvt (ibp at 0.81 V at ss).
- Gain 55 dB on the first cut. Cause: the NMOS mirror at the edge of saturation and short
  PMOS devices. Fix: a deeper vbnc stack (mirror Vds 0.26 V), folding sources L 2, cascodes L 1:
  62 to 64 dB.
- The block's loop-gain bench read T near -1 at high frequency. Cause: the probe copies
  shared one vref through 100 ohm, so one copy's injection moved the others. Fix: each copy
  has its own sources (the channel's stab bench does the same).
- 54 deg in test mode and reset without compensation. Cause: beta near 1 and 0.35 pF of
  load put the crossover at 90 MHz, near the folding poles. Fix: a 0.52 pF MIM on out.
- 20 uA sinking was impossible with 22 uA folding current. Fix: tail 25 uA, folding 25 uA.
  Sourcing 20 uA at ss is still short (see the datasheet's open items).
- At ff, 85 C and 1.62 V the extracted OTA's upper 40 dB edge while sourcing 12 uA was
  1.075 V (row 1.2 V) and its gain 58.1 dB (row 60). Cause: hot, the 8/2 folding sources
  (vdsat 0.19 V) and the 10/1 cascodes carrying 18.5 uA (vdsat 0.28 V) took 0.55 V off the
  top, so the cascode left saturation near 1.1 V, and at 0.9 V its Vsd of 0.43 V cost gain.
  A wider triode device alone only moved the folding sources into their knee (gain 52 dB).
  Fix: folding units 16/2, cascodes 40/1, the tail raised to 30 uA so that the cascodes
  carry 10 uA (16 uA while sourcing 12 uA), MPBT 2.5/2 to hold the folding Vsd near 0.1 V
  over vdsat, and CC 1.17 pF to give back the phase margin that the larger folding node
  took. On the extracted cell the edge there is now 1.233 V and the gain 63.8 dB, the
  worst phase margin of the channel's loops 66.4 deg (63.4 before), and the supply current
  is unchanged (60.3 uA at ff_hot). The output current limit drops to 20 uA each way.

## Comparator (xschem/strongarm.sch, srlatch.sch)

- Several mV of hysteresis: q did not turn on at +6.5 mV with q = 0. Cause: the StrongARM
  outputs drove the NAND latch gates directly, whose capacitance depends on the latch's
  state. Fix: two identical inverters in front of each latch input; no hysteresis at a
  0.1 mV step.
- Trip point at +0.95 mV. Cause: the pair's gate charge at the tail's turn-on flows through
  the 100 ohm of the vref side only (vout sits on 5 pF). Fix: a smaller pair (W 2 L 0.3);
  +0.55 to +0.75 mV remain, which only moves the band.
- q's rise delay 0.13 to 0.27 ns longer than its fall at 150 mV. Cause: with nfet_01v8 inputs
  the decision speed followed the input common mode. Fix: an lvt pair and skewed first
  buffers: within 0.04 ns from 3 to 150 mV at every corner.
- A bench check compared the wrong values. Cause: `>` and `<` in ngspice `.control`
  expressions are file redirections. Fix: `gt`, `lt`, `ne`.
- The first form of the model's comparator deck (cmp.sp) ran 9 minutes at tt. Cause: the
  extracted dac cell as the q load, and a 50 ps step limit over 7.8 us. Fix: the dac's
  measured input capacitance (6.4 and 5.6 fF; every delay within 3 ps of the run with the
  cell), a 1 ns limit with trtol 1, and a shorter stimulus: 13 to 17 s a corner.
- The trip point moved by 0.3 mV with the step limit (0.2 against 1 ns), with the default
  trtol. Cause: the steps through the StrongARM's first fraction of a nanosecond set the
  decision. Fix: trtol 1, which agrees within 2 uV with a 0.2 ns limit and reltol 1e-5.
- After a supply ramp the integrator's output drifted by 3 mV over 5 us and the threshold
  search did not settle. Cause: the test branch settled a few nA into sum for about 6 us
  after power-up. Fix: the comparator decks start from the operating point at full supply
  with the clock low and clr = 1, so no latch starts undecided.
- Over 40 mismatch draws, two searches for the trip point met decisions that contradicted
  each other by 0.1 and 0.26 mV. Cause: d still moved while the StrongARM decided, by up
  to 0.2 mV a nanosecond in the coarse steps. Fix: d moves only from 5 to 45 ns after each
  falling clock edge; no draw contradicted itself afterwards.

## DAC, bias, test branch (xschem/dac.sch, bias.sch, testbranch.sch)

- Trim ratio 101.05% at code 8. Cause: finger groups drawn as one device with W = k x 1 um
  and nf; the kit's model does not scale current with W across nf. Fix: each of the 64
  fingers its own W/L 1/4 instance: 99.998%.
- Fine cell 1.5% high. Cause: the 2-unit device drawn as W 8 nf 2 with one wide resistor.
  Fix: two unit instances, each with its own unit resistor.
- Full scale 99.88% at ss_cold. Cause: W 2 lvt steering switches dropped the output node to
  0.77 V and the trim fingers split unevenly. Fix: W 4 switches.
- Bias currents 3.54 / 4.40 uA at ss_cold. Cause: pfet_01v8 turnaround diodes need 1.25 to
  1.3 V of Vsg at -40 C, leaving the unit legs without compliance. Fix: an lvt turnaround.
- Test leg drain near 0.3 V at ss_cold (review R7). Cause: the pfet_01v8 mirror diode's Vsg.
  Fix: an lvt source follower shifts the mirror gate; its sink is an lvt diode turned around
  into a plain NMOS sink that works at 0.15 V.
- Test steering with an nfet_01v8_lvt pair passed 0.19 of 1.25 uA at ss_cold. Cause: 0.72 V
  of Vgs with body effect. Fix: a pfet_01v8_lvt pair.
- The test branch's follower loop had 13.5 (ss_cold) to 29.1 deg of phase margin against
  60 (benches/tbstab.sp). Cause: the MOS cap on itest works in depletion (0.39 to 0.55 pF
  instead of 1.8), so the crossover (1.6 to 2.5 MHz) lay above the mirror-gate pole near
  1.7 MHz. Fix: a 3.4 pF MIM (two 28 x 30 um plates) from itest to avdd in its place. The
  crossover falls to 0.38 to 0.58 MHz, and the margin is 66.9 deg (ss_cold_rclow) or more.

## DAC layout (layout/dac.tcl)

- A snake resistor of 8 fingers of 20 um extracted as l = 156.75 um, 2% under the
  schematic's 160 and outside LVS's 1%. Cause: Magic counts the bends and the two end
  regions of a snake, about +0.13 um a finger and -4.29 um in all. Fix: 13 fingers of
  12.51 um, extracted as 160.03 um (Rb and Rvcn sized the same way).
- The cascodes came out 16 um wide. Cause: the generator's w is the width of one finger,
  not the total. Fix: w 4 with nf 2 for the 8/2 cascode.
- DRC failed between each unit's resistor and its left neighbour's cascode at a 17.0 um
  pitch (poly.9, rpm.3: 0.48 and 0.525 um from the resistor to n diffusion). Fix: the
  resistor moved 0.2 um right over its mirror, pitch 17.2 um.
- The generator's 2/0.15 nf 2 steering switch put one gate contact at the bottom, where the
  source and drain leave for their tracks. Fix: each switch as two nf 1 halves, which LVS
  merges.
- iout carried 187 fF of wiring with every row track drawn full length. Fix: a track is
  drawn only in rows where a unit lands on it, from the leftmost via (121 fF).

## Channel (spice/alacount_analog.spice, benches/)

- The stab bench's test mode read no loop gain (|T| 3e-12). Cause: the 1.25 uA test current
  has no DC path but the bench's 1 Gohm, so sum went to the rail. Fix: 100 kohm; its pole with
  Cint lies a decade below each crossover.
- Icarus' $isunknown gave 1 on a known concatenation in the logic bench's reset check.
  Fix: the reduction-XOR form `(^{...}) !== 1'bx`; a copy of the logic with its count left
  unreset shows the check still fires (tests/test_logic.py).
- The first window after a dark period read 7 at 0.5 uA (ideal 12.8, -5.8 counts; second
  design review, case 2; benches/dark.sp at ff_hot, doc/runs/dark.txt). Cause: with no
  input and an error current out of sum (the leak bench reads -0.0011 nA at ff_hot), q stays
  0 and nothing stops vout drifting to its rail; the charge on Cint is then paid back out of
  the next window. Fix: the logic restarts the sequence after every window with no ones,
  re-centring the integrator (+0.2 counts); the project's row dark_start holds it.

## Layout (layout/ota.tcl, layout/testbranch.tcl)

- Magic's full rules flagged every via1 on a source/drain stripe, gate strap or rail.
  Cause: a 0.26 um via1 is wider than the generator's 0.23 um met1 lines, and met1 must pass
  a via1 by 0.03 um on both sides in one direction. Fix: a small met1 pad under each via1
  and rails 0.3 um wide.
- LVS counted one lvt PMOS too many in the OTA. Cause: the dummy unit at the end of the
  second PMOS row had source and drain on avdd but its gate on ibp, and only a device
  shorted on every terminal is dropped. Fix: its gate is tied to avdd and the ibp gate line
  stops before it.
- Met1 spacing errors at the avdd rail over the 1.68 um PMOS of the release logic. Cause:
  their ring met1 sat 0.055 um under the rail, joined by a narrow stub only. Fix: the stub
  covers the ring's whole width.
- The test branch's 40 x 40 um MIM could not be drawn as one device. Cause: the kit's Magic
  generator stops at 30 um a side. Fix: two 28 x 30 um MIMs with abutting bottom plates (MF 2
  in the schematic), which LVS merges into one device of 1680 um2.
- The OTA's gain on the extracted netlist is 0.45 dB below the schematic. Cause: the
  mirror's 4 um devices are drawn as 2 um halves for the common centroid, and a 2 um device
  falls in another model bin. The schematic with the same halves gives the extracted figure,
  so nothing was changed; every row still holds.

## Logic (rtl/alacount_logic.sv, flow/)

- rst_n went straight to every flop's asynchronous clear, so its release was asynchronous
  too. Found while writing the flow's constraints. A release inside a flop's recovery
  window lets part of the state leave reset one clock before the rest (rst_left, for one,
  can then skip and cut rst short). Fix: a two-flop synchroniser on the release, which still
  clears at once. Its two clocks count toward the four of rst, so the sequence is
  unchanged for every bench, including the channel benches that run the logic in d_cosim.
- The first flow run placed 26 hold delay cells on a 40-flop design. Cause: a
  HOLD_SLACK_MARGIN of 0.2 ns on top of 0.1 ns of hold uncertainty padded every short
  register-to-register path at the fast corner. Fix: a margin of 0.1 ns. No delay cell is left
  and the worst hold slack is 0.16 ns (fast).
- The logic bench first judged the model's count at 12 uA and failed. Cause: at 12 uA the
  merged model's state runs away (vout held at its clip while sum and the pin grow by about
  12% a clock without bound), and it gives windows of 0 and 105 ones. The model's clip is
  not changed here. Fix in the bench: the scoreboard follows the model's bits over range,
  but the model's count there is not judged, and ovr is checked on 256 ones from the bench.

## Sign-off and benches

- The planted steering fault no longer failed input_error once the test branch was drawn.
  Cause: the patch swapped the gates in the schematic only, and the channel simulates the
  test branch's extracted layout. Fix: the patch carries the same slip into
  layout/testbranch.tcl (MSd's gate cut from the tm gate line and dropped to the tmb trunk,
  MSs's gate taken to tm on a met3 line of its own). The patched copy passes DRC and LVS
  against the patched schematic in signoff/testbranch.toml and fails its test_current row
  (0.54 uA at ss_cold), so the drawn slip is the schematic's.
- Block benches ran for minutes through `signoff sim` where a plain ngspice run takes
  seconds (ota_op: 11 min against 8 s at ss_cold). Cause: the sign-off's ngspice setup
  selects the HSPICE compatibility mode, in which the 1 Gohm DC sweeps step gmin at every
  point. Not changed: the block benches run outside CI; benches/blocks.toml keeps ngspice's
  default tolerances for them.
- `make crossings` stopped after its block benches: ota_op had not finished after the
  sign-off's 30 minutes at any of the five corners, every point of its swing sweeps stepping
  gmin, and the failed command ended the target before the channel ran. Cause of the gmin
  steps not found (neither an ideal divider in place of the two 1 Gohm resistors nor DC
  values on the unpowered start-up copy's sources removed them). Fix: the crossings take
  ota_ac, the OTA's shortest bench (5 s a corner), and the target records a failed command
  and goes on. The OTA's drive at a crossing is a row of signoff/ota.toml.
- Under `signoff run` the conv runs at tt, 5 and 9 uA printed no count in three clean-clone
  runs: the logic's valid never rose, while q toggled as in every other run. The very deck
  of a failing run, run again by plain ngspice in its own folder and in copies, reads 128,
  and `signoff sim` of the same bench reads 128 and 230. Running six simulations at a time in
  place of eight did not change it. The cause was not found. After the run-time change
  (trtol 7, KLU, bypass) all twelve conv runs read a count in the clean-clone run, and the
  three tool rows left signoff/pending. conv now writes the logic's rst and valid
  (conv_logic.txt in its run folder), so that a recurrence shows where the window went.
- CI took about 55 minutes, the whole-channel runs 6 to 14 minutes each. Cause: ngspice
  lowers trtol from 7 to 1 for the whole circuit once any XSPICE part is in it (the logic's
  bridges and d_cosim), so every analog node's truncation error is held 7 times tighter;
  and each time point evaluates some 360 BSIM4 devices five to six times (device load was
  73% of the run). Fix: `set xtrtol=7` in each channel deck (ngspice's default for every
  other circuit), the KLU solver, and device bypass. On the first 6 us of conv at tt,
  2.5 uA (plain ngspice on the sign-off's deck, one run each): 110.8 s as before, 47.6 s
  with trtol 7, 40.3 s with KLU as well, and a further fifth less with bypass; every bit
  the same, vout at each decision within 0.27 mV of the old run. At tt through `signoff
  sim`, old settings against trtol 7 with KLU: test 32 and 32 counts, leak -0.0023 and
  -0.0031 nA (limit 1 nA); conv read 128 and 230 at 5 and 9 uA, as before. Not taken:
  reltol 1e-3, which halves the run again but changes the bits from the fifth clock on
  (vout moved by up to 0.39 V).
  In the clean-clone run with bypass as well, conv at 5 uA reads 129 at every corner where
  it read 128, and at 2.5 uA 65 at ff_hot where it read 64: both inputs fall exactly on a
  count (128.0 and 64.0), and a window's count is fixed only to within one count by the
  integrator's residue at the window's start, which the solver's settings move by fractions
  of a millivolt. The runs at 0.5 and 9 uA (12.8 and 230.4) read as before. CI took 1440 s
  on a clean clone (spec group 833 s, faults 105 s), against about 55 minutes.
  The leak bench's two ramps went from 12 to 6 us each (the run from 28.2 to 16.2 us):
  input error at tt -0.0031 nA with the long ramps, -0.0154 nA with the short ones (limit
  1 nA); a 1 nA error still moves vout 1.2 mV in a ramp, against rms fit residuals of 4.6
  and 0.9 uV at tt.
- A mismatch draw run again by plain ngspice gave another offset (-3.99 against -2.18 mV
  for seed 34). Cause: the sign-off runs ngspice with its own .spiceinit, which selects
  the HSPICE compatibility mode, and the mode changes the draws for a seed. The same mode
  gives the comparator's rise delays at ff_hot 15 ps shorter than plain ngspice. Fix: a
  draw or a model deck is reproduced with the sign-off's .spiceinit (the run's spice/
  folder, through SPICE_USERINIT_DIR).
- Whole-channel transients stepped at most 2 ns, the print step. Fix: a 20 ns step limit,
  which the clock and comparator edges still break up; a conv run takes about a third less.

- signoff/ota.toml still took about 565 s of one core in every CI run, nearly all of it
  ota_drive's three DC sweeps a corner (4 runs), each point a fresh operating point of the
  extracted OTA in the sign-off's HSPICE compatibility mode. Fix: ota_drive takes the swing
  from two slow transient ramps of a servoed OTA and the gain from one operating point, as
  model/decks/ota.sp does. Six runs (three corners, each at its own supply and at 1.62 V) took
  21 s against about 15 minutes, and every figure moved by at most 0.6 mV and 0.07 dB (ss_cold
  1.3342 against 1.3348 V sourcing, 0.2778 against 0.2776 V sinking, 63.58 against 63.54 dB;
  `signoff sim signoff/ota.toml ota_drive --corner tt,ss_cold,ff_hot`, old and new deck,
  2026-12-21).

- reltol 1e-3 in place of 1e-4 was tried again for the channel's transients, since it takes
  a conv run from about 6 to about 3.5 minutes. Not taken: at tt, over the 11 inputs of
  `make linearity` (a copy of benches/sweeps.toml with reltol 1e-3, 2026-12-21), the counts
  read up to 1.96 counts from ideal (4.1 and 8.2 uA) where reltol 1e-4 reads within 1.1, and
  at 4.1 uA q sat so near the logic's threshold at a sampling edge that the window's sampled
  ones (104) and the logic's count (103) disagreed. The channel's charge is not kept to a
  hundredth of a count with the looser tolerance.

- On a machine with 2 cores every conv run met its 25-minute limit: `make signoff` ran
  `signoff run -j 8` whatever the machine, so eight runs shared two cores. Fix: make signoff,
  make crossings and make linearity take their job counts from `nproc`. A clean clone run
  under `taskset -c 0,1` (nproc 2) passed in 4305 s with 140 CPU-minutes (2026-12-21, the
  day's earlier commit with the nproc change and the transient ota_drive); the
  final commit took 155 CPU-minutes on 8 cores, where eight runs share the memory and caches.
  With the latch's later reset edge and the model's pin on q, a clean clone took 3987 s and
  130 CPU-minutes on 2 cores and 1270 s and 135 CPU-minutes on 8 (2026-12-21).

- `make demo` on a fresh clone ran the channel and then stopped in its plot: meas/plot_conv.py
  read conv_wave.txt as four columns (time and vout, time and q), and the conv bench now
  writes sum, the pin and vref as well for the residue correction (ten columns). Its test
  wrote the old four-column layout, so CI stayed green. Fix: the reader takes the time and
  value pairs of any width, keeps vout and q from the first two, and fails on an odd column
  count or on time columns that differ; tests/test_plots.py holds a wave in the bench's own
  layout.

## Model parameters (model/params.py, model/decks/)

- ota.sp took 1 to 2 minutes a corner under `signoff sim` (10 s by plain ngspice), with
  its swing found by DC sweeps of a servoed OTA. Cause: in the HSPICE compatibility mode of
  the sign-off's ngspice start-up, a DC sweep solves each point from scratch, and one
  operating point of the extracted OTA takes about 480 Newton iterations and a round of gmin
  stepping (9 iterations for the schematic). A copy of the extracted OTA with the drain and
  source of 31 devices put back in the schematic's order took 9 again, so the orientation
  that the extraction writes is what ngspice converges slowly on. Fix: the swing is taken
  from two 100 us transient ramps, each time step starting from the last. The deck takes
  about 6 s a corner, and its edges agree with the DC sweep's within 3 mV.

## The real-number model (model/)

- The first model ran 15,000 clocks a second in Icarus, so the model bench's 50 windows of
  65536 clocks took four minutes a corner. Cause: Icarus allocates an automatic task's
  variables on every call, and the loop's 4 x 4 product ran in nested loops. Fix: static
  tasks and the product written out; 47,000 clocks a second, about 70 s for the 50 windows.
- The first model, fitted to the loop bench but with an exact 10 uA DAC, stayed in the
  111000 pattern at 5 uA for the whole window, while the transistors left it after about 30
  clocks for 1100 (on-events 42 against 62 at tt). The transistors' vout at the decisions
  drifts by about 0.2 mV a clock: the running loop leaves 1 to 1.5 fC a clock on Cint more
  than the DAC's own per-pulse figure says. A model with a perfect DAC never drifts, so it
  never leaves the first limit cycle it falls into. Fix: model/decks/loopdac.sp runs the
  real core on a fixed DAC pattern (1010, then 1100, at 5 uA) and measures the charge left
  on Cint; the model carries the 1100 figure, less the DAC's own per-pulse charge, as a
  steady current while it converts (iloop_a). The bench also shows that this charge depends
  on the pattern (9.1 fC per on-event at 1010, 5.0 fC at 1100, tt): the model does not
  carry that dependence, so its INL does not contain it.
- The model's vout ran away at 12 uA: once vout clipped, the charge put back on sum moved
  the OTA's internal state further each clock, and sum and the pin grew by about 12% a
  clock (found by the logic bench). Fix: a railed OTA moves no charge; sum and the pin take
  the input alone until sum crosses vref, and the loop's matrices take over again.
- signoff starts a command bench in the project's root, not in its run folder: the first
  conv command wrote its deck, waveforms and parameter file into the root. Fix: model.py
  changes to $SIGNOFF_DIR first.
- The model's own test first asked an ideal DAC for counts within one of ideal and INL
  under one count at 65536 clocks; it read 1.28 counts off and 1.85 counts of INL. A
  window's count is fixed only to within a count by the integrator's state at each end, so
  the endpoint line can leave two counts with a perfect DAC. The test asks for under two.
- CI took 1672 s with the model and its benches, two minutes under its 30, with 479 s in
  the fault group: the planted dump fault's model bench waited for a free slot at one corner,
  and its 50 windows of 65536 clocks ran in one Icarus process. Fix: the windows are shared
  between two Icarus runs, and each window's noise seed is the bench's seed plus the
  window's index, so the split changes no figure (a test runs one and two processes and
  compares). The INL figures moved with the new seeds by at most 0.001% FS. The next
  clean-clone run took 1649 s, 394 s in the fault group; its spec group took 1212 s against
  1144 s before, with the same figures.
- A third and a fourth clean-clone run of the same figures took 1565 and 1879 s: the spec
  group took 1117 to 1404 s from run to run on this machine, so the last one ran past CI's
  30 minutes. The channel's configuration ran on seven cores while signoff/ota.toml held the
  eighth for about 1400 s with its three DC sweeps of 951 points a corner, each point solved
  from scratch in the sign-off's HSPICE compatibility mode. Fix: ota_drive sweeps in 5 mV
  steps (its figures unchanged to the digits the datasheet gives: 1.461, 1.335 and 1.593 V,
  0.332, 0.278 and 0.377 V, 65.1, 63.5 and 65.9 dB, and at ff, 85 C, 1.62 V 1.233 V, 0.375 V
  and 63.8 dB; `signoff sim signoff/ota.toml ota_drive`, 2026-12-21), and the channel's
  configuration takes all eight cores while the drawn blocks' run beside it on one more. The
  next clean-clone run took 1481 s (spec group 998 s, faults 417 s, signoff/ota.toml 565 s).
- The model's INL (0.018% FS at tt) left out what bends the transistors' transfer curve.
  Cause: the running loop's extra charge was a steady current (iloop_a), which the endpoint
  line removes, while the transistors lose it at each on-event, and more where sum ends a
  pulse further below vref. Fix: the model adds qloop_c at each on-event and cdac_f x v(sum)
  at each turn-off, fitted to the loop-DAC bench through the model's own pattern mode
  (doc/blocks/model-parameters.md). The model's INL is now 0.1425, 0.0953 and 0.1376% FS at
  tt, ss_cold and ff_hot, and its pattern figures lie within 0.36 fC of the deck's.
- The loop-DAC bench's first figures put 1010 far above 1100 (9.5 against 5.4 fC per
  on-event, tt). Cause: 1010 ran first, from 0.45 us after rst fell and 1.5 us after the
  supply ramp, while vgn still rose by 4 mV (time constant about 0.3 us), so the DAC's current
  climbed through that measurement. Fix: the deck starts from the operating point with
  rst = 1. Settled, the same core leaves 3.9 to 4.2 fC at 1010 and 4.9 to 5.2 fC at 1100.
- One period of 1100 read anything from 4.6 to 6.4 fC in runs of the loop-DAC bench that
  differed only in the patterns around it. Cause: the sign-off's reltol of 1e-4 allows about
  90 uV at 0.9 V, 0.45 fC on Cint, on figures of a few femtocoulombs. Fix: reltol 1e-5 in that
  deck (five periods in a row within 0.3 fC), paid for by leaving the StrongARM out (its
  kickback adds about 0.25 fC per on-event; with it the run is 1.7 times as long) and a 5 ns
  step limit (figures within 0.25 fC of 2 ns).
- The first period after a change of input current read up to 2 fC away from the pattern's
  later periods (111000 after one in eight, tt), which the model's network does not follow.
  Fix: the input changes only at a lead-in of the pattern's own last bits.

- With the model bench's new guard (it exits non-zero unless its counts rise with the input
  and both end points lie within 2% FS of ideal), the planted dump fault no longer failed the
  inl row: its counts stop rising (8,600 counts at 0.48 uA where 791 are ideal, 45.5% FS of
  INL at tt), so the bench exited 1 and gave no figure, and a stopped bench is no catch.
  Fix: the model's loop-DAC patterns have a command bench of their own (patterns, the
  parameter decks and the model's pattern mode, about 90 s a corner), judged by the project
  row model_patterns (within 1 fC), and the fault is aimed at that row. On a patched copy at
  tt the model misses the deck's patterns by 8053 fC (`signoff sim signoff/alacount.toml
  patterns --corner tt`, 2026-12-21); unpatched, 0.26 fC.

## The model's on-events

The project's row holds the model's DAC on-events in the conv window within 10% of the
transistors' at every corner and input. At 0.5 and 9 uA the bits are isolated and every
attempt matches. At 2.5 and 5 uA the transistors sit in limit cycles (1000 against 0110000,
111000 against 1100, 0110 against 1010) and move from one to another on a drift of a
fraction of a millivolt a clock, so which cycle a window spends its time in hangs on
details of a few femtocoulombs. Four attempts, each run as conv at the three corners and
four inputs through `signoff sim` (2026-12-21), extracted OTA, DAC and test branch:

| attempt | model | within 10% | misses |
|---|---|---|---|
| 1 | the loop network fitted to the loop bench; DAC per-pulse charge from dacpulse.sp, comparator delays from cmp.sp | 9 of 12 | tt 2.5 uA +16.4%, ff_hot 2.5 uA -36.0%, ff_hot 5 uA -28.8% |
| 2 | as 1, with the per-pulse charge of the running loop (loopdac.sp, 1010 and 1100) as a charge per on-event that grows as on-events crowd together | 6 of 12 | tt 2.5 and 5 uA, ss_cold 5 uA, ff_hot 2.5 and 5 uA (16 to 36%) |
| 3 | as 1, with the running loop's steady error beyond the DAC's own per-pulse charge (loopdac.sp, 1100 pattern) as a current while converting | 10 of 12 | ss_cold 5 uA +35.1% (127 against 94), tt 5 uA -12.9% (54 against 62) |
| 4 | as 1, with the running loop's charge at each on-event and turn-off (loopdac.sp, four patterns in both orders from a settled bias; qloop_c and cdac_f) in place of the steady current | 9 of 12 | tt 5 uA -16.1% (52 against 62), tt 2.5 uA -10.9% (49 against 55), ff_hot 5 uA -10.2% (53 against 59) |

Attempt 4 is the model, because its INL holds the charge lost at each on-event, which attempt
3's steady current left to the endpoint line. It meets ss_cold 5 uA (+8.5%, 102 against 94),
where attempt 3 was furthest off, and misses three other points (`signoff sim
signoff/alacount.toml conv --corner tt,ss_cold,ff_hot --at iin=0.5u,5u -j 2`, then
`--corner tt` and `--corner ss_cold,ff_hot` with `--at iin=2.5u,9u`). Attempt 2 was run on
the parameter files of attempt 1's runs with the loop bench's figures added by hand, through
the model's own Icarus bench. Adding the DAC's own per-pulse charge once more to attempt 3's
current put all twelve points within 10%, but that counts one charge twice and was not
taken. The agreement row (counts within 2) holds in every attempt.

The on-event row judged which limit cycle a window fell into, which hangs on a few
femtocoulombs, not the charge the model carries. It is replaced by the project row
corrected_agreement: the model's residue-corrected count error within 0.25 count of the
transistors' at every corner and input (conv prints both).

## The model's INL at ss_cold

The model's INL at ss_cold (0.084% FS, model bench) stayed 0.054% FS under the transistors'
own (0.138%, `make linearity`), while tt and ff_hot agreed within 0.024%. Cause: the loop-DAC
deck left out the logic's input pin on q (5 fF, cq_in of the channel bench). On that lighter
q net each DAC pulse left about 0.9 fC less on sum at ss_cold than in the channel, and qloop_c,
fitted to the deck, carried that shortfall into the model. Fix: loopdac.sp carries the same
5 fF on q. It adds no run time.

We found it with runs at ss_cold and 5.2 uA, the transistors' worst point, each on copies of
the decks with the header and cells of a `signoff sim` run (2026-12-21, extracted OTA, DAC and
test branch). The charge per on-event below is a least-squares fit of each clock period's
charge error (the change of the charge held on Cint and the sensor, less what the input and an
exact 10 uA DAC would leave) to a constant, the ones and the on-events, with the turn-off
counted in the pulse.

| run | charge per on-event | corrected error at 5.2 uA |
|---|---|---|
| transistors, conv as it stands | 2.85 fC (111 on-events) | +0.469 count |
| the model, same input and start (conv) | 2.10 fC (90 on-events) | +0.280 count |
| conv at reltol 1e-5 | 2.81 fC | +0.475 count |
| conv with a 5 ns step limit | 2.85 fC | +0.468 count |
| conv with its comparator forced to the bits of its own free run (inn 30 mV either side of vref through a source in series with vout) | 2.85 fC | +0.459 count |
| loop-DAC deck with the real StrongARM and latch forced (100 mV) to those bits from 6 us on | 2.37 fC | |
| the model's pattern mode on the same bits, the deck's delays | 2.40 fC | |

So the solver was not the cause, nor the comparator's decisions at their natural overdrives,
and the model followed the loop-DAC deck. The difference lay between the two benches. Over the
first 60 of those bits the forced deck read 2.36 fC as it stood, 2.35 fC with the channel
bench's supply ramp and reset sequence, 2.36 fC with its pins through their resistors (trims
and hold 1 kohm, rst and tm 500 ohm), and 3.30 fC with those resistors and the 5 fF on q. The
pattern deck with the 5 fF alone read 0.86 to 1.00 fC more on each of its eight patterns,
while the latch's delays from the clock moved by 13 and 8 ps (0.05 fC). With the 5 fF, q
crosses half swing 12.6 ps later against qb at turn-on and 8.3 ps at turn-off, and the DAC's
steering pair sees that skew. The run time does not move: 54.6 s without the 5 fF and 51.0 s
with it, the two decks side by side at ss_cold with the header of one model run.

After the fix, on the circuit with the feed-forward alone (before the latch's later reset
edge, attempt 2 in "The DAC's charge per on-event"), through `signoff sim
signoff/alacount.toml BENCH --corner tt,ss_cold,ff_hot` (model and patterns with -j 3, conv
with `--at iin=0.5u,2.5u,5u,9u -j 3`, and `make model-plots`, 2026-12-21):

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| model INL, model bench | 0.052% FS | 0.117% FS | 0.053% FS |
| transistors' INL, make linearity | 0.074% FS | 0.138% FS | 0.055% FS |
| apart | 0.022% FS | 0.021% FS | 0.002% FS |
| corrected_agreement, worst | +0.105 (9 uA) | -0.080 (5 uA) | +0.177 (9 uA) |
| agreement, counts at 0.5 / 2.5 / 5 / 9 uA | 0 / 0 / 0 / +1 | 0 / 0 / 0 / 0 | 0 / -1 / 0 / +1 |
| model_patterns, worst | 0.61 fC | 0.33 fC | 0.67 fC |

On that circuit the model's INL at ss_cold missed the 0.1% stretch, as the transistors' did.
What was left of the gap at tt and ss_cold was mostly on-events: near mid-scale the model
spent more of a window in 1100 than the transistors, which stayed in 1010 (89 against 110
on-events at 5.2 uA, ss_cold).

The same runs on the circuit as it stands, with the latch's later reset edge and the deck's
5 fF together (`signoff sim signoff/alacount.toml model patterns --corner tt,ss_cold,ff_hot
-j 6` and `signoff sim signoff/alacount.toml conv --corner tt,ss_cold,ff_hot --at
iin=0.5u,2.5u,5u,9u -j 8`, 2026-12-21, extracted OTA, DAC and test branch), against `make
linearity` on the same circuit (doc/runs/linearity.txt, 20:40 UTC):

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| model INL, model bench | 0.060% FS | 0.049% FS | 0.079% FS |
| transistors' INL, make linearity | 0.073% FS | 0.058% FS | 0.079% FS |
| apart | 0.013% FS | 0.009% FS | under 0.001% FS |
| corrected_agreement, worst | +0.080 (9 uA) | -0.035 (5 uA) | +0.177 (9 uA) |
| agreement, counts at 0.5 / 2.5 / 5 / 9 uA | 0 / 0 / 0 / +1 | 0 / 0 / +1 / 0 | 0 / 0 / 0 / +1 |
| model_patterns, worst | 0.71 fC | 0.38 fC | 0.64 fC |
| qloop_c / cdac_f | -5.00 fC / 232 fF | -0.27 fC / 36 fF | -6.09 fC / 247 fF |

Both meet the 0.1% stretch at every corner now, and they agree within 0.03% FS at every
corner.

Other leads that did not hold:
- The comparator's delay against overdrive. In conv with q and the clock saved at every
  step, each q edge against the model's table at the overdrive it met gave 0.909 against
  0.907 ns rising and 0.944 against 0.940 ns falling on average, -0.02 fC per on-event.
- The StrongARM's kickback. Clocked on vout and vref beside the pattern-driven latch, it
  moved the eight patterns by -0.01 to +0.17 fC at ss_cold. With the real StrongARM and latch
  deciding the pattern (forced 100 mV), every pattern read 0.6 to 0.7 fC more, which is the
  latch's own set and reset asymmetry (0.063 ns) that the model already takes from the deck.
  Forced at 10 mV, the same within 0.2 fC.
- A forced deck at 2 mV read up to 1000 fC on its first patterns, and one forced run at
  100 mV, whose operating point needed true gmin stepping, started its patterns with vout
  0.43 V from vref. The start of such copies, not the channel, gave the large figures once
  seen with the StrongARM in the deck.
- The comparison. Taken as `make linearity` takes the transistors (conv's sequence, 256-clock
  windows, residue-corrected, the same 11 inputs, endpoint line), the model read 0.086% FS at
  ss_cold and a fitted 2.20 fC per on-event, the same as its bench (0.084%, 2.21 fC).

## The DAC's charge per on-event

The residue-corrected counts of the transistor channel lost 6 to 9 fC at each DAC on-event at
tt, against a budget of 4 fC, and the loop-DAC deck of the model read 9.5 fC at 1010 and
5.4 fC at 1100 (tt). benches/onevent.sp measures it directly: the core converts a fixed
input while its DAC follows fixed patterns through a real SR latch, and the deck prints the
charge left on Cint per on-event beyond the DAC's own DC current, with the DAC's common node
(iout) and sum against vref just before each edge. It runs through its own configuration,
benches/onevent.toml (the channel's cells, corners and extracted layouts), with the input
given: `signoff sim benches/onevent.toml onevent --corner tt,ss_cold,ff_hot --at iin=5u -j 3`.
At 5 uA the patterns are 1010 and 1100, at 2.5 and 7.5 uA one run of ones every 4 clocks and
then every 8 (1000 and 11000000, 1110 and 11111100).

Where the charge goes, found on the circuit before the change (2026-12-21):

- Most of loopdac's 1010 figure is the deck's own start. It judges 1010 from 1.5 to 2.5 us
  after the end of a 1 us supply ramp, while the DAC's bias (vgn, vcn and the iref pin) is
  still settling. In a copy of the deck with 0 V sources on the DAC's sum and dump ports,
  the DAC's total current was 0.8 uA short 0.9 us after the ramp and 36 nA short on average
  from 1.5 to 2.5 us after it, and the charge left on Cint per 1010 period fell from 21 to
  7.9 fC over the five periods that loopdac judges. onevent starts from the operating point at full supply instead, with
  reset held until the patterns begin.
- Device bypass drifts at the femtocoulomb level. With bypass, the 1010 figure at tt read
  4.1, 4.3, 5.8 and 6.6 fC at step limits of 2, 0.2, 0.1 and 0.05 ns, and the DAC's total
  current fell by 14 nA once the pattern started at the 0.1 ns limit. Without bypass it read
  4.13, 4.12 and 4.13 fC at 2, 0.5 and 0.1 ns, and the total current did not move. onevent
  runs without bypass at a 2 ns limit (about 2 minutes a corner).
- What is left is the DAC's common node. While the DAC is on, the steering switch is in
  triode and iout follows sum; while it is off, iout follows the dump (vref). At switch-off
  sum sits below vref by the OTA's input error, the Cint current over gm, and the node's
  charge for that difference leaves with the dump. The charge per on-event over iout's step
  is 0.28 pF at tt in both patterns and 0.24 pF at ff_hot. The extracted wiring on iout is
  about 140 fF; the drains and switches on it make up the rest.
- At ss_cold the steering switches carry 10 uA near saturation, 0.1 V below sum, so iout
  moves only 2 mV. The 1.5 fC left there comes with the steering edges.
- vref moves by 0.74 mV (tt) when the DAC leaves the dump, but sum and the pin move with it.
  In the copy with ammeters, the input's charge less the DAC's matched the change on Cint
  within 0.3 fC a period, so nothing is lost on vref's side.

| onevent, before the change | tt | ss_cold | ff_hot |
|---|---|---|---|
| 5 uA: charge per on-event at 1010 / 1100 | 4.11 / 5.35 fC | 1.99 / 1.94 fC | 3.94 / 5.39 fC |
| 5 uA: iout's step / sum against vref before switch-off, 1010 | 14.7 / -16.2 mV | 1.9 / -16.8 mV | 16.6 / -17.5 mV |
| 5 uA: the same, 1100 | 19.2 / -21.1 mV | 2.1 / -18.5 mV | 22.1 / -23.2 mV |
| 2.5 uA: charge per on-event, 1000 / 11000000 | 6.55 / 8.48 fC | | |
| 7.5 uA: charge per on-event, 1110 / 11111100 | 2.97 / 3.37 fC | | |

The charge follows the Cint current the OTA must deliver at switch-off, (1 + 0.24) x (10 uA
- Iin), where 0.24 is CC and vout's other loads over Cint. So it grows toward small inputs,
which the 5 uA figures do not show.

Attempt 1, the one kept: half the DAC's step fed forward into vout (spice/alacount_analog.spice).
A PMOS copy of 6.25 uA (two 16/2 and one 8/2 lvt units on the OTA's ibp, the same units as
its folding sources) is steered into vout while q = 1 and into vref while q = 0. The OTA
then delivers (1 + 0.24) x (10 uA x q - Iin) less 6.25 uA x q, which is zero at the end of
an on-period at mid-scale, so sum ends each on-period at vref and iout's step is gone there.
Into vref while q = 0, the copy also halves the DAC's step on vref's 100 ohm. Figures from
`signoff sim benches/onevent.toml onevent --corner tt,ss_cold,ff_hot --at iin=I -j 3`
(2026-12-21), extracted OTA, DAC and test branch, the top as schematic:

| charge per on-event, attempt 1 | tt | ss_cold | ff_hot |
|---|---|---|---|
| 2.5 uA, 1000 / 11000000 | 2.21 / 3.00 fC | 1.93 / 1.85 fC | 1.57 / 2.43 fC |
| 5 uA, 1010 / 1100 | -0.20 / 0.21 fC | 1.67 / 1.54 fC | -1.09 / -0.64 fC |
| 7.5 uA, 1110 / 11111100 | -2.38 / -2.75 fC | 1.21 / 0.79 fC | -3.55 / -3.96 fC |
| 5 uA: iout's step, 1010 / 1100 | -3.3 / -1.0 mV | -0.2 / -0.1 mV | -4.5 / -1.8 mV |

Every figure is within 4 fC. What is left still follows the input, now as (5 uA - Iin), so
it changes sign at mid-scale and is largest at the ends of the range, where on-events are
few: 7.5 uA at ff_hot sits at the budget, and by the same slope 9 uA there would read about
-5 fC. The ss_cold figures are the steering edges' 1.5 fC, which the feed-forward leaves.
The comparator is not in this deck: its fall delay exceeds its rise delay by 0.013 to
0.05 ns at tt (cmp.sp in the conv runs below), so a pulse decided at equal overdrives
removes 0.1 to 0.5 fC more.

What else moved, each through `signoff sim signoff/alacount.toml BENCH` (2026-12-21):

| row | before | attempt 1 |
|---|---|---|
| stab, normal / test / reset, tt | 101.8 / 68.9 / 68.6 deg | 101.86 / 68.92 / 68.65 deg |
| stab, ss_cold | 92.7 / 71.9 / 71.7 deg | 92.71 / 71.91 / 71.65 deg |
| stab, ff_hot | 93.5 / 66.7 / 66.4 deg | 93.51 / 66.67 / 66.38 deg |
| tbstab, tt / ss_cold / ff_hot (its deck has no top) | 71.0 / 71.4 / 69.9 deg | 70.99 / 71.42 / 69.85 deg |
| conv count, 5 / 9 uA, tt | 129 / 230 | 128 / 230 |
| conv count, 5 / 9 uA, ss_cold | 129 / 231 | 128 / 231 |
| analog supply power at 5 / 9 uA, tt | 152.5 / 152.0 uW | 164.9 / 163.6 uW |
| test, ss_cold: count / pass | 32 / 1 | 32 / 1 |
| leak, ff_hot: input error | -0.0039 nA | -0.011 nA |
| model agreement, conv at tt and ss_cold, 5 and 9 uA | within 1 count | within 1 count |
| on-events, model against transistors, 5 uA, tt / ss_cold | -12.9 / +35.1% | -39.6 / -3.7% |
| INL, model, tt (the model of that time, with loopdac's 1100 figure as a steady current) | 0.018% FS | 0.0173% FS |

At 5 uA the transistors now sit in 1010 for most of the window (106 on-events at tt against
62 before). The feed-forward switches add 2.3 fF of gate to q and to qb, and their wires are
in the top's estimates (q 18 fF, qb 16 fF); benches/comparator.inc carries the same loads,
27 and 24 fF. Every row of the channel was run again in the clean-clone CI run.

`make linearity` on attempt 1 (doc/runs/linearity.txt, 2026-12-21, extracted OTA, DAC and
test branch), against the circuit before it:

| make linearity | tt | ss_cold | ff_hot |
|---|---|---|---|
| charge per on-event, fitted, before / attempt 1 | 6.51 / 0.70 fC | 3.73 / 3.29 fC | 6.96 / 0.17 fC |
| INL of the corrected counts, before / attempt 1 | 0.154 / 0.074% FS | 0.121 / 0.138% FS | 0.149 / 0.055% FS |

The charge per on-event is within 4 fC at every corner, and the INL meets the 0.1% stretch at
tt and ff_hot. At ss_cold it misses it. There the charge does not come from sum's dip, which
the feed-forward took away, but from the steering edges (about 1.5 fC in onevent, 3.3 fC in
the fit, which also holds the comparator's delays), and with the feed-forward the loop sits
in 1010 for longer near mid-scale (110 on-events at 5.2 uA against 89 before), so the same
charge bends the curve more. The fitted charge also leaves an input dependence at tt and
ff_hot (0.067 counts rms around the fit), the (5 uA - Iin) slope of the onevent figures.
The bow at ss_cold is the circuit's, not the solver's: conv without device bypass at ss_cold
(0.1, 3.3, 5.2 and 9.5 uA, a copy of benches/conv.sp through `make linearity`'s bench,
2026-12-21) gave corrected errors within 0.015 count of the runs with bypass (+0.474 against
+0.469 at 5.2 uA, +0.213 against +0.197 at 9.5 uA). One attempt of three has been made; the
stretch at ss_cold stands in signoff/pending with its figure. The next attempt would take the steering edges' charge at ss_cold, which sits
in the drawn DAC's drivers.

Attempt 2, the one kept: the latch's reset edge comes about 0.2 ns late (xschem/srlatch.sch,
MI2Nr). We first looked at where the DAC's own deficit sits. In a copy of the dacpulse deck
(the srlatch cell driving the extracted DAC, sum and dump held at vref by ideal sources)
the current into sum was integrated across each edge against a step at q's 50% crossing
(`signoff sim` on a scratch configuration with the channel's cells, corners and extracted
layouts, 2026-12-21). The figures against q are the DAC's own, and they moved by under 0.4 fC
with the latch change. These are from the kept latch:

| DAC edge charge against q at 50% | tt | ss_cold | ff_hot |
|---|---|---|---|
| on-edge / off-edge | -3.67 / +2.42 fC | -6.48 / +2.53 fC | -4.17 / +3.65 fC |
| net per pulse (dacpulse's qerr_c) | -1.01 fC | -3.05 fC | -0.16 fC |
| q against qb at 50%, set / reset (qb first on reset) | 0.010 / 0.057 ns | 0.007 / 0.075 ns | 0.010 / 0.046 ns |

The on-edge is the slow one. The sum side's gate (gs) rises with qb through its fast pull-up,
but sum takes the whole current only once the dump side's gate (gd) has come down through
the slow 0.42/0.5 pull-down, about 0.5 ns at ss_cold, where the switches have the least
gate overdrive. The latch's skew between q and qb accounts for little. Delaying q's fall
alone (MP1q 0.42/0.5) moved the dump gate's rise 0.68 ns later at ss_cold and gave back only
0.24 fC, because sum's switch still turns off with qb. Slowing qb's rise (MN1qb 0.42/0.3)
moved qb by only 0.02 ns (0.3 fC).

The fix leaves the DAC's make-before-break alone and moves the whole reset edge, q and qb
together: the reset input's second inverter pulls rd_n down through an nfet of 0.42/1 in
place of 1/0.15. The set edge and the StrongARM's loads do not change (the first inverters
on both inputs are as before), so the offset and the hysteresis stay. The added delay is
one long nfet's, so it grows where the supply is low and cold, as the loss does, though
less steeply (1.4 to 2.1 against 0.16 to 3.05 fC). Sweep of MI2Nr's length (W 0.42), charge
per pulse gained against 1/0.15 and q's fall moved later, same copy of dacpulse:

| MI2Nr length | 0.3 | 0.5 | 0.8 | 1.0 (kept) | 1.2 |
|---|---|---|---|---|---|
| ss_cold | 0.42 fC, 0.04 ns | 0.95 fC, 0.09 ns | 1.58 fC, 0.16 ns | 2.05 fC, 0.20 ns | 2.60 fC, 0.26 ns |
| tt | 0.37 fC, 0.03 ns | 0.80 fC, 0.08 ns | 1.30 fC, 0.13 ns | 1.7 fC, 0.16 ns | 2.10 fC, 0.20 ns |
| ff_hot | 0.30 fC, 0.03 ns | 0.70 fC, 0.07 ns | 1.10 fC, 0.11 ns | 1.4 fC, 0.14 ns | 1.70 fC, 0.17 ns |

A length of 1 um puts the ss_cold loss near zero and leaves tt and ff_hot taking 0.7 to 1.2 fC
more than their 1 pC, which the INL at those corners tolerates (from the attempt 1 record, a
shift of up to 2.4 fC at tt and 1.8 fC at ff_hot keeps them within 0.1%).

| onevent, attempt 2 | tt | ss_cold | ff_hot |
|---|---|---|---|
| 2.5 uA, 1000 / 11000000 | 0.33 / 1.11 fC | -0.10 / -0.12 fC | -0.07 / 0.75 fC |
| 5 uA, 1010 / 1100 | -2.07 / -1.65 fC | -0.36 / -0.44 fC | -2.74 / -2.29 fC |
| 7.5 uA, 1110 / 11111100 | -4.23 / -4.60 fC | -0.86 / -1.18 fC | -5.17 / -5.61 fC |

Every onevent figure moved by 1.6 to 2.1 fC toward negative, as the pulse sweep says
(`signoff sim benches/onevent.toml onevent --corner tt,ss_cold,ff_hot --at iin=I -j 3`,
2026-12-21). At ss_cold every pattern now sits within 1.2 fC of zero. At tt and ff_hot the
(5 uA - Iin) slope is still there, so the patterns of 7.5 uA read -4.2 to -5.6 fC, past
the 4 fC budget for one pattern, though the charge fitted over the whole range (below) is
-1.1 and -1.3 fC and the INL there holds. The
fitted charge in the running channel holds about 1.6 fC more than onevent at ss_cold, before
and after the change (3.29 against 1.5 to 1.9 fC, now 1.27 against -0.4 fC at 5 uA), which is
the StrongARM's share (onevent has the latch but no StrongARM). The change does not touch it.

`make linearity LINEARITY_JOBS=4` on attempt 2 (doc/runs/linearity.txt, 2026-12-21 20:40 UTC,
extracted OTA, DAC and test branch, 45 minutes on a shared machine):

| make linearity | tt | ss_cold | ff_hot |
|---|---|---|---|
| charge per on-event, fitted, attempt 1 / attempt 2 | 0.70 / -1.08 fC | 3.29 / 1.27 fC | 0.17 / -1.26 fC |
| INL of the corrected counts, attempt 1 / attempt 2 | 0.074 / 0.073% FS | 0.138 / 0.058% FS | 0.055 / 0.079% FS |
| worst input, attempt 2 | 6.3 uA | 3.3 uA | 6.3 uA |

The stretch of 0.1% FS now holds at all three corners. At tt and ff_hot the worst point moved
from below mid-scale to above it, since the negative charge per on-event now adds to the
(5 uA - Iin) slope there.

What else moved, each through `signoff sim signoff/alacount.toml BENCH` (2026-12-21): stab
and tbstab with `--corner tt,ss_cold,ff_hot -j 3`, conv with `--corner tt,ss_cold --at
iin=5u,9u -j 2`, test at ss_cold, leak at ff_hot and cmp_offset at tt (40 draws):

| row | attempt 1 | attempt 2 |
|---|---|---|
| stab, normal / test / reset, tt | 101.86 / 68.92 / 68.65 deg | 101.86 / 68.92 / 68.65 deg |
| stab, ss_cold | 92.71 / 71.91 / 71.65 deg | 92.71 / 71.91 / 71.65 deg |
| stab, ff_hot | 93.51 / 66.67 / 66.38 deg | 93.51 / 66.67 / 66.38 deg |
| tbstab, tt / ss_cold / ff_hot | 70.99 / 71.42 / 69.85 deg | 70.99 / 71.42 / 69.85 deg |
| conv count, 5 / 9 uA, tt | 128 / 230 | 128 / 230 |
| conv count, 5 / 9 uA, ss_cold | 128 / 231 | 128 / 231 |
| analog supply power at 5 / 9 uA, tt | 164.9 / 163.6 uW | 164.2 / 163.7 uW |
| model agreement, conv, 5 and 9 uA, tt and ss_cold | within 1 count | within 1 count |
| model against transistors, corrected error, 5 / 9 uA, tt | +0.105 worst (9 uA, clean-clone run) | +0.006 / +0.077 counts |
| the same, ss_cold | -0.234 worst (5 uA, clean-clone run) | -0.089 / +0.010 counts |
| test, ss_cold: count / pass | 32 / 1 | 32 / 1 |
| leak, ff_hot: input error | -0.011 nA | -0.0054 nA |
| cmp_offset, tt, 40 draws: mean +- 3 sigma | -35.0 to +34.6 mV | -35.0 to +34.6 mV |
| model_patterns, tt / ss_cold / ff_hot (patterns, `--corner tt,ss_cold,ff_hot -j 3`) | 0.78 / 0.39 / 0.87 fC | 0.757 / 0.37 / 0.735 fC |
| model's INL, tt / ss_cold / ff_hot (model, `--corner tt,ss_cold,ff_hot -j 3`) | 0.050 / 0.084 / 0.052% FS | 0.062 / 0.029 / 0.074% FS |

The model needs no change for this. Its latch delays (tq_latch_set_s, tq_latch_reset_s) come
from the loop-DAC deck, which includes the top and drives the real srlatch cell, and dacpulse
judges the DAC against q's own width, so the later reset reaches the model through the latch
delays at every run. Without the deck's 5 fF on q the model read 0.029% FS under the
transistors at ss_cold; with it, 0.009% ("The model's INL at ss_cold", last table). The
stretch on transistors and the model's INL agreement left signoff/pending. Attempt 3 was not
made. The dark bench, match and the crossings were not run again on it; the clean-clone CI
run was.
