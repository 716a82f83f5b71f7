# Model parameters

The real-number model takes its block figures from short transistor decks, run at the corner
of the bench that needs them. `model/params.py` runs every deck in `model/decks/`, one at a
time in the bench's run folder, and writes `params.txt` there. That file has a comment line
with the corner, then one `name = value` line a parameter in SI units. It also prints those
lines, so the command bench that calls it shows them as figures.

Each deck is a plain ngspice deck without the kit or the cells. It names its figures on a
line `* params: a b c`, and `params.py` writes `param_NAME.sp` as the deck's title line, an
`.include` of `$SIGNOFF_HEADER` (kit, corner, temperature, `vdd`), an `.include` of
`$SIGNOFF_NETLIST` (the cells, extracted where drawn), then the rest of the deck with `$ROOT`
replaced by the project root. The log of each run is kept as `param_NAME.log`. The script
exits 1 and writes no `params.txt` when ngspice fails or reports an error, when a listed name
is not printed exactly once, when a value is not a finite number, or when two decks give the
same name. `params.read(path)` reads the file back and fails on a missing file, a garbled
line, a duplicate, an unknown name or a missing one.

This page covers the DAC, leakage and OTA parameters and the charge the running loop leaves
at each DAC on-event. The comparator's and the integrator loop's decks follow the same rules.

## Parameters and their benches

| name | unit | deck | what it is and how the deck takes it |
|---|---|---|---|
| idac_a | A | dac.sp | DAC current drawn out of sum at trim code 8 with q = 1, sum and dump held at 0.9 V by sources, iref 10 uA |
| gdac_s | S | dac.sp | dI/dV(sum) of that current, from sum at 0.89 and 0.91 V with dump held at 0.9 V |
| ileak_a | A | leak.sp | DC current into sum (positive into sum, the sense of the sensor current) with q = 0, tm = 0, rst = 0 and zero input |
| qerr_c | C | dacpulse.sp | charge drawn out of sum by one q pulse after a long low, minus idac times the pulse's width, positive when the pulse removes more than a quantum |
| ota_gain | V/V | ota.sp | OTA DC gain at vout = 0.9 V, no load |
| vout_min_v, vout_max_v | V | ota.sp | lowest and highest vout at which the OTA's gain is still 40 dB while it sources 12 uA and while it sinks 12 uA (the narrower edge of the two) |
| tq_latch_set_s, tq_latch_reset_s | s | loopdac.sp | the SR latch's delay from the clock at the comparator's pin to q at half swing, set and reset by the pattern (the model's pattern mode only) |
| qloop_c, cdac_f | C, F | loopdac.sp, fitted by model.py | the running loop's charge into sum at each on-event beyond qerr_c, and the capacitance whose charge cdac_f x v(sum) each turn-off leaves on sum (next section) |

**dac.sp.** The DAC cell alone, with itest held at 1.0 V where the test branch keeps it. At
DC its neighbours touch it only through gates on vgn and vcn (bias block) and through its own
test leg, so they are left out. The three sum voltages are one DC sweep.

**leak.sp.** The whole core (`alacount_core`) at DC with the clock stopped low. hold = 1
clears the latch, so q = 0 and the DAC runs into dump. With tm = 0 and rst = 0 the test
current goes to dump, the release switch joins the pin to sum and the reset T-switch is open.
Sum and vout are held at vref by 0 V sources, so every switch on sum sees Vds near 0 as in
operation. The deck checks that q is low and prints no figure otherwise.

**dacpulse.sp.** The srlatch cell drives q and qb into the DAC cell, so the DAC's own
steering drivers switch as in the channel. The latch's inputs are pulsed low as the StrongARM
pulls them, set at 20 ns and reset at 120 ns from a settled reset state. Sum follows vref
through an ideal source, which stands in for the integrator's virtual ground. The DAC's dump
port sits on the vref wire (40 fF), fed from 0.9 V through the bench's 100 ohm, as in the top
level, so a slip inside the cell's dump path shows in the figure. The bias block, test branch
and OTA hang on vgn, vcn and itest as in the channel. The on-current comes from an operating
point with q = 1. The width is q's time above half swing, so the difference of the latch's
set and reset delays stays out of qerr_c. The model adds those delays from the comparator's
own figures. The transient uses Gear integration. With the trapezoidal rule the current of
the source on sum rings from point to point by 0.8 uA after each edge (tt), which cancels in
the integral (qerr_c within 0.05 fC) but not in a sample.

**ota.sp.** The OTA is biased as in the channel, through the DAC's vgn and vcn and the bias
block. A behavioural servo moves the inverting input until vout sits near a target (servo
gain 0.9). The gain at 0.9 V is the small-signal ratio v(out)/v(inn) of an AC point at the
operating point. For the swing the target ramps from 0.05 to 1.85 V in 100 us, once with the
OTA sourcing 12 uA and once sinking it. The gain along the ramp is dvout/dvinn, and each edge
is where it crosses 40 dB. The ramp puts about 30 nA into the output's capacitance, small
against the 12 uA load.

## Figures

From `signoff sim` of a configuration holding one command bench, `python3 model/params.py`,
with the cells ota, strongarm, srlatch, dac, bias and testbranch and the `[[cell]]` layout
keys of the channel's configuration. So the ota, dac and testbranch are the extracted
layouts, and strongarm, srlatch and bias are schematics. The three corners ran two at a time,
beside other simulations on the same machine, so the run times (wall clock, each deck
including its netlist set-up) are upper figures.

| parameter | tt | ss_cold | ff_hot |
|---|---|---|---|
| idac_a | 9.99992 uA | 9.99090 uA | 10.0008 uA |
| gdac_s | 72.1 nS | 11.1 nS | 68.0 nS |
| ileak_a | -0.899 pA | -1.79 pA | -4.13 pA |
| qerr_c | -0.992 fC | -3.00 fC | -0.110 fC |
| ota_gain | 1813 | 1499 | 2033 |
| vout_min_v | 0.332 V | 0.278 V | 0.376 V |
| vout_max_v | 1.460 V | 1.334 V | 1.592 V |
| run time: dac / dacpulse / leak / ota | 1.1 / 5.1 / 2.5 / 4.6 s | 1.6 / 9.7 / 2.0 / 5.5 s | 1.3 / 6.4 / 2.4 / 5.8 s |

The swing edges agree within 2 mV with ota_drive on the extracted OTA (the OTA's page,
section Layout), and idac_a agrees with dac_fs on the extracted DAC (the DAC's page, section
Layout) within 0.001% of 10 uA.

qerr_c stays within the 4 fC per on-event of the count-error budget at every corner. The
transient's largest step is 0.5 ns. By hand at tt with the same cells, 0.1 ns gave -0.880 fC
and 0.02 ns gave -0.917 fC. On the schematic DAC at tt, qerr_c is -0.431 fC.

At tt and ss_cold, ileak_a is set by the simulator rather than by the devices. ngspice's
BSIM4 places gmin (1e-12 S) across each junction, so every drain on sum carries about 1 pA at
its 0.7 to 0.9 V of reverse bias, NMOS drains out of sum and PMOS drains into it. The same
deck by hand with gmin at 1e-15 S gave -10.5 fA (tt), -1.8 fA (ss_cold) and -4.15 pA
(ff_hot). The deck keeps the default gmin, as every transistor bench does that the model is
compared against. Either way the figure is far below the input error row's 1 nA.

## The dump-path check of qerr_c

A copy of the extracted dac netlist, with both drawn halves of the dump-side steering switch
returned to avss in place of the dump port, was run through dacpulse.sp by hand with the same
header. While q is low the DAC then pulls its output node to avss, and each pulse has to
recharge the output node and the collapsed units from sum.

| DAC netlist | tt | ss_cold | ff_hot |
|---|---|---|---|
| extracted | -0.992 fC | -3.00 fC | -0.110 fC |
| extracted, dump switch on avss | +2547 fC | +1881 fC | +2594 fC |
| schematic (tt) | -0.431 fC | | |
| schematic, dump switch on avss (tt) | +2347 fC | | |

## The running loop's charge per on-event (loopdac.sp)

In the running loop each DAC pulse leaves a few femtocoulombs on Cint beyond its quantum, and
how much depends on the bits around it. loopdac.sp measures that on the channel's own core.
The comparator is the real SR latch alone, set and reset by a fixed bit pattern while the
clock is high, as the StrongARM would. Everything else is the channel's: OTA, Cint, DAC, test
branch, the sensor behind the release switch, the dump on vref and the logic's 5 fF input pin
on q. That pin matters: without it each pulse left 0.86 to 1.00 fC less on sum at ss_cold
than in the channel bench (design notes, "The model's INL at ss_cold"). The run starts from the
operating point with rst = 1, so the bias is settled, and the first pattern starts 50 ns after
rst falls. The patterns follow each other in this order, each at the input that makes its
density (the table LOOPDAC in model/model.py, which a test holds the deck's sources to):

| measurement | pattern | input | lead-in | follows |
|---|---|---|---|---|
| d1 | 10000000 | 1.25 uA | | the reset |
| a1 | 10 | 5 uA | 10 | d1 |
| b1 | 1100 | 5 uA | | a1 |
| c1 | 111000 | 5 uA | | b1 |
| b2 | 1100 | 5 uA | | c1 |
| a2 | 10 | 5 uA | | b2 |
| c2 | 111000 | 5 uA | | a2 |
| d2 | 10000000 | 1.25 uA | 0000 | c2 |

Each pattern is read over one period, 1 ns before the rising edges that bound it. model.py
takes the change of the charge held on Cint and the sensor, cint_f x (v(sum) - v(vout)) +
c_pin_f x v(pin) with voltages from vref, less what an exact DAC switching at the clock edges
would leave ((10 uA - idac_a) x 100 ns a one, which the model carries through idac_a), and
divides it by the on-events. A positive figure is charge left on sum, so the pulse took out
less than a quantum (qerr_c counts the other way). With the clock edges as reference, the figure
holds the DAC's own per-pulse charge, the latch's set and reset delays (idac_a x (t_set -
t_reset), -0.55 fC at tt) and what the loop adds.

The input changes only at a lead-in. The first period after a change of input reads up to
2 fC away from the same pattern's later periods (111000 right after one in eight: 3.8 against
6.0 fC after 1100, tt, at reltol 1e-4), and the model's network does not follow that. Two
clocks of 10 before a1 and four zeros before d2 take it out.

### What sets the charge

Across patterns the charge follows sum's voltage at the turn-off edge, not the gap since the
last on-event or the pulse's length. The DAC's output node (the steering pair's common source
and its wiring) follows sum while the DAC is on and returns to the dump at vref when it turns
off, so a pulse that ends with sum below vref takes that node's charge, C x v(sum), less out
of sum. Sum sits lower at the end of a pulse when the input is small, so one in eight leaves
the most. Exploratory runs at tt of the same set-up over nine patterns (10, 100, 1000,
100000, one in eight, 110, 1110, 1100, 111000; inputs 1.25 to 7.5 uA; two or three periods
each; reltol 1e-4 with the StrongARM; by hand, not kept) gave, with q's edges as reference,
8.5 fC at -32 mV (one in eight) down to 2.5 fC at -11 mV (1110). A line, 0.03 fC + 258 fF x
(-v(sum)), met every period within 0.45 fC but one period of 1110 (1.1 fC, a period 1.3 fC
away from the next one of the same pattern). Neither kind of gap fits alone: 1110 and 1000
both repeat every four clocks (2.5 against 7.0 fC), and 1110 and 10 both have one zero before
the pulse (2.5 against 4.6 fC).

The model therefore adds, at each on-event, -qerr_c + qloop_c, and at each turn-off -cdac_f x
v(sum), with v(sum) its own state at that rising edge. The comparator's delays from cmp.sp
(StrongARM and latch) place the DAC's edges as before. model.py fits qloop_c and cdac_f
through the model itself. It runs the model's pattern mode once with both at zero and fits
them to the deck's figures less the model's. In that mode (`tb_model.sv +mode=pattern`) the
model's DAC follows the deck's bits and inputs, with the latch's delays from this deck in place
of the comparator's and no noise. The model's own run already holds qerr_c and the latch's delays, so
the two parameters hold only what the loop adds. The model bench runs the pattern mode again
with the fitted set, prints each figure (`pattern_NAME_fc`) and the largest distance from the
deck's (`pattern_worst_fc`), and fails when that distance is over 1 fC.

### Figures

As the deck and the circuit stand (the DAC's feed-forward into vout, the latch's later reset
edge, the logic's pin on q), from `signoff sim signoff/alacount.toml model patterns --corner
tt,ss_cold,ff_hot -j 6` (2026-12-21), extracted OTA, DAC and test branch: the deck's eight
patterns read -2.27 to +1.48 fC at tt, +0.05 to +1.26 fC at ss_cold and -3.20 to +1.04 fC
at ff_hot (the lone pulse, 10000000, the largest at every corner), the fit gives qloop_c of
-5.00, -0.27 and -6.09 fC and cdac_f of 232, 36 and 247 fF, and the model meets every pattern
within 0.71, 0.38 and 0.68 fC (patterns bench). With the pin on q but before the latch change
the patterns read -0.39 to +3.37, +2.12 to +3.39 and -1.57 to +2.52 fC, with qloop_c of
-5.05, -0.36 and -6.03 fC. Without the pin on q as well (the clean-clone signoff run of the
same day) they read -0.39 to +3.26, +1.11 to +2.36 and -1.39 to +2.70 fC, with qloop_c of
-5.01, -1.22 and -5.79 fC. The pin moves ss_cold most, where q's edges are slowest. At tt and
ff_hot the ends of the range move by 0.2 fC or less.

The rest of this section was taken before the feed-forward was added, from `signoff sim
signoff/alacount.toml model --corner tt,ss_cold,ff_hot -j 2` (2026-12-21), extracted OTA, DAC
and test branch. Each cell gives the deck's charge per
on-event, v(sum) at turn-off, and the model's pattern mode with the fitted set.

| measurement | tt | ss_cold | ff_hot |
|---|---|---|---|
| d1, 10000000 | 7.71 fC, -32.9 mV, model 7.73 | 2.32 fC, -31.3 mV, model 2.33 | 7.79 fC, -35.6 mV, model 7.85 |
| a1, 10 | 3.92 fC, -16.3 mV, model 4.08 | 1.48 fC, -18.1 mV, model 1.84 | 3.66 fC, -17.6 mV, model 3.80 |
| b1, 1100 | 4.89 fC, -21.4 mV, model 5.11 | 1.52 fC, -19.0 mV, model 1.78 | 4.65 fC, -23.5 mV, model 4.85 |
| c1, 111000 | 5.71 fC, -22.5 mV, model 5.52 | 1.87 fC, -19.8 mV, model 1.80 | 5.77 fC, -24.7 mV, model 5.51 |
| b2, 1100 | 5.20 fC, -21.1 mV, model 5.17 | 2.28 fC, -18.4 mV, model 2.04 | 5.23 fC, -23.2 mV, model 5.22 |
| a2, 10 | 4.22 fC, -15.2 mV, model 3.96 | 2.41 fC, -16.1 mV, model 2.07 | 3.94 fC, -16.5 mV, model 3.92 |
| c2, 111000 | 5.27 fC, -22.5 mV, model 5.44 | 1.59 fC, -19.9 mV, model 1.74 | 5.34 fC, -24.7 mV, model 5.18 |
| d2, 10000000 | 7.75 fC, -32.4 mV, model 7.66 | 2.83 fC, -30.3 mV, model 2.71 | 7.88 fC, -35.0 mV, model 7.90 |
| largest distance, model to deck | 0.26 fC | 0.36 fC | 0.26 fC |

| parameter | tt | ss_cold | ff_hot |
|---|---|---|---|
| qloop_c | +0.07 fC | -0.94 fC | +0.17 fC |
| cdac_f | 222 fF | 45 fF | 231 fF |
| tq_latch_set_s / tq_latch_reset_s | 0.495 / 0.550 ns | 0.795 / 0.862 ns | 0.356 / 0.404 ns |

With the latch's slower reset input (a 0.42/1 nfet in rd_n's pull-down) and the pin on q,
the model bench of `signoff sim signoff/alacount.toml model patterns --corner
tt,ss_cold,ff_hot -j 6` (2026-12-21) reads tq_latch_set_s / tq_latch_reset_s as 0.514 /
0.750, 0.822 / 1.082 and 0.373 / 0.575 ns.

The same pattern after two different patterns reads within 0.6 fC at tt and ff_hot (a1 and
a2, b1 and b2, c1 and c2, d1 and d2), and within 0.93 fC at ss_cold, where the release switch
(11.9 kohm) and the sensor settle over about a period. That memory is real, and the model
follows little of it: its misses above are mostly these differences split in two. At ss_cold
the charge is smaller and its slope with v(sum) a fifth of tt's.

The model's INL with these charges is 0.1425% FS at tt, 0.0953% at ss_cold and 0.1376% at
ff_hot (the model bench of the same run), against 0.018, 0.093 and 0.009% when the loop's
charge was a steady current, which the endpoint line removed.

The deck runs in less time than its first form, which measured 1010 and 1100 after a supply
ramp: 55.6 against 59.6 s at tt, 59.3 against 62.8 s at ss_cold and 52.5 against 60.5 s at
ff_hot, the two forms run side by side by hand with the same header on a loaded machine. In
the model bench of the figures above, all eight decks took 75.8, 71.0 and 97.2 s at tt,
ss_cold and ff_hot (loopdac.sp 32.9, 32.8 and 48.9 s), against 98.2, 83.8 and 104.1 s with
the first form in model runs earlier the same day. Those runs met other loads, so only the
side-by-side figures compare like with like. With the logic's pin on q the deck took 51.0 s at ss_cold
against 54.6 s without it, the two run side by side by hand with the header of one model run
(2026-12-21): one capacitor more costs nothing measurable.

Two choices keep the deck short and its figures steady. The StrongARM is left out: clocked on vout and vref
it makes the run 1.7 times as long, and its kickback adds about 0.25 fC per on-event at tt
(1100 and one in eight, the same patterns with and without it by hand) and -0.01 to +0.17 fC at
ss_cold (the eight patterns of the deck before the pin on q, 2026-12-21). And the deck runs with
reltol 1e-5: at the sign-off's 1e-4 one period of 1100 read anything from 4.6 to 6.4 fC in
runs with different neighbours, while five periods in a row at 1e-5 spread over 0.3 fC.

## Running the decks by hand

`python3 model/params.py RUN_FOLDER` (default `$SIGNOFF_DIR`, else the current folder) needs
`SIGNOFF_HEADER` and `SIGNOFF_NETLIST`. The header.spice and cells.spice of an earlier
command run serve. For the same numbers, also point `SPICE_USERINIT_DIR` at that run's
`spice` folder. signoff's ngspice start-up selects the HSPICE compatibility mode, and without
it ota_gain moves by 0.1% and qerr_c by about 0.01 fC.
