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

This page covers the DAC, leakage and OTA parameters. The comparator's and the integrator
loop's decks follow the same rules.

## Parameters and their benches

| name | unit | deck | what it is and how the deck takes it |
|---|---|---|---|
| idac_a | A | dac.sp | DAC current drawn out of sum at trim code 8 with q = 1, sum and dump held at 0.9 V by sources, iref 10 uA |
| gdac_s | S | dac.sp | dI/dV(sum) of that current, from sum at 0.89 and 0.91 V with dump held at 0.9 V |
| ileak_a | A | leak.sp | DC current into sum (positive into sum, the sense of the sensor current) with q = 0, tm = 0, rst = 0 and zero input |
| qerr_c | C | dacpulse.sp | charge drawn out of sum by one q pulse after a long low, minus idac times the pulse's width, positive when the pulse removes more than a quantum |
| ota_gain | V/V | ota.sp | OTA DC gain at vout = 0.9 V, no load |
| vout_min_v, vout_max_v | V | ota.sp | lowest and highest vout at which the OTA's gain is still 40 dB while it sources 12 uA and while it sinks 12 uA (the narrower edge of the two) |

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

## Running the decks by hand

`python3 model/params.py RUN_FOLDER` (default `$SIGNOFF_DIR`, else the current folder) needs
`SIGNOFF_HEADER` and `SIGNOFF_NETLIST`. The header.spice and cells.spice of an earlier
command run serve. For the same numbers, also point `SPICE_USERINIT_DIR` at that run's
`spice` folder. signoff's ngspice start-up selects the HSPICE compatibility mode, and without
it ota_gain moves by 0.1% and qerr_c by about 0.01 fC.
