import os, sys
HERE = os.path.dirname(os.path.abspath(__file__))
XSCHEM = os.path.dirname(HERE)
sys.path.insert(0, HERE)
from sch import Sch, sym
from dac import unit
PORTS = [('avdd', 'inout'), ('avss', 'inout'), ('vgn', 'in'), ('vcn', 'in'),
         ('ibp_ota', 'inout'), ('ibn_ota', 'inout'), ('ibp_test', 'inout')]
def build(path):
    s = Sch()
    for nm, d in PORTS:
        s.port(nm, d)
    s.note(0, -200, "legs copy the DAC unit on vgn/vcn: ibp_ota 4 units (5 uA sunk), ibp_test 1 unit, ibn_ota 4 units into a PMOS turnaround")
    for k in range(1, 5):
        unit(s, f"p{k}", "ibp_ota", k == 1)
    unit(s, "t1", "ibp_test", False)
    for k in range(1, 5):
        unit(s, f"n{k}", "pd", False)
    s.mos("MPd", "pfet_01v8_lvt", "pd", "pd", "avdd", "avdd", 4, 4, 1, "PMOS turnaround diode, 5 uA: lvt W/L 4/4, so that pd stays near 0.8 V for the legs at ss_cold")
    s.mos("MPo", "pfet_01v8_lvt", "ibn_ota", "pd", "avdd", "avdd", 4, 4, 1, "sources 5 uA into the OTA's NMOS diode")
    s.write(path, "bias: unit copies of the DAC's iref-fed master, 16.25 uA in all")
if __name__ == "__main__":
    build(os.path.join(XSCHEM, "bias.sch")); sym(os.path.join(XSCHEM, "bias.sym"), PORTS)
