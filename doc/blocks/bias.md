# bias: unit copies for the OTA and the test branch

Leaf cell `xschem/bias.sch` / `bias.sym`; the .sch is the source, drawn in xschem with each size's reason beside its device. Netlist: `make build/netlist/bias.spice`.
Nine copies of the DAC unit (nfet_01v8 4/16, res_high_po 0.35 x 160, cascode nfet_01v8 8/2)
on the DAC's vgn and vcn, outside the DAC array, and a PMOS turnaround. Every current is a
copy of iref through the DAC's master; nothing here is self-biased; nothing switches.

## Ports (subckt order)

| port | dir | DC level / current |
|---|---|---|
| avdd, avss | supply | |
| vgn, vcn | in | from the dac cell (gates only: no DC current) |
| ibp_ota | inout | sinks 5 uA (4 units) from the OTA's PMOS diode; needs >= about 0.55 V at ss_cold. The top's DAC feed-forward mirrors 6.25 uA from the same diode. |
| ibn_ota | inout | sources 5 uA into the OTA's NMOS diode (pfet_01v8_lvt 4/4 turnaround) |
| ibp_test | inout | sinks 1.25 uA (1 unit) from the test branch's lvt PMOS diode |

Total 16.25 uA (5 + 1.25 + 5 through the legs, 5 out of the PMOS turnaround): within 25 uA.
The PMOS turnaround is pfet_01v8_lvt so that its diode node stays near 0.8 V at ss_cold,
where the legs need about 0.55 V.

## Measured (schematic, benches/blocks/dac_dc.sp, loads: stand-in diodes PMOS lvt 4/2 and NMOS 2/2)

| figure | tt | ss_cold (res high) | ff_hot |
|---|---|---|---|
| ibp_ota | 5.000 uA | 5.000 uA | 5.000 uA |
| ibn_ota | 5.010 uA | 4.976 uA | 5.040 uA |
| ibp_test | 1.250 uA | 1.250 uA | 1.250 uA |

Not run: with the real OTA (its cell was not there); the bench's OTA diodes are stand-ins.
Open: the OTA's PMOS diode must leave ibp_ota at >= 0.55 V at ss_cold (1.62 V, -40 C);
a pfet_01v8 diode at 5 uA does not (see failures).

## Design failures

- With pfet_01v8 diodes (turnaround and OTA stand-in) at ss_cold, ibn_ota was 3.54 uA and
  ibp_ota 4.40 uA. Cause: a pfet_01v8 diode at 5 uA needs about 1.25 to 1.3 V of Vsg at
  -40 C, leaving the unit legs' drains near 0.35 V, under their 0.5 to 0.55 V compliance.
  Fix: the turnaround is pfet_01v8_lvt (4.98 uA). The OTA's diode is the OTA's choice.
