Alacount design review
======================

The plan was reviewed before any circuit (R1 to R9), again for two cases found later (C1,
C2), after the first cut converted at every corner (K1 to K6), and once more when the plan
was revised for drawing and the model (P1 to P5). The built channel was reviewed again once
every row was met (Q1 to Q9), and so was the plan of the later modes (M1 to M5). Each line
gives the failing case, how serious it is for the product, what the design does about it,
and the test or run that covers it. Figures are in the datasheet, each with the run that made it. Severity: high
breaks a locked row or the product's function, medium breaks a figure or hides a fault,
low costs time or clarity.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 30 28

   * - id
     - failing case
     - severity
     - fix, or the reason for none
     - test or run
   * - R1
     - Input charge piles on sum while rst is held, so the first window reads 7 to 21 counts
       high at 9 uA; over-range input leaves excess charge on the sensor
     - high
     - Reset T-switch across Cint and the pin parked on vref while rst; the logic holds rst 4
       clocks and settles 16; over-range recovery is measured and stated
     - conv at 9 uA (rows function_tt, conversion); ``make overrange``
   * - R2
     - Add-only trim gives 10.32 uA at code 8 (-7 counts at 9 uA)
     - high
     - Offset-binary fine cell: 7 units and a 2-unit device split by 64 fingers; code 8 is
       exactly 8 units
     - match (dac_fs_pct at code 8); ``make trim`` (codes 0 to 15, every corner)
   * - R3
     - The leak bench reads 0 nA from a railed integrator whatever the leakage
     - high
     - Reset to vref, then hold with rst released; once-a-clock samples; a known 10 nA ramp
       in the same run; the fit refuses a railed or out-of-band vout
     - leak at every corner (input_error); tests/test_leakfit.py; fault test_steering_swapped
       (its patch swaps the gates in the schematic and in layout/testbranch.tcl)
   * - R4
     - Stability shown only in normal mode, while test mode and reset raise the feedback
       factor toward 1
     - high
     - Loop gain in all three modes with the DC loop closed by the bench; OTA sized for the
       worst
     - stab at every corner (stability, three pm_deg)
   * - R5
     - Bias port directions contradict, leaving the OTA unbiased
     - medium
     - ibp ports sunk by the bias block, ibn_ota sourced through a PMOS turnaround
     - ``make spare`` (the OTA's bias currents at every corner)
   * - R6
     - The dump fault cannot move the model when dump is wired only at the top
     - medium
     - The fault sits inside the dac cell, schematic and layout; the model's parameter
       benches take the DAC through its own dump port and the model adds the per-pulse
       charge at each on-event
     - fault dac_dump_to_avss (fails model_patterns through the patterns bench: the model
       misses the faulty deck's charge per on-event by picocoulombs); tests/test_model.py
       (a per-pulse error of known size costs its charge at each on-event: about 164 counts
       at mid-scale, under 20 near full scale)
   * - R7
     - Test leg drain near 0.3 V at ss_cold against the 0.4 to 0.5 V it needs
     - medium
     - lvt follower level shift of the PMOS mirror gate and an lvt steering pair
     - test at ss_cold (test_count); ``make spare`` (test_spare_mv)
   * - R8
     - A 1% test-ratio sigma makes 3 sigma exactly the 3% limit
     - medium
     - Budget 0.7% (unit with its resistor 0.45%, PMOS mirror 0.45%) and unit sizes to match
     - match, 40 draws on the extracted DAC and test branch (test_ratio, dac_sigma)
   * - R9
     - About 35 whole-channel transients could exceed 30 minutes of CI
     - medium
     - Whole-channel transients step at most 20 ns between clock edges and run with ngspice's
       own trtol of 7 (which its XSPICE parts would lower to 1), KLU and device bypass; the
       leak bench's ramps are 6 us; the 40-draw bench is one operating point; the test leg's
       DC sweep moved to ``make spare``; recorded runs live outside CI
     - CI's duration and each bench's time, from the clean-clone ``.ci/run`` of 2026-12-21
       on 8 cores (the channel's configuration on all eight, the drawn blocks' beside it on
       one more), on the final circuit (the feed-forward and the latch's later reset edge)
       and model: 1270 s and 135 CPU-minutes in all (user and system time of every process);
       spec group 974 s, faults 213 s. A run each: conv 263 to 324 s (its parameter decks
       about 120 s, loopdac.sp about 50 s of it), dark 350 to 380 s, model 216 to 236 s, test
       177 to 210 s, patterns 110 to 122 s, leak 91 to 98 s, flow 238 s, stab 21 to 24 s,
       cmp_offset 10 to 16 s a draw, match 1 to 3 s a draw, logic 2 s. Earlier clean clones
       the same day took 1429 to 1664 s with 138 to 171 CPU-minutes, so the run time spreads
       by a sixth from run to run on this machine. The final code (the demo plot's reader
       mended since that run) passed on a clean clone on 6 cores beside another run
       (``taskset -c 2-7``) in 1750 s with 145 CPU-minutes, and on 2 cores (``taskset -c
       0,1``, nproc 2) in 3987 s with 130 CPU-minutes, with the same figures in every row.
       An earlier commit of the day took 4305 s and 140 CPU-minutes on 2 cores
   * - C1
     - The INL row cannot see the comparator's delay against overdrive
     - medium
     - The model moves each DAC edge by the comparator's delay at the overdrive of its
       decision, both edges, from model/decks/cmp.sp at the bench's corner
     - model and conv at every corner (inl, agreement); benches/blocks/cmp_delay.sp
   * - C2
     - After a dark period the integrator sits at its rail and the next count reads low
       (-5.8 counts at ff_hot)
     - high
     - The logic restarts the sequence after every window with no ones
     - dark at every corner (project row dark_start); tests/logic/tb_alacount_logic.sv
   * - K1
     - Label-only schematics written by a script: a wrong label looks like a right one
     - medium
     - Each leaf cell redrawn in xschem with wires, vector instances and size notes; the .sch
       files are the source and the script is gone
     - netgen of the old against the new netlist of each cell, once (match uniquely, equal
       device counts); match and stab unchanged; doc/plots/schematic_dac.png, schematic_ota.png
   * - K2
     - Block benches name the kit's path of one machine
     - low
     - Block benches run through ``signoff sim`` with benches/blocks.toml
     - ``make block BENCH=NAME CORNER=CORNER``
   * - K3
     - The test branch's follower loop has no stability shown; on the schematic it had 13.5
       to 29 deg, with MCit in depletion
     - high
     - MCit replaced by a MIM capacitor from itest to avdd
     - tbstab at every corner (project row test_loop_stability); ``make crossings``
   * - K4
     - The comparator's offset is a hand estimate that the model would take as its Vos
     - medium
     - A 40-draw bench through the real StrongARM and latch in their top-level
       surroundings; the model takes the corner's nominal offset from model/decks/cmp.sp
     - cmp_offset, 40 draws at tt (project row comparator_offset); doc/blocks/comparator.md
   * - K5
     - A test unit drawn with two fingers cannot fail LVS, which merges parallel devices
     - medium
     - The planted layout fault leaves one dummy unit's drain on iout, an extra device
     - fault dummy_drain_on_iout in signoff/dac.toml (fails lvs)
   * - K6
     - The plan asked 20 uA of drive that no case needs
     - medium
     - The figure is 12 uA each way within 0.55 to 1.2 V at ss_cold, met by the first-cut OTA
     - signoff/ota.toml rows vout_hi_src12_v and vout_lo_snk12_v on the extracted OTA;
       ``make overrange``
   * - P1
     - A separate agreement bench and extraction would push CI far past 30 minutes
     - medium
     - conv carries the agreement row (a command bench: the transistor run, then the
       parameter decks and the model at the same input and start); the mismatch bench is one
       operating point; transients step at most 20 ns between edges
     - CI's duration (R9); conv at every corner and input (agreement)
   * - P2
     - The logic bench checks pass only at multiples of 32, so a window off by one passes
     - medium
     - The logic bench drives exact counts 29, 30, 34 and 35 (and 0, 255, 256) and checks
       pass at each; the off-by-one window is a patch; the old pytest mutations are gone
     - logic (logic_bench, logic_reset); fault logic_pass_window (fails logic_bench)
   * - P3
     - Magic extracts res_high_po_0p35, which netgen keeps apart from res_high_po
     - medium
     - The dac and bias schematics use res_high_po_0p35
     - lvs of the drawn DAC; match on the schematic unchanged by the rename
   * - P4
     - The extracted matching rows cannot see where a unit was drawn
     - medium
     - Each layout script prints the centroid of every matched group; a recorded run applies
       linear gradients over the drawn positions
     - ``make layout`` (centroids); ``make gradient`` (doc/runs/gradient.txt)
   * - P5
     - Two counts of agreement cannot show that the model's bit pattern follows the circuit
     - medium
     - conv prints both sides' DAC on-events; a project row holds them within 10%; the
       model's loop is a network fitted to a step bench at each corner, and a loop-DAC bench
       carries the charge the running loop leaves on Cint
     - conv at every corner and input: the on-event row missed at 2 of 12 points after
       three recorded attempts and at 3 of 12 after a fourth (design notes); it judged which
       limit cycle a window fell into, and was replaced by the residue-corrected row of Q1
   * - Q1
     - The model's INL leaves out the running loop's charge per DAC on-event: it carried that
       charge as a steady current, which the endpoint line removes, and read 0.018, 0.093 and
       0.009% FS where the transistors' residue-corrected counts read about 0.15% FS with 6 to
       9 fC lost at each on-event
     - medium
     - The model adds the running loop's charge at each on-event and turn-off, fitted to the
       loop-DAC deck's patterns (settled bias, four patterns in both orders); conv prints the
       residue-corrected error of both sides. The DAC's common node took the charge to the
       dump while sum sat below vref by the OTA's input error: half of each DAC step is now
       fed forward into vout, so sum ends an on-period at vref. The DAC's steering still lost
       up to 3 fC at its turn-on at ss_cold: the comparator's latch now brings its reset edge
       0.14 to 0.20 ns late, more at low supply and cold, so each pulse regains it. The
       loop-DAC deck carries the logic's 5 fF pin on q, whose skew of q against qb is worth
       about 0.9 fC per on-event
     - ``make linearity`` (doc/runs/linearity.txt, extracted core: INL 0.073, 0.058 and
       0.079% FS at tt, ss_cold and ff_hot with -1.08, 1.27 and -1.26 fC per on-event; 0.074,
       0.138 and 0.055% with 0.70, 3.29 and 0.17 fC with the feed-forward alone; 0.154, 0.121
       and 0.149% with 6.5, 3.7 and 7.0 fC before it); model at every corner (inl 0.060,
       0.049 and 0.079% FS, within 0.013% FS of the transistors'); conv at every corner and
       input (project row corrected_agreement, within 0.25 count: +0.177 worst, ff_hot 9 uA);
       patterns at every corner (project row model_patterns, within 1 fC: 0.71 fC worst, tt).
       Model, patterns and conv figures from ``signoff sim`` on the final circuit,
       2026-12-21; the clean-clone run's are in R9's run. The transistors' INL meets the 0.1%
       stretch at every corner after the second of three attempts
   * - Q2
     - The reset T-switch's standard-Vt halves barely conduct near vref: a reset of 9
       clocks with Cint charged leaves vout - sum at 316 mV at ss_cold and 113 mV at tt, so
       every restart can leave up to 1.6 pC on Cint
     - high
     - Not built yet: switch halves that conduct at mid-rail at ss_cold, keeping the shunt
       that holds the off-state Vds near 0
     - None yet; the planned project row (vout - sum within 5 mV at rst's fall, Cint
       charged to the rail, every corner) stands in signoff/pending as not built
   * - Q3
     - Below about 37 nA summed windows read a third to a half low, because every empty
       window restarts the sequence and throws its charge away
     - medium
     - Not built yet: a restart only after 64 empty windows in a row
     - None yet; the planned model row (mean of 64 windows at 10 and 30 nA within 0.05 of
       ideal) stands in signoff/pending as not built
   * - Q4
     - A stuck model reads INL 0.000% FS, so a fault that latches the loop passes the inl row
     - medium
     - The model bench fails unless its counts rise with the input and both end points lie
       within 2% FS of ideal, and prints its gain and offset
     - tests/test_model.py (a stuck loop through the real Icarus model must fail); model at
       every corner (gain_err_pct, offset_counts printed)
   * - Q5
     - Matching is judged at tt only, while the test mirror's margin is least at ss_cold
     - medium
     - Not built yet: project rows for the test ratio and the DAC's sigma at ss_cold, 40
       draws, extracted
     - None yet; listed in signoff/pending as not built (a one-off run at ss_cold gave 3 sigma
       -2.30 to +2.05% and a DAC sigma of 0.118%, within their limits)
   * - Q6
     - The datasheet cannot be integrated from: no reference-pin requirements, minimum rst_n
       low time, tie for hold, input-pin limits or timing diagram, and figures that
       contradict each other
     - medium
     - Not built yet: a pin and requirements table, a timing diagram, input limits measured
       after the first window, the contradictions mended, the run's values committed
     - None yet; listed in signoff/pending as not built
   * - Q7
     - CI passed its 30-minute aim: 1818 s on a clean clone, about 190 CPU-minutes, with no
       room for the later modes' runs
     - medium
     - ota_drive from transient ramps (about 565 s of one core to 20 s); the loop-DAC deck
       from a settled operating point without the StrongARM. The dark bench keeps its two
       windows while every empty window restarts the sequence; it shortens with the
       64-window restart (Q3)
     - Clean-clone ``.ci/run`` of the final circuit and model, 2026-12-21: 1270 s and 135
       CPU-minutes on 8 cores, 3987 s and 130 CPU-minutes on 2 cores (R9). The modes' 85
       CPU-minutes would bring the 8-core figure to about 220, the budget's edge, so the
       dark bench's saving (Q3) is still needed
   * - Q8
     - ``make demo`` stopped with make's Error 1 on a fresh clone when any row at 5 uA
       missed, before drawing its plot
     - low
     - The demo prints every row's verdict from ``signoff sim`` and draws its plot; it fails
       only when the simulation gave no count
     - ``make demo`` on a clean clone with an empty HOME, 2026-12-21: count 129, the on-event
       row reported as missed, exit 0, doc/plots/demo_5u.png written. Once the conv bench
       wrote the residue vectors as well, the plot's reader stopped the demo (design notes);
       with the reader mended, a fresh clone of the final code read count 128, every row at
       5 uA met, exit 0, plot written; tests/test_plots.py reads a wave of the bench's layout
   * - Q9
     - ``make signoff`` ran ``signoff run -j 8`` whatever the machine, so on 2 cores every
       conv run met its 25-minute limit
     - high
     - Job counts from ``nproc`` (make signoff, make crossings, make linearity)
     - A clean-clone ``.ci/run`` under ``taskset -c 0,1`` (nproc 2): 4305 s for an earlier
       commit and 3987 s for the final code, 2026-12-21 (R9)
   * - Q10
     - The datasheet said the pin fell to 0.44 V in over range: the supply ramp's minimum.
       The pin rises a little above avdd
     - medium
     - Datasheet corrected; no requirement covers inputs above 10 uA
     - None; document change
   * - M1
     - The sourcing DAC's pfet_01v8 master starves at ss_cold, so -9 uA reads 0
     - high
     - Not built yet: lvt PMOS or a follower level shift for the master, lvt steering pair,
       headroom with 0.15 V spare
     - None yet; the bipolar rows and the sourcing DAC's cell stand in signoff/pending as
       not built
   * - M2
     - Clear puts the sourcing DAC into sum: a 10 us hold adds 100 pC in bipolar mode
     - high
     - Not built yet: the sourcing DAC goes to sum only while bip = 1, q = 0 and clr = 0
     - None yet; the bipolar mode's fault stands in signoff/pending as not built
   * - M3
     - The second range pays the per-pulse charge on every count (9.5 fC for single
       pulses, 2.2 counts at 90% of the range)
     - medium
     - The main range's charge per on-event is brought down first (Q1); the second range's
       own pulse charge is to be measured and carried per pulse by the model
     - None yet for the second range (range2 in signoff/pending as not built); the charge
       per on-event of the main range in ``make linearity``
   * - M4
     - CI cannot absorb the modes' runs as first planned (a 2048-clock window takes about
       30 minutes to simulate)
     - medium
     - Clock division by 4 (1024 + 64 clocks a run); savings first (Q7)
     - CI's time and CPU-minutes (R9, Q7)
   * - M5
     - In bipolar mode Cint carries up to 19 uA and vout's band doubles past the OTA's swing
     - high
     - Not built yet: Cint doubled in bipolar mode by a second MIM switched on its vout side,
       or a wider swing; the OTA carries 20 uA each way
     - None yet; the bipolar rows stand in signoff/pending as not built
