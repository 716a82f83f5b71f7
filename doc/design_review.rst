Alacount design review
======================

The plan was reviewed before any circuit (R1 to R9), again for two cases found later (C1,
C2), after the first cut converted at every corner (K1 to K6), and once more when the plan
was revised for drawing and the model (P1 to P5). Each line gives the failing case, how
serious it is for the product, what the design does about it, and the test or run that
covers it. Figures are in the datasheet, each with the run that made it. Severity: high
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
       with the model (the channel's configuration on seven cores, the drawn blocks' beside
       it on one): 1649 s in all; spec group 1212 s, faults 394 s (the dump fault's model
       bench at three corners is the longest); conv 294 to 346 s a run (its transistor run
       about two thirds, the parameter decks and the model the rest), model 233 to 249 s,
       dark 398 to 450 s, test 202 to 218 s, leak 97 to 113 s, flow 254 s, stab 21 to 34 s,
       cmp_offset 9 to 17 s a draw, match 1 to 2 s a draw, logic 3 s; signoff/ota.toml about
       1400 s on its one core, beside the channel. The spec group is near its floor: about
       8,000 CPU-seconds of runs on seven cores. The same figures took 1565 and 1879 s in
       two more runs (the spec group varies by a quarter from run to run on this machine).
       With ota_drive in 5 mV steps and the channel on all eight cores: 1481 s, spec group
       998 s, faults 417 s, signoff/ota.toml 565 s. Met (under 30 minutes); the 1879 s run
       was not, before that change (design notes)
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
