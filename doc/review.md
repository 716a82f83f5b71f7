# Alacount review table

The project's record of the plan's design review (the findings R1 to R9 of "Alacount design
review of the plan") and of the cases of the second review, each with its fix in the design
and the test or run that shows it, with that run's result. Every figure here comes from the
schematic (no block is drawn yet) and names its run: `signoff run` is CI's whole run,
`signoff sim ... --corner C` a single bench run, `make TARGET` a recorded sweep.

## First review (R1 to R9)

| id | finding | fix in the design | test or run | result |
|---|---|---|---|---|
| R1 | Input charge piles up on sum during reset; over-range recovery | spice/alacount_analog.spice: the reset T-switch (sum - tmid - vout, tmid held at vref while open) closes while rst = 1; xschem/testbranch.sch: the release switch parks the pin on vref while tm or rst; the logic (rtl/alacount_logic.sv) holds rst for 4 clocks after rst_n, then 16 settling clocks | conv at 9 uA (rows function_tt, conversion); `make overrange` | conv at 9 uA: count 230 (ideal 230.4, error -0.4) at tt, ss_cold and ff_hot (signoff run). `make overrange` (tt): windows 1 and 2 read 256 with ovr; window 3, after the input returns to 9 uA, reads 251 (the excess, about 21 pC, paid back at IFS - Iin within that window); windows 4 and 5 read 230 (doc/runs/overrange.txt) |
| R2 | Trim code 8 is not ratio 1 | xschem/dac.sch: offset-binary fine cell, 64 fingers of 1/32 unit each its own instance, 24 fixed, 1/2/4/8 trimmed, the rest to dump | match (dac_fs_pct at code 8); `make trim` | match at code 8: 99.999% (tt), 99.923% (ss_cold), 100.01% (ff_hot) without mismatch (`make spare`); `make trim`: codes 0 to 15 monotonic at every corner, steps 0.383 to 0.391% (doc/runs/trim.txt) |
| R3 | The leak bench can read 0 nA whatever the leakage | benches/leak.sp: reset to vref, then hold (q = 0) with rst released; v(vout) - v(sum) sampled once a clock at a fixed phase; a known 10 nA second ramp in the same run calibrates Cint out; meas/leakfit.py refuses a railed or out-of-band vout or a poor fit | leak at every corner; tests/test_leakfit.py; the planted fault test_steering_swapped | leak: ierr_na +0.0014 (tt), +0.0006 (ss_cold), -0.0011 (ff_hot); the calibration ramp reads Cint 5.04 / 5.64 / 4.47 pF, following the cap corners, and the injected 10 nA as 9.93 nA with a nominal 5 pF at tt (signoff run). The fault test_steering_swapped fails input_error at every corner (signoff run, faults: passed). tests/test_leakfit.py: known ramps of both signs, kickback at each edge ignored, a railed vout refused, a missing or garbled file fails |
| R4 | Stability shown only in the easy loop | benches/stab.sp: Tian's probe at the OTA output in normal mode (real release switch, sensor), test mode and reset, the DC loop closed through the bench; meas/loopgain.py, checked against loops of known return ratio (tests/test_loopgain.py) | stab at every corner, three pm_deg, each judged | pm_deg normal / test / reset: 105 / 70.7 / 70.4 (tt), 94 / 73.3 / 72.8 (ss_cold), 96 / 68.7 / 68.5 (ff_hot), all over 60 (signoff run) |
| R5 | Bias port directions contradict | xschem/bias.sch sinks ibp_ota and ibp_test and sources ibn_ota through an lvt PMOS turnaround; the OTA takes both (doc/blocks/ota.md) | the OTA's branch currents in the channel's operating point at every corner (`make spare`) | ibp_ota 5.000 / 5.000 / 5.000 uA, ibn_ota 5.016 / 4.983 / 5.045 uA, OTA supply 58.61 / 56.90 / 59.99 uA against 58.6 designed (tt / ss_cold / ff_hot): within 3% of design at every corner (`make spare`, doc/runs/spare.txt; the match bench's block-level operating point with the real bias block and OTA, not the whole channel's) |
| R6 | The dump fault could not move the model | the fault belongs inside the dac cell and the model (third issue) | not built yet: listed in signoff/pending (fault_model, model) | not run |
| R7 | Test branch headroom at ss_cold | xschem/testbranch.sch: an lvt source follower shifts the PMOS mirror's gate; its sink is an lvt diode turned around into a plain NMOS sink; lvt PMOS steering pair | test_count at ss_cold; match's test_spare_mv at every corner (`make spare`) | test_count 32 at ss_cold, pass 1 (signoff run); test leg spare 673 / 452 / 898 mV (tt / ss_cold / ff_hot) against the 150 mV budget (`make spare`) |
| R8 | Test-ratio matching budget had no margin | NMOS unit 4/16 over a res_high_po 0.35 x 160; PMOS mirror 13/13 (169 um2 a device) | match, 40 draws at tt: test_ratio, dac_sigma | dac_sigma 0.146% (limit 0.5, stretch 0.25); test_ratio mean 0.22%, sigma 0.61%, mean +- 3 sigma -1.61 to +2.05% (limit 3%); schematic only: the rows ask for the extracted layout (layout_dac pending) |
| R9 | CI time at risk | whole-channel transients at a 2 ns print step; benches share one stimulus include and no results; the mismatch run is DC only | CI's duration; slowest bench | `.ci/run` on a clean clone with an empty HOME, three times: 1109, 1319 and 1212 s (18.5 to 22 min) on 8 cores, nearly all of it `signoff run`; slowest bench dark (58 us of transient, about 5 min a corner), then test (3.3 to 3.5 min) and conv (about 2.7 min), with 8 runs side by side: the 30 us whole-channel transients take about 3 minutes, test a little over |

## Second review (cases 1 and 2)

The cases of the second review of the plan, found by reading; each was checked by the
shortest run that shows it. (Its issue named a separate file for them; the project keeps
one review table, this one.)

| case | finding | where it stands | test or run | result |
|---|---|---|---|---|
| C1 | The INL row cannot see the comparator's overdrive-dependent delay | not built yet: the model (signoff/pending, model) must apply the clock-to-q delay against overdrive to each DAC edge, from a bench through the real comparator and latch at its corner; the comparator is measured now | benches/blocks/cmp_delay.sp at tt, ss_cold and ff_hot (doc/blocks/comparator.md) | the case holds in kind, smaller in size: this comparator decides in 1.36 ns at 1 mV at ss_cold (0.89 ns at 100 mV and more), so an on-event at 1 mV and an off-event at 100 mV differ by 0.47 ns, about 5 fC, against the 13 fC of the case's 0.7 ns regeneration constant; at tt the spread is 0.15 ns (1.5 fC). On transistors the conversion at 2.5 uA is within 1 count at every corner (signoff run); INL needs the model |
| C2 | After a dark period the integrator sits at the rail and the next count is low | fixed: the logic restarts the sequence (rst pulse, settling) after every window with no ones, so the integrator is re-centred at least once a window in the dark (rtl/alacount_logic.sv); the project's own row dark_start holds the first window after a dark period to the conversion row's 4 counts | benches/dark.sp (row dark_start, every corner in the signoff run); tests/logic/tb_alacount_logic.sv checks the restart | the case held: with 5 pC left on Cint (vout clipped at 1.94 V, sum drooped to 0.80 V), the window after the light returns read 7 (ideal 12.8, error -5.8) with back-to-back windows, and reads 13 (+0.2) with the restart, ff_hot (doc/runs/dark.txt). The measured error current at ff_hot flows out of sum (-0.0011 nA), the sign that drives the drift |
