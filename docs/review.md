# Alacount review table

The project's record of the plan's design review (the findings R1 to R9 of "Alacount design
review of the plan") and of the cases of the second review, each with its fix in the design
and the test or run that shows it, with that run's result. Every figure here comes from the
schematic (no block is drawn yet) and names its run: `signoff run` is CI's whole run,
`signoff sim ... --corner C` a single bench run, `make TARGET` a recorded sweep.

## First review (R1 to R9)

| id | finding | fix in the design | test or run | result |
|---|---|---|---|---|
| R1 | Input charge piles up on sum during reset; over-range recovery | spice/alacount_analog.spice: the reset T-switch (sum - tmid - vout, tmid held at vref while open) closes while rst = 1; xschem/testbranch.sch: the release switch parks the pin on vref while tm or rst; the logic (rtl/alacount_logic.sv) holds rst for 4 clocks after rst_n, then 16 settling clocks | conv at 9 uA (rows function_tt, conversion); `make overrange` | RESULT_R1 |
| R2 | Trim code 8 is not ratio 1 | xschem/dac.sch: offset-binary fine cell, 64 fingers of 1/32 unit each its own instance, 24 fixed, 1/2/4/8 trimmed, the rest to dump | match (dac_fs_pct at code 8); `make trim` | RESULT_R2 |
| R3 | The leak bench can read 0 nA whatever the leakage | benches/leak.sp: reset to vref, then hold (q = 0) with rst released; v(vout) - v(sum) sampled once a clock at a fixed phase; a known 10 nA second ramp in the same run calibrates Cint out; meas/leakfit.py refuses a railed or out-of-band vout or a poor fit | leak at every corner; tests/test_leakfit.py; the planted fault test_steering_swapped | RESULT_R3 |
| R4 | Stability shown only in the easy loop | benches/stab.sp: Tian's probe at the OTA output in normal mode (real release switch, sensor), test mode and reset, the DC loop closed through the bench; meas/loopgain.py, checked against loops of known return ratio (tests/test_loopgain.py) | stab at every corner, three pm_deg, each judged | RESULT_R4 |
| R5 | Bias port directions contradict | xschem/bias.sch sinks ibp_ota and ibp_test and sources ibn_ota through an lvt PMOS turnaround; the OTA takes both (docs/blocks/ota.md) | the OTA's branch currents in the channel's operating point at every corner (`make biascheck`) | RESULT_R5 |
| R6 | The dump fault could not move the model | the fault belongs inside the dac cell and the model (third issue) | not built yet: listed in signoff/pending (fault_model, model) | not run |
| R7 | Test branch headroom at ss_cold | xschem/testbranch.sch: an lvt source follower shifts the PMOS mirror's gate; its sink is an lvt diode turned around into a plain NMOS sink; lvt PMOS steering pair | test_count at ss_cold; match's test_spare_mv at every corner (`make spare`) | RESULT_R7 |
| R8 | Test-ratio matching budget had no margin | NMOS unit 4/16 over a res_high_po 0.35 x 160; PMOS mirror 13/13 (169 um2 a device) | match, 40 draws at tt: test_ratio, dac_sigma | RESULT_R8 |
| R9 | CI time at risk | whole-channel transient at a 2 ns print step with model parameters from nothing yet (no model); block runs only where rows need them | CI's duration; slowest bench | RESULT_R9 |

## Second review (cases 1 and 2)

| case | finding | where it stands | test or run | result |
|---|---|---|---|---|
| C1 | The INL row cannot see the comparator's overdrive-dependent delay | RESULT_C1_STATE | benches/blocks/cmp_delay.sp at tt and ss_cold (docs/blocks/comparator.md) | RESULT_C1 |
| C2 | After a dark period the integrator sits at the rail and the next count is low | RESULT_C2_STATE | RESULT_C2_RUN | RESULT_C2 |
