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

if __name__ == "__main__":
    pfd()
