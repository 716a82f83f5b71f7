* Alacount analog top: the five blocks, Cint, the reset T-switch, the clear gate and the
* estimated wire loads. Hand-written; the leaf cells (ota, strongarm, srlatch, dac, bias,
* testbranch) come from the xschem netlists in build/netlist/, and the comparator level
* from spice/comparator.spice.
*
* alacount_core has the OTA's output (vo) and the integrator's output net (vout) as two
* ports, and the summing node (sum) as a port, so that the stability bench can break the
* loop there with its probe and close the DC loop around the integrator; the product is
* alacount_analog, which joins vo and vout as one net and keeps sum inside.
*
* Wire loads are estimates for the wires between blocks in the planned floorplan (drawn core
* within 200 x 200 um, Cint beside it): about 0.1 fF a um of minimum-width metal 1 or 2 over
* field and poly, taken at each net's planned length between blocks, plus 2 fF for each via
* stack. They are plain capacitors to avss (a parasitic, not a designed part). The wiring
* inside the drawn blocks (ota, dac, testbranch) comes from their extracted layout; no layout
* joins the blocks yet, so the wires between them stay estimates.

.subckt alacount_core avdd avss vref iref clk iin rst hold tm trim3 trim2 trim1 trim0 q vo vout sum
* integrator OTA: inp = vref, inn = sum, out = vo (vout in the product)
xota avdd avss vref sum vo ibp_ota ibn_ota ota
* comparator: q = 1 when v(vref) > v(vout), i.e. input charge pulled vout below vref
xcmp avdd avss vref vout clk clr q qb comparator
* feedback DAC: never-off 10 uA, q = 1 -> sum, q = 0 -> its dump port, which is wired to vref:
* the dump node is held at the integrator's reference
xdac avdd avss iref vgn vcn sum vref q qb trim3 trim2 trim1 trim0 itest dac
* bias tree: copies of iref for the OTA and the test branch
xbias avdd avss vgn vcn ibp_ota ibn_ota ibp_test bias
* test branch (1.25 uA into sum when tm = 1, else into dump) and the pin's release switch
xtb avdd avss itest ibp_test sum vref iin vref tm rst testbranch

* DAC feed-forward into vout
* A PMOS copy of half the DAC's step goes into vout while q = 1 and into vref while q = 0, so
* the OTA delivers only half of each step. At mid-scale sum then ends an on-period at vref,
* and the DAC's common node (0.27 pF) takes no charge from sum to the dump at switch-off.
* 6.25 uA is half of 10 uA x (1 + 0.24), 0.24 being CC and vout's other loads over Cint; all
* are MIM, so the ratio holds at every corner. Into vref, it also halves the DAC's step there.
xmff1 ffn ibp_ota avdd avdd sky130_fd_pr__pfet_01v8_lvt L=2 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.018 nrs=0.018 sa=0 sb=0 sd=0 m=1
xmff2 ffn ibp_ota avdd avdd sky130_fd_pr__pfet_01v8_lvt L=2 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.018 nrs=0.018 sa=0 sb=0 sd=0 m=1
xmff3 ffn ibp_ota avdd avdd sky130_fd_pr__pfet_01v8_lvt L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.036 nrs=0.036 sa=0 sb=0 sd=0 m=1
* steering, as the test branch's
xmffo vout qb ffn avdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 m=1
xmffr vref q ffn avdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 m=1

* Cint, 5 pF: cap_mim_m3_1 50 x 50 um (about 2 fF/um2). The top plate (first terminal,
* metal 4) is on sum, the sensitive node; the bottom plate (metal 3), with its larger
* parasitic to the substrate, is on vout, which the OTA drives.
xcint sum vout sky130_fd_pr__cap_mim_m3_1 W=50 L=50 MF=1 m=1


* rstb: inverter, minimum devices (drives the T-switch gates, about 10 fF)
xmrn rstb rst avss avss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 m=1
xmrp rstb rst avdd avdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.35 nrs=0.35 sa=0 sb=0 sd=0 m=1

* Reset T-switch across Cint: sum - tmid - vout, closed while rst = 1; while open, tmid is
* held at vref by the shunt gate, so the sum-side switch sees Vds near 0 (sum sits at vref)
* and leaks next to nothing into sum. L = 0.5 um for low off leakage; W 1 um gives about
* 5 kohm a gate at ss_cold, which the reset loop (unity gain) tolerates.
xmt1n sum rst tmid avss sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 m=1
xmt1p sum rstb tmid avdd sky130_fd_pr__pfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 m=1
xmt2n tmid rst vout avss sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 m=1
xmt2p tmid rstb vout avdd sky130_fd_pr__pfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 m=1
* shunt: tmid to vref while rst = 0 (minimum size; it carries only leakage)
xmt3n tmid rstb vref avss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 m=1
xmt3p tmid rst vref avdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.35 nrs=0.35 sa=0 sb=0 sd=0 m=1

* clr = rst or hold: NOR2 then an inverter, minimum devices (static; drives the latch's clr)
xmo1n clrb rst avss avss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 m=1
xmo2n clrb hold avss avss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 m=1
xmo1p nor1 rst avdd avdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0.17 nrs=0.17 sa=0 sb=0 sd=0 m=1
xmo2p clrb hold nor1 avdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0.17 nrs=0.17 sa=0 sb=0 sd=0 m=1
xmcn clr clrb avss avss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 m=1
xmcp clr clrb avdd avdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.35 nrs=0.35 sa=0 sb=0 sd=0 m=1

* Estimated wire loads (length in um at 0.1 fF/um, plus via stacks)
cw_sum   sum      avss 20f   $ sum: OTA, Cint, DAC, test branch, T-switch; 150 um + 3 vias
cw_vout  vout     avss 22f   $ vout: OTA, Cint, comparator, T-switch; 160 um + 3 vias
cw_vref  vref     avss 40f   $ vref: pin, OTA, comparator, test branch, dump wires; 330 um + 4 vias
cw_clk   clk      avss 22f   $ clk: pin to the comparator; 200 um + 1 via
cw_q     q        avss 18f   $ q: latch to DAC drivers, feed-forward switch and the logic's pin; 160 um + 1 via
cw_qb    qb       avss 16f   $ qb: latch to DAC drivers and feed-forward switch; 140 um + 1 via
cw_clr   clr      avss 6f    $ clr: gate to latch; 40 um + 1 via
cw_rst   rst      avss 18f   $ rst: pin to T-switch, test branch, clear gate; 160 um + 1 via
cw_rstb  rstb     avss 8f    $ rstb: to the T-switch; 60 um + 1 via
cw_tm    tm       avss 12f   $ tm: pin to the test branch; 100 um + 1 via
cw_iin   iin      avss 12f   $ iin: pin to the release switch; 100 um + 1 via
cw_itest itest    avss 8f    $ itest: DAC array to the test branch; 60 um + 1 via
cw_ibpo  ibp_ota  avss 10f   $ bias to OTA; 80 um + 1 via
cw_ffn   ffn      avss 4f    $ feed-forward sources to their switches beside the OTA; 20 um + 1 via
cw_ibno  ibn_ota  avss 10f   $ bias to OTA; 80 um + 1 via
cw_ibpt  ibp_test avss 8f    $ bias to test branch; 60 um + 1 via
cw_vgn   vgn      avss 10f   $ DAC to bias; 80 um + 1 via
cw_vcn   vcn      avss 10f   $ DAC to bias; 80 um + 1 via
cw_iref  iref     avss 12f   $ pin to the DAC master; 100 um + 1 via
.ends alacount_core

.subckt alacount_analog avdd avss vref iref clk iin rst hold tm trim3 trim2 trim1 trim0 q
xcore avdd avss vref iref clk iin rst hold tm trim3 trim2 trim1 trim0 q vout vout sum alacount_core
.ends alacount_analog
