import os, sys
HERE = os.path.dirname(os.path.abspath(__file__))
XSCHEM = os.path.dirname(HERE)
sys.path.insert(0, HERE)
from sch import Sch, sym
P = dict(WS=4, WU=4, LU=16, WR=0.35, LR=160, WC=8, LC=2, NFC=2, WF=1, LF=4, LRB=25, LRF=50)
PORTS = [('avdd', 'inout'), ('avss', 'inout'), ('iref', 'in'), ('vgn', 'out'), ('vcn', 'out'),
         ('sum', 'inout'), ('dump', 'inout'), ('q', 'in'), ('qb', 'in'),
         ('trim3', 'in'), ('trim2', 'in'), ('trim1', 'in'), ('trim0', 'in'), ('itest', 'out')]

def unit(s, tag, drain, first):
    n1 = "unit: W/L 4/16, 64 um2: 0.4 mV sigma Vth, 0.15% of 1.25 uA under 0.2 V degeneration" if first else ""
    n2 = "160 kohm (W 0.35, L 160, 56 um2): 0.2 V at 1.25 uA, 0.28% sigma" if first else ""
    n3 = "cascode W/L 8/2: weak inversion, Vdsat near 0.1 V" if first else ""
    s.mos(f"MN{tag}", "nfet_01v8", f"x{tag}", "vgn", f"s{tag}", "avss", P['WU'], P['LU'], 1, n1)
    s.res(f"R{tag}", f"s{tag}", "avss", "avss", P['WR'], P['LR'], n2)
    s.mos(f"MC{tag}", "nfet_01v8", drain, "vcn", f"x{tag}", "avss", P['WC'], P['LC'], P['NFC'], n3)

def build(path):
    s = Sch()
    for nm, d in PORTS:
        s.port(nm, d)
    # master: 8 units, cascode drains on vgn (diode through the cascode)
    for k in range(1, 9):
        unit(s, f"m{k}", "vgn", k == 1)
    for k in range(1, 8):
        unit(s, f"o{k}", "iout", False)
    unit(s, "t1", "itest", False)
    s.note(0, -200, "master m1..m8 (iref), output o1..o7, test t1; dummies not drawn in this first cut")
    # fine cell: one 2-unit degenerated device, drain split by 64 cascode fingers of W 1, L 4
    s.mos("MNfa", "nfet_01v8", "xf", "vgn", "sfa", "avss", P['WU'], P['LU'], 1, "fine cell: 2 units (as the units) with one drain xf")
    s.res("Rfa", "sfa", "avss", "avss", P['WR'], P['LR'], "the unit resistor, one for each half of the fine cell")
    s.mos("MNfb", "nfet_01v8", "xf", "vgn", "sfb", "avss", P['WU'], P['LU'], 1, "second half of the fine cell: a unit device")
    s.res("Rfb", "sfb", "avss", "avss", P['WR'], P['LR'], "as Rfa")
    fing = [(24, "iout", "o", "24 fingers fixed to the output"), (1, "t0", "b0", "trim0: 1 finger"),
            (2, "t1", "b1", "trim1: 2 fingers"), (4, "t2", "b2", "trim2: 4 fingers"), (8, "t3", "b3", "trim3: 8 fingers"),
            (25, "dump", "d", "25 fingers always to dump")]
    for nfg, d, tag, note in fing:
        for j in range(1, nfg + 1):
            s.mos(f"MCf{tag}_{j}", "nfet_01v8", d, "vcn", "xf", "avss", P['WF'], P['LF'], 1,
                  (note + ("; each finger its own instance W/L 1/4 (nf or wide devices do not split exactly): 1.8 mV sigma, split 0.08% FS" if tag == "o" else "")) if j == 1 else "")
    # trim steering: static switches at the finger drains
    for b in range(4):
        s.mos(f"MTo{b}", "nfet_01v8_lvt", "iout", f"trim{b}", f"t{b}", "avss", 1, 0.15, 1,
              "trim switch: lvt, at most 0.31 uA, Vds of mV" if b == 0 else "")
        s.mos(f"MTd{b}", "nfet_01v8_lvt", "dump", f"trimb{b}", f"t{b}", "avss", 1, 0.15, 1,
              "dump side of the trim switch: as MTo" if b == 0 else "")
        s.mos(f"MIp{b}", "pfet_01v8", f"trimb{b}", f"trim{b}", "avdd", "avdd", 0.84, 0.15, 1, "trim inverter" if b == 0 else "")
        s.mos(f"MIn{b}", "nfet_01v8", f"trimb{b}", f"trim{b}", "avss", "avss", 0.42, 0.15, 1,
              "minimum NMOS: static gate" if b == 0 else "")
    # steering pair: q=1 -> sum, q=0 -> dump; the current never turns off
    s.mos("MSs", "nfet_01v8_lvt", "sum", "gs", "iout", "avss", P.get('WS', 2), 0.15, 1, "steering to sum: lvt W/L 4/0.15: small drop at ss_cold keeps iout near dump for the fingers")
    s.mos("MSd", "nfet_01v8_lvt", "dump", "gd", "iout", "avss", P.get('WS', 2), 0.15, 1, "steering to dump: same as to sum")
    # drivers: strong pull-up, weak pull-down, so the switch turning on leads (make before break)
    s.mos("MDsp", "pfet_01v8", "gs", "qb", "avdd", "avdd", 1, 0.15, 1, "driver: fast rise (P 1/0.15)")
    s.mos("MDsn", "nfet_01v8", "gs", "qb", "avss", "avss", 0.42, P.get('LDN', 0.5), 1, "slow fall (N 0.42/0.5): overlap, never both off")
    s.mos("MDdp", "pfet_01v8", "gd", "q", "avdd", "avdd", 1, 0.15, 1, "dump driver: as MDsp")
    s.mos("MDdn", "nfet_01v8", "gd", "q", "avss", "avss", 0.42, P.get('LDN', 0.5), 1, "as MDsn")
    # bias: vgn from the master, vcn from the iref pin (vgn + 10 uA * Rb), filtered
    s.res("Rb", "iref", "vgn", "avss", P['WR'], P['LRB'], f"Rb: 10 uA x about {P['LRB']} kohm lifts vcn over vgn: the mirrors' Vds")
    s.res("Rvcn", "iref", "vcn", "avss", P['WR'], P['LRF'], "vcn filter: no DC current; with Cvcn, 1 MHz")
    s.mos("MCgn", "nfet_01v8", "avss", "vgn", "avss", "avss", 10, 10, 1, "vgn decoupling: MOS cap 100 um2, about 0.9 pF")
    s.mos("MCcn", "nfet_01v8", "avss", "vcn", "avss", "avss", 10, 10, 1, "vcn decoupling: MOS cap 100 um2, about 0.9 pF")
    s.write(path, "dac: 10 uA never-off NMOS DAC, degenerated cascoded units of 1.25 uA, offset-binary fine trim, steering pair")

if __name__ == "__main__":
    build(os.path.join(XSCHEM, "dac.sch")); sym(os.path.join(XSCHEM, "dac.sym"), PORTS)
