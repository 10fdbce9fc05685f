import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from schgen import Sch

OUT = (sys.argv[1] if len(sys.argv) > 1 else "cells") + "/"

def pfd():
    s = Sch()
    for kind, net in [("ipin", "ref"), ("ipin", "fb"), ("opin", "up"), ("opin", "upb"), ("opin", "dn"), ("opin", "dnb"),
                      ("iopin", "vdd"), ("iopin", "vss")]:
        s.port(kind, net)
    s.std("dfrbp_1", "xup", {"Q": "qup", "Q_N": "qupb", "CLK": "ref", "D": "vdd", "RESET_B": "clear"},
          "reference flop, only the rising edge counts")
    s.std("dfrbp_1", "xdn", {"Q": "qdn", "Q_N": "qdnb", "CLK": "fb", "D": "vdd", "RESET_B": "clear"})
    s.std("dlygate4sd3_1", "xmatch", {"A": "fb", "X": "unused"}, "fb dummy for the tvc delay line on ref")
    s.std("nand2_1", "xand", {"Y": "both", "A": "qup", "B": "qdn"})
    s.std("dlygate4sd1_1", "xdelay", {"A": "both", "X": "clear"},
          "reset delay, keeps both outputs at full swing near zero phase")
    # up from Q_N and upb from Q, so up rises one stage before upb falls and the tvc steering makes before it breaks
    s.std("inv_4", "xbup", {"A": "qupb", "Y": "up"},
          "up from Q_N, upb from Q: up rises a stage before upb falls, so the tvc steering makes before it breaks")
    s.std("inv_4", "xbupb", {"A": "qup", "Y": "upb"})
    s.std("inv_4", "xbdn", {"A": "qdnb", "Y": "dn"})
    s.std("inv_4", "xbdnb", {"A": "qdn", "Y": "dnb"})
    for net in ("up", "upb", "dn", "dnb"):
        s.wire(net, "6f")
    s.write(OUT + "pfd.sch")

def tvc():
    s = Sch()
    for kind, net in [("ipin", "up"), ("ipin", "upb"), ("ipin", "dn"), ("ipin", "dnb"), ("ipin", "ref"), ("ipin", "done"),
                      ("opin", "sample"), ("opin", "vinp"), ("opin", "vinn"), ("ipin", "ibias"),
                      ("iopin", "vdd"), ("iopin", "vss")]:
        s.port(kind, net)
    s.mos("sg13_lv_nmos", "MB0", "ibias", "ibias", "vss", "vss", "2u", "2u", "20 uA bias diode, strong inversion for a flat mirror")
    s.mos("sg13_lv_nmos", "MB1", "pbias", "ibias", "vss", "vss", "2u", "2u")
    s.mos("sg13_lv_nmos", "MB4", "pcas", "ibias", "vss", "vss", "2u", "2u")
    s.mos("sg13_lv_pmos", "MB2", "xref", "pbias", "vdd", "vdd", "4u", "0.5u", "reference, 1:10 to each source")
    s.mos("sg13_lv_pmos", "MB2C", "pbias", "pcas", "xref", "vdd", "1.2u", "0.13u",
          "cascoded reference holds its drain where the sources sit")
    s.mos("sg13_lv_pmos", "MB3", "pcas", "pcas", "vdd", "vdd", "1u", "1.2u", "cascode bias, sources 0.3 V from vdd")
    for side in ("P", "N"):
        node = side.lower()
        s.mos("sg13_lv_pmos", f"MS{side}", f"x{node}", "pbias", "vdd", "vdd", "4u", "0.5u",
              "200 uA source" if side == "P" else None, m=10)
        s.mos("sg13_lv_pmos", f"MC{side}", f"s{node}", "pcas", f"x{node}", "vdd", "6u", "0.13u",
              "cascode, small drain so s adds little to the integrating cap" if side == "P" else None, m=2)
    W = "2u"
    # two-level steering: vinp takes the current only while up is high and dn low
    s.mos("sg13_lv_nmos", "MP1", "sp", "dnb", "sp2", "vss", W, "0.13u", "steering, 2 switches in every path")
    s.mos("sg13_lv_nmos", "MP2", "sp", "dn", "dumpp", "vss", W, "0.13u")
    s.mos("sg13_lv_nmos", "MP5", "dumpp", "vdd", "vss", "vss", W, "0.13u", "matches the drop of the other paths")
    s.mos("sg13_lv_nmos", "MP3", "sp2", "up", "vinp", "vss", W, "0.13u")
    s.mos("sg13_lv_nmos", "MP4", "sp2", "upb", "vss", "vss", W, "0.13u")
    s.mos("sg13_lv_nmos", "MN1", "sn", "upb", "sn2", "vss", W, "0.13u")
    s.mos("sg13_lv_nmos", "MN2", "sn", "up", "dumpn", "vss", W, "0.13u")
    s.mos("sg13_lv_nmos", "MN5", "dumpn", "vdd", "vss", "vss", W, "0.13u")
    s.mos("sg13_lv_nmos", "MN3", "sn2", "dn", "vinn", "vss", W, "0.13u")
    s.mos("sg13_lv_nmos", "MN4", "sn2", "dnb", "vss", "vss", W, "0.13u")
    CW = "7.4u"
    s.cmim("CP", "vinp", "bottomp", CW, CW, "with sp and the sar island, 200 fF at vinp")
    s.cmim("CN", "vinn", "bottomn", CW, CW)
    s.mos("sg13_lv_nmos", "MBP", "bottomp", "track", "vss", "vss", "4u", "0.13u", "bottom plate, opens first")
    s.mos("sg13_lv_nmos", "MBN", "bottomn", "track", "vss", "vss", "4u", "0.13u")
    s.mos("sg13_lv_nmos", "MRP", "vinp", "reset", "vss", "vss", "2u", "0.13u", "reset to vss")
    s.mos("sg13_lv_nmos", "MRN", "vinn", "reset", "vss", "vss", "2u", "0.13u")
    # sample delay from the rising edge of ref
    chain = ["ref", "sd1", "sd2", "sd3", "sd4"]
    cells = ["dlygate4sd3_1"] * 3 + ["dlygate4sd1_1"]
    for i in range(4):
        s.std(cells[i], f"xsd{i}", {"A": chain[i], "X": chain[i + 1]},
              "1.5 ns sample delay" if i == 0 else None)
    s.std("inv_1", "xdoneb", {"A": "done", "Y": "doneb"})
    s.std("dfrbp_1", "xsample", {"Q": "sampled", "Q_N": "track", "CLK": "sd4", "D": "vdd", "RESET_B": "doneb"},
          "sample set by delayed ref, cleared by done")
    s.std("buf_4", "xbsample", {"A": "sampled", "X": "sample"}, "sar clock and clear, after the bottom plates open")
    # reset one-shot after sample falls
    chain = ["sample", "rd1", "rd2", "rd4"]
    cells = ["dlygate4sd3_1", "dlygate4sd3_1", "dlygate4sd2_1"]
    for i in range(3):
        s.std(cells[i], f"xrd{i}", {"A": chain[i], "X": chain[i + 1]},
              "0.9 ns reset, ends before 7.5 ns after a timeout at ss" if i == 0 else None)
    s.std("and2_1", "xreset", {"X": "reset", "A": "track", "B": "rd4"})
    for net in ("vinp", "vinn"):
        s.wire(net, "3f")
    s.wire("sample", "6f")
    s.write(OUT + "tvc.sch")

if __name__ == "__main__":
    pfd()
    tvc()
