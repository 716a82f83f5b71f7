* Alacount whole-channel set-up, shared by the conv, test and leak benches (stimulus only;
* the benches share no results). The deck that includes it defines:
*   .model alacount_logic d_cosim ... (the compiled logic, path under $ROOT)
*   .param tmreq (0 or 1), holdon (time hold rises; 1 = never), iin via {iin} or isens_on.
* {vdd} comes from the corner.
*
* Timing, one clock period T = 100 ns:
*   0 to 1 us      avdd, vref and the reference current ramp from 0, rst_n low (rst = 1)
*   1.025 us       first rising clock edge (then every 100 ns; falling edges at 75 ns)
*   2.0 us         rst_n released, between two falling edges
*   after 4 more falling edges rst falls; 16 settling bits; then 256-bit windows.
* The count is read one falling edge after valid first rises.

* ---- supply: bench source through 1 ohm (cable, bond wire and pad) ----
vavdd avdd_s 0 pwl(0 0 1u {vdd})
ravdd avdd_s avdd 1
* avss is the ground node 0

* ---- reference 0.9 V from the bench through 100 ohm (the plan's figure) ----
vvref vref_s 0 pwl(0 0 1u 0.9)
rvref vref_s vref 100

* ---- 10 uA bench reference current, drawn from avdd into iref ----
iiref avdd iref pwl(0 0 1u 10u)

* ---- clock: 10 MHz from the bench through 50 ohm, 1 ns edges ----
vclk clk_s 0 pulse(0 {vdd} 1.025u 1n 1n 49n 100n)
rclk clk_s clk 50

* ---- sensor: bench current source shunted by 10 pF and 100 Mohm, returned to vref ----
* Current flows out of the source into the iin pin.
isens vref iin dc {iin}
csens iin vref 10p
rsens iin vref 100meg

* ---- static pins through 1 kohm: hold, trim code 8 (1000b) ----
vhold hold_s 0 pwl(0 0 {holdon} 0 {holdon+1n} {vdd})
rhold hold_s hold 1k
rtrim3 trim3 avdd 1k
rtrim2 trim2 0 1k
rtrim1 trim1 0 1k
rtrim0 trim0 0 1k

* ---- the IP ----
xdut avdd 0 vref iref clk iin rst hold tm trim3 trim2 trim1 trim0 q alacount_analog

* ---- the logic, in Icarus through d_cosim ----
* Tester pins rst_n and tm_req as digital sources with 1 ns edges.
vrstn rstn_a 0 pwl(0 0 2u 0 2.001u {vdd})
vtmreq tmreq_a 0 {tmreq*vdd}
* logic input pin load: 5 fF each on q and clk (an input buffer)
cq_in q 0 5f
* Bridges: threshold at half the supply, 50 ps delay (the logic's input buffer), and
* outputs with 1 ns edges through 500 ohm (the logic's output driver) into the analog pins.
.model lg_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=50p fall_delay=50p
.model lg_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=1n t_fall=1n
aclkin [clk rstn_a tmreq_a q] [d_clk d_rstn d_tmreq d_q] lg_in
alogic [d_clk d_rstn d_tmreq d_q]
+ [d_rst d_tm d_c8 d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0 d_valid d_pass d_ovr] alacount_logic
aout [d_rst d_tm d_c8 d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0 d_valid d_pass d_ovr]
+ [rst_o tm_o c8 c7 c6 c5 c4 c3 c2 c1 c0 valid pass ovr] lg_out
rrst_o rst_o rst 500
rtm_o tm_o tm 500

.csparam vdd_c={vdd}
