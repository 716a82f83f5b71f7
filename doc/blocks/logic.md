# logic: reset sequence, window counter and flags

Source `rtl/alacount_logic.sv`, synthesisable SystemVerilog. It drives the analog's rst and tm,
counts the comparator's ones over 256-clock windows and reports the count to the
microcontroller. Every flop runs on the falling edge of clk. The comparator decides on the
rising edge and its latch holds q for the whole period, so the falling edge samples q half a
period away from any change, and rst and tm move there too, well before the next decision.

## Ports

| port | dir | meaning |
|---|---|---|
| clk | in | 10 MHz, shared with the comparator; the logic uses its falling edge |
| rst_n | in | reset, active low, asynchronous; clears at once, released through two flops |
| tm_req | in | test-mode request, asynchronous, two-flop synchroniser |
| q | in | comparator bit (1 = DAC into sum this period) |
| rst | out | to the analog: Cint shorted, pin parked, q cleared |
| tm | out | to the analog: test current into sum, pin parked |
| count[8:0] | out | ones of the last window, 0 to 256 |
| valid | out | high for one clock after each window's last bit |
| pass | out | tm and 30 <= count <= 34, loaded with count |
| ovr | out | count = 256, loaded with count |

count, pass and ovr hold their values until the next window ends. rst_n clears all of them,
and tm, at once.

## Sequence

| phase | length (falling edges) | rst | q bits |
|---|---|---|---|
| reset | while rst_n is low, then 4 | 1 | ignored |
| settling | 16 | 0 | discarded |
| window | 256, back to back | 0 | counted; count, pass and ovr load and valid pulses at the last bit |

The two flops that release rst_n count toward the 4, so rst falls at the fourth falling edge
after rst_n rises, as it did before the synchroniser was added. The first valid comes at the
276th falling edge after rst_n rises.

Two events restart the sequence from the reset phase:

| event | where the restart edge falls | at that edge |
|---|---|---|
| tm_req changes | the third falling edge after the change (two synchroniser flops, then the restart) | tm takes the new value, rst rises, the partial window is dropped, no valid |
| a window ends with no ones | the window's last edge | valid pulses with count 0, rst rises |

rst then stays high for 4 falling edges from the restart edge. For example, with tm_req held
high through a reset, tm rises at the third falling edge after rst_n and rst falls at the
seventh. The empty-window restart keeps an error current out of sum from walking the
integrator to its rail over a dark period (second design review, case 2); below about 40 nA an
empty window is the right answer, and the restart costs only that window's residue.

## Bench

`tests/logic/tb_alacount_logic.sv` runs in Icarus around the logic and the real-number model
(`model/alacount_model.sv` with `tests/cases/model_params_nominal.txt`, seed 1).
`tests/logic/run.sh` compiles and runs it as the `logic` command bench of
signoff/alacount.toml. It prints every failed check by name, then `failures` (failed checks,
row logic_bench) and `unknown_outputs` (output bits seen X or Z from the first reset on, row
logic_reset). It exits non-zero only when it cannot compile, run or finish, so failed checks
reach the rows as figures.

A scoreboard follows the logic edge by edge from its own picture of the sequence. It counts
the q bits of every window itself, and after every falling edge it checks rst, tm, valid,
count, pass and ovr against that picture. q comes from the model or from the bench, through a
mux. The bench drives exact counts (the first N bits of each window) and drives q high
through reset and settling, so that a bit counted there shows.

| check | stimulus |
|---|---|
| count equals the ones of q, every window | model at 0.5, 1, 2.5, 5, 7.3 and 9 uA (6 windows each), 12 uA, test mode; bench counts |
| model count within 4 of Iin x 256 / 10 uA | the model's in-range windows (a check that the model is wired in) |
| valid for exactly one clock, only at a window's last bit | every edge |
| pass at 30 and 34 but not at 29 or 35 in test mode | bench counts 29, 30, 34, 35 |
| no pass at 29, 30, 34 or 35 in normal mode | bench counts |
| ovr at 256 ones, not at 255 | bench counts |
| count, pass and ovr held between window ends | every edge |
| an empty window restarts: rst at once, next valid 276 edges later | model in the dark (3 windows), bench count 0 |
| tm follows tm_req at the third falling edge, and the change restarts with rst | tm_req changed mid-window, on the model and on bench counts |
| the next valid 279 edges after a mid-window tm_req change | bench counts |
| rst high while rst_n is low and for 4 clocks after | power-up and a reset mid-window in test mode |
| rst_n clears count, valid, pass, ovr and tm at once | reset mid-window while pass is high |
| no output X or Z from the first reset on | power-up with clk, rst_n, tm_req and q unknown for 1 us (clk for its first 100 ns) |

At 12 uA the scoreboard holds the logic to whatever bits the model gives, and the model's
own count there is not judged: over range belongs to the model's benches.

Run: `signoff sim signoff/alacount.toml logic flow --corner tt` in this branch, 88880 checks
over 84 windows with 12 restarts, failures 0, unknown_outputs 0, about 2 s. The planted fault
`tests/faults/logic_pass_window.patch` (pass window 29 to 33) applied to a copy of the project
made the same bench report 1026 failed checks (pass at 29 and 34, and the held pass after
them), so logic_bench fails with it.

## Flow

`flow/run.sh` (`make flow`, or the `flow` command bench) runs the stock OpenROAD flow on the
logic with `flow/config.mk` and `flow/alacount_logic.sdc`, in build/flow, two cores. Then it
times the final database with its extracted parasitics once for each corner, checks antennas on
the final routing, and prints `violations` (routing DRC plus antenna nets), `setup_slack_ns`
and `hold_slack_ns` (the worst of both corners). It exits non-zero when the flow fails, a report
is missing or unread, or the constraints leave an input or endpoint unconstrained.

| setting | value |
|---|---|
| platform | sky130hd (sky130_fd_sc_hd), synthesis through read_slang |
| corners | slow: ss 100 C 1.60 V; fast: ff -40 C 1.95 V (the libraries just outside 1.62 to 1.98 V, -40 to 85 C) |
| derate | 5%, early and late, cells and nets |
| clock | 100 ns; uncertainty 0.5 ns setup, 0.1 ns hold; 1 ns input transition |
| hold margin | HOLD_SLACK_MARGIN 0.1 ns |
| utilisation | 35% core, placement density 0.6 |

| port | budget against the rising edge of clk |
|---|---|
| q | arrives 0 to 10 ns after it (comparator latch); sampled on the falling edge |
| rst, tm | launched on the falling edge, settled 20 ns before the next rising edge |
| count, valid, pass, ovr | the same 20 ns; the microcontroller samples on the rising edge |
| rst_n, tm_req | asynchronous: at most 10 ns from the pin to the synchroniser, no hold check |

Results of the run above (`make flow` gave the same figures):

| figure | slow | fast |
|---|---|---|
| setup slack, clocked paths | 26.66 ns | 28.36 ns |
| setup slack, rst_n and tm_req to their synchronisers (10 ns bound) | 9.28 ns | 9.80 ns |
| hold slack | 0.73 ns | 0.16 ns |
| removal and recovery slack (reset release) | 1.09 / 97.26 ns | 0.36 / 98.70 ns |

| figure | value |
|---|---|
| routing DRC, antenna nets | 0, 0 |
| flip-flops | 40 |
| standard cells | 259: 40 flip-flops, 114 gates and inverters, 24 port and repair buffers, 11 clock buffers and inverters, 70 taps |
| cell area | 2387 um2 |
| die | 76.6 x 76.6 um (core 5238 um2) |
| flow time | 155 to 183 s (about 3 minutes) on two cores |

The worst setup slack that the row sees, 9.28 ns, is the bound on the asynchronous inputs;
every clocked path has more than 26 ns.

![Routed logic](../plots/layout_logic.png)

doc/plots/layout_logic.png is the final GDS of `make flow` drawn by KLayout (wells, diffusion,
poly, li and met1 to met4 with their vias; met5 is left out).

Not run: the routed netlist in simulation (the bench runs the RTL), and power.
