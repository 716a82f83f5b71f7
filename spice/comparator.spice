* comparator: StrongARM latch + NAND SR latch with clear (Alacount).
* Ports: avdd avss inp inn clk clr q qb
*   inp, inn  : inputs near 0.9 V (top: inp = vref, inn = vout)
*   clk       : reset while 0, decide on the rising edge (10 MHz, 50 %)
*   clr       : 1 forces q = 0, qb = 1 (DAC to dump), asynchronous
*   q, qb     : q = 1 when v(inp) > v(inn) at the last rising clock edge; held a whole period
* Needs build/netlist/strongarm.spice and build/netlist/srlatch.spice (from xschem/).
* StrongARM polarity: inp > inn pulls outn low, so outn is the active-low set and outp the
* active-low reset of the latch.
.subckt comparator avdd avss inp inn clk clr q qb
xsa avdd avss inp inn clk outp outn strongarm
xsr avdd avss outn outp clr q qb srlatch
.ends comparator
