import os, sys
HERE = os.path.dirname(os.path.abspath(__file__))
XSCHEM = os.path.dirname(HERE)
sys.path.insert(0, HERE)
from sch import Sch, sym
PORTS = [('avdd', 'inout'), ('avss', 'inout'), ('itest', 'inout'), ('ibp_test', 'inout'), ('sum', 'inout'),
         ('dump', 'inout'), ('iin', 'inout'), ('vref', 'inout'), ('tm', 'in'), ('rst', 'in')]
def build(path):
    s = Sch()
    for nm, d in PORTS:
        s.port(nm, d)
    # cascoded PMOS mirror; gate vgp = itest shifted down by an lvt source follower
    s.mos("MP1", "pfet_01v8", "y1", "vgp", "avdd", "avdd", 13, 13, 1, "mirror input: W/L 13/13 (169 um2): 0.4% sigma a device (85 um2 gave 0.58%)")
    s.mos("MP1c", "pfet_01v8", "itest", "vgp", "y1", "avdd", 20, 0.5, 1, "cascode, gate on vgp: wide, Vsg 0.2 to 0.3 V below MP1's, that is MP1's Vsd")
    s.mos("MP2", "pfet_01v8", "y2", "vgp", "avdd", "avdd", 13, 13, 1, "mirror output: as MP1, same Vsd through the same cascode")
    s.mos("MP2c", "pfet_01v8", "tbo", "vgp", "y2", "avdd", 20, 0.5, 1, "output cascode: as MP1c")
    s.mos("MSF", "nfet_01v8_lvt", "avdd", "itest", "vgp", "avss", 8, 1, 1, "level shift: lvt follower, itest = vgp + 0.45..0.57 V (R7)")
    s.mos("MCit", "pfet_01v8", "avdd", "itest", "avdd", "avdd", 15, 15, 1, "itest compensation: MOS cap about 1.8 pF, dominant pole of the follower loop")
    # follower bias: ibp_test (unit leg) sinks from an lvt PMOS diode, mirrored at half into an NMOS diode
    s.mos("MPb", "pfet_01v8_lvt", "ibp_test", "ibp_test", "avdd", "avdd", 2, 2, 1, "lvt diode for ibp_test: node near 0.9 V at ss_cold, leg compliance")
    s.mos("MPbo", "pfet_01v8_lvt", "vk", "ibp_test", "avdd", "avdd", 1, 2, 1, "half copy: 0.625 uA")
    s.mos("MNd", "nfet_01v8", "vk", "vk", "avss", "avss", 2, 4, 1, "NMOS diode for the follower's sink")
    s.mos("MNk", "nfet_01v8", "vgp", "vk", "avss", "avss", 2, 4, 1, "follower sink 0.625 uA: works down to 0.15 V (vgp 0.3 V at ss_cold)")
    # steering pair: tm=1 -> sum, tm=0 -> dump, never off
    s.mos("MSs", "pfet_01v8_lvt", "sum", "tmb", "tbo", "avdd", 2, 0.35, 1, "test steering to sum (tm=1): lvt PMOS, Vsg = tbo (1 V and up); an NMOS at 0.9 V is off at ss_cold")
    s.mos("MSd", "pfet_01v8_lvt", "dump", "tm", "tbo", "avdd", 2, 0.35, 1, "test steering to dump (tm=0)")
    # logic: tmb, rel = nor(tm, rst), relb
    s.mos("MI1p", "pfet_01v8", "tmb", "tm", "avdd", "avdd", 0.84, 0.15, 1, "tmb inverter")
    s.mos("MI1n", "nfet_01v8", "tmb", "tm", "avss", "avss", 0.42, 0.15, 1, "minimum NMOS, half the PMOS width: static gate")
    s.mos("MNRp1", "pfet_01v8", "nr1", "tm", "avdd", "avdd", 1.68, 0.15, 1, "rel = nor(tm, rst)")
    s.mos("MNRp2", "pfet_01v8", "rel", "rst", "nr1", "avdd", 1.68, 0.15, 1, "series PMOS pair 2x wide: static gate")
    s.mos("MNRn1", "nfet_01v8", "rel", "tm", "avss", "avss", 0.42, 0.15, 1, "parallel NMOS, minimum")
    s.mos("MNRn2", "nfet_01v8", "rel", "rst", "avss", "avss", 0.42, 0.15, 1, "parallel NMOS, minimum")
    s.mos("MI2p", "pfet_01v8", "relb", "rel", "avdd", "avdd", 0.84, 0.15, 1, "relb inverter")
    s.mos("MI2n", "nfet_01v8", "relb", "rel", "avss", "avss", 0.42, 0.15, 1, "minimum NMOS: static gate")
    # release switch: iin to sum when rel, else iin parked on vref
    s.mos("MRn", "nfet_01v8_lvt", "iin", "rel", "sum", "avss", 2, 0.15, 1, "release TG: lvt pair conducts at 0.9 V at ss_cold")
    s.mos("MRp", "pfet_01v8_lvt", "iin", "relb", "sum", "avdd", 2, 0.35, 1, "PMOS half of the release TG: lvt L 0.35 (the lvt PMOS minimum)")
    s.mos("MKn", "nfet_01v8_lvt", "iin", "relb", "vref", "avss", 2, 0.15, 1, "park TG: iin on vref while released is off")
    s.mos("MKp", "pfet_01v8_lvt", "iin", "rel", "vref", "avdd", 2, 0.35, 1, "PMOS half of the park TG: as MRp")
    s.write(path, "testbranch: 1.25 uA cascoded PMOS mirror (test current), steering to sum/dump, release switch")
if __name__ == "__main__":
    build(os.path.join(XSCHEM, "testbranch.sch")); sym(os.path.join(XSCHEM, "testbranch.sym"), PORTS)
