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

def sar():
    s = Sch()
    for kind, net in [("ipin", "vinp"), ("ipin", "vinn"), ("ipin", "vrefp"), ("ipin", "vrefn"), ("ipin", "sample"),
                      ("opin", "code3"), ("opin", "code2"), ("opin", "code1"), ("opin", "code0"), ("opin", "done"),
                      ("iopin", "vdd"), ("iopin", "vss")]:
        s.port(kind, net)
    # comparator, pmos-input double tail for inputs near vss
    s.mos("sg13_lv_pmos", "MT", "tail", "clkb", "vdd", "vdd", "8u", "0.13u", "first stage tail")
    s.mos("sg13_lv_pmos", "MIP", "dp", "vinp", "tail", "vdd", "3u", "0.34u", "input pair, 1 um2 for 3 mV offset")
    s.mos("sg13_lv_pmos", "MIN", "dn", "vinn", "tail", "vdd", "3u", "0.34u")
    s.mos("sg13_lv_nmos", "MRP", "dp", "clkb", "vss", "vss", "2u", "0.13u", "first stage reset low")
    s.mos("sg13_lv_nmos", "MRN", "dn", "clkb", "vss", "vss", "2u", "0.13u")
    s.mos("sg13_lv_pmos", "MHP", "op", "dp", "vdd", "vdd", "3u", "0.13u", "hold outputs high until released")
    s.mos("sg13_lv_pmos", "MHN", "on", "dn", "vdd", "vdd", "3u", "0.13u")
    s.mos("sg13_lv_pmos", "MLP", "op", "on", "vdd", "vdd", "2.5u", "0.13u", "latch holds the winner high")
    s.mos("sg13_lv_pmos", "MLN", "on", "op", "vdd", "vdd", "2.5u", "0.13u")
    s.mos("sg13_lv_nmos", "MKP", "op", "on", "latch", "vss", "2u", "0.13u", "latch pulls down the later output")
    s.mos("sg13_lv_nmos", "MKN", "on", "op", "latch", "vss", "2u", "0.13u")
    s.mos("sg13_lv_nmos", "MT2", "latch", "clk", "vss", "vss", "6u", "0.13u", "latch tail")
    s.std("inv_2", "xhigh", {"A": "on", "Y": "high"}, "high: vinp above vinn")
    s.std("inv_2", "xlow", {"A": "op", "Y": "low"})
    s.std("and2_1", "xidle", {"X": "idle", "A": "on", "B": "op"})

    # asynchronous clock, next compare as soon as both outputs are high again
    s.std("nor2_1", "xrun", {"Y": "running", "A": "finished", "B": "t8"})
    s.std("nand2_1", "xenable", {"Y": "enableb", "A": "sample", "B": "running"})
    s.std("nand2_2", "xgo", {"Y": "go", "A": "on", "B": "op"}, "next compare once both outputs are high again")
    s.std("nor2_2", "xfire", {"Y": "fire", "A": "go", "B": "enableb"}, "light load, fast edge into the tail drivers")
    s.std("inv_4", "xclkb", {"A": "fire", "Y": "clkb"})
    s.std("inv_2", "xclk", {"A": "clkb", "Y": "clk"})

    # step counter, advanced as the comparator resets
    chain = ["vdd", "f3", "f2", "f1"]
    for i in range(3):
        s.std("dfrbp_1", f"xf{3 - i}", {"Q": chain[i + 1], "Q_N": chain[i + 1] + "b", "CLK": "idle", "D": chain[i],
                                         "RESET_B": "sample"}, "decision count" if i == 0 else None)

    # decision latches, set by the comparator in their own step and cleared while sample is low
    s.std("nand2_1", "xs3h", {"Y": "s3h", "A": "high", "B": "f3b"})
    s.std("nand2_1", "xs3l", {"Y": "s3l", "A": "low", "B": "f3b"})
    for k, (after, before) in {2: ("f3", "f2b"), 1: ("f2", "f1b")}.items():
        s.std("nand3_1", f"xs{k}h", {"Y": f"s{k}h", "A": "high", "B": after, "C": before})
        s.std("nand3_1", f"xs{k}l", {"Y": f"s{k}l", "A": "low", "B": after, "C": before})
    s.std("nand2_1", "xs0h", {"Y": "s0h", "A": "high", "B": "f1"})
    s.std("nand2_1", "xs0l", {"Y": "s0l", "A": "low", "B": "f1"})
    # the bits clear a little after sample falls, so the code register closes first
    s.std("dlygate4sd1_1", "xkeep0", {"A": "sample", "X": "sampled"},
          "bits clear 0.1 ns after sample falls, so the code latch closes first")
    s.std("or2_2", "xkeep", {"X": "keep", "A": "sample", "B": "sampled"})
    for k in (3, 2, 1, 0):
        for side in ("h", "l"):
            s.std("nand2_1", f"x{side}{k}", {"Y": f"{side}{k}", "A": f"s{k}{side}", "B": f"{side}{k}b"})
            s.std("nand2_2" if k else "nand2_1", f"x{side}{k}b", {"Y": f"{side}{k}b", "A": f"{side}{k}", "B": "keep"})
    s.std("nand2_1", "xfinished", {"Y": "finished", "A": "h0b", "B": "l0b"})

    # cdac: raise the lower side by 4, 2 and 1 lsb, all bottom plates at vrefn while sample is low
    sizes = {2: "3.6u", 1: "2.53u", 0: "1.77u"}
    for k in (3, 2, 1):
        for side, drive, top in (("p", f"l{k}b", "vinp"), ("n", f"h{k}b", "vinn")):
            bottom = f"d{k - 1}{side}"
            s.mos("sg13_lv_pmos", f"MD{k - 1}{side}P", bottom, drive, "vrefp", "vdd", "6u", "0.13u",
                  "bottom plate driver, settles in 50 ps" if k == 3 and side == "p" else None)
            s.mos("sg13_lv_nmos", f"MD{k - 1}{side}N", bottom, drive, "vrefn", "vss", "3u", "0.13u")
            w = sizes[k - 1]
            s.cmim(f"C{k - 1}{side}", top, bottom, w, w, f"{2 ** (k - 1)} x 5 fF" if side == "p" else None)
    s.cmim("CFP", "vinp", "keep", "4.6u", "4.6u",
           "fixed part, island of 16 units. on keep it lifts the island 0.5 V so the input pair leaves heavy inversion, and drops back once the tvc reset is on")
    s.cmim("CFN", "vinn", "keep", "4.6u", "4.6u")

    # timeout, done and code register
    chain = ["sample"] + [f"t{i}" for i in range(1, 9)]
    cells = ["dlygate4sd3_1"] * 5 + ["dlygate4sd1_1"] * 3
    for i in range(8):
        s.std(cells[i], f"xt{i}", {"A": chain[i], "X": chain[i + 1]}, "2.3 ns timeout" if i == 0 else None)
    s.std("or2_1", "xstop", {"X": "stop", "A": "finished", "B": "t8"})
    s.std("and2_1", "xdone", {"X": "done", "A": "sample", "B": "stop"})
    for k in (3, 2, 1, 0):
        s.std("dlhq_1", f"xc{k}", {"Q": f"code{k}", "D": f"h{k}", "GATE": "done"},
              "code follows the bits while done is high and holds through the next ref edge" if k == 3 else None)
    s.wire("vinp", "2f")
    s.wire("vinn", "2f")
    s.write(OUT + "sar.sch")


if __name__ == "__main__":
    pfd()
    tvc()
    sar()
