import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from gen import Cell
CELLS = sys.argv[1] if len(sys.argv) > 1 else "cells"

def div2(tail_m=15, ef_m=8, load_l="2.6u"):
    c = Cell([("ipin", "inp"), ("ipin", "inn"), ("opin", "outp"), ("opin", "outn"),
              ("ipin", "ibias"), ("iopin", "vcml"), ("iopin", "vss")])
    c.mos("hv_nmos", "M0", "ibias", "ibias", "vss", "vss", "2u", "1u", note="20 uA reference diode, long for matching")
    # clock level shift
    c.npn("Q1", "vcml", "inp", "ckp", note="clock follower, drops the ring level one vbe for the clock pair")
    c.npn("Q2", "vcml", "inn", "ckn")
    c.mos("hv_nmos", "M1", "ckp", "ibias", "vss", "vss", "2u", "1u", m=ef_m, note=f"follower sink {20*ef_m} uA")
    c.mos("hv_nmos", "M2", "ckn", "ibias", "vss", "vss", "2u", "1u", m=ef_m)
    # master latch, transparent while ckp is high
    c.mos("hv_nmos", "M3", "tm", "ibias", "vss", "vss", "2u", "1u", m=tail_m, note=f"latch tail {20*tail_m} uA")
    c.npn("Q3", "mtrack", "ckp", "tm", note="clock pair")
    c.npn("Q4", "mhold", "ckn", "tm")
    c.npn("Q5", "mp", "outn", "mtrack", note="track pair")
    c.npn("Q6", "mn", "outp", "mtrack")
    c.npn("Q7", "mp", "mn", "mhold", note="latch pair")
    c.npn("Q8", "mn", "mp", "mhold")
    c.res("R1", "vcml", "mp", "1u", load_l, note="load, swing under 0.4 V keeps every base-collector junction off")
    c.res("R2", "vcml", "mn", "1u", load_l)
    # slave latch, transparent while ckn is high
    c.mos("hv_nmos", "M4", "ts", "ibias", "vss", "vss", "2u", "1u", m=tail_m)
    c.npn("Q9", "strack", "ckn", "ts")
    c.npn("Q10", "shold", "ckp", "ts")
    c.npn("Q11", "outp", "mp", "strack")
    c.npn("Q12", "outn", "mn", "strack")
    c.npn("Q13", "outp", "outn", "shold")
    c.npn("Q14", "outn", "outp", "shold")
    c.res("R3", "vcml", "outp", "1u", load_l)
    c.res("R4", "vcml", "outn", "1u", load_l)
    for net, um in (("ckp", 20), ("ckn", 20), ("mp", 25), ("mn", 25), ("outp", 40), ("outn", 40)):
        c.wire(net, um)
    c.write(f"{CELLS}/div2.sch")


def inverter(c, name, a, y, wn, wp, note=None, l="0.13u"):
    c.mos("lv_pmos", f"{name}P", y, a, "vdd", "vdd", wp, l, note=note)
    c.mos("lv_nmos", f"{name}N", y, a, "vss", "vss", wn, l)

def feedback(c, name, a, b, note=None):
    c.mos("lv_nmos", f"{name}N", a, "vdd", b, "vss", "0.15u", "0.25u", note=note)
    c.mos("lv_pmos", f"{name}P", a, "vss", b, "vdd", "0.15u", "0.25u")

def c2c(ef_m=4, pair_m=20, load_l="5.54u", cas_top="11.4u", cas_bottom="85u", cc1="8u", cc2="5u", stages=((2, 4), (2, 4)), last=(4, 8), latch=None):
    c = Cell([("ipin", "inp"), ("ipin", "inn"), ("opin", "out"), ("ipin", "ibias"),
              ("iopin", "vcml"), ("iopin", "vdd"), ("iopin", "vss")])
    c.mos("hv_nmos", "M0", "ibias", "ibias", "vss", "vss", "2u", "1u", note="20 uA reference diode")
    # followers isolate the ring from the coupling network
    c.npn("Q1", "vcml", "inp", "fp", note=f"follower, {20*ef_m} uA")
    c.npn("Q2", "vcml", "inn", "fn")
    c.mos("hv_nmos", "M1", "fp", "ibias", "vss", "vss", "2u", "1u", m=ef_m)
    c.mos("hv_nmos", "M2", "fn", "ibias", "vss", "vss", "2u", "1u", m=ef_m)
    # cascoded gain stage, so the swing can reach 0.9 V with every junction inside its limits
    c.mos("hv_nmos", "M3", "tail", "ibias", "vss", "vss", "2u", "1u", m=pair_m, note=f"pair tail {20*pair_m} uA")
    c.npn("Q3", "kn", "fp", "tail", note="input pair")
    c.npn("Q4", "kp", "fn", "tail")
    c.npn("Q5", "gn", "vcas", "kn", note="cascode, takes the large collector swing")
    c.npn("Q6", "gp", "vcas", "kp")
    c.res("R1", "vcml", "gp", "1u", load_l, note="0.6 V swing")
    c.res("R2", "vcml", "gn", "1u", load_l)
    c.res("R3", "vcml", "vcas", "0.5u", cas_top, note="divider puts the cascode base 0.3 V below vcml at any rppd corner")
    c.res("R4", "vcas", "vss", "0.5u", cas_bottom)
    c.cmim("C3", "vcml", "vcas", "5u", "5u")
    # two ac-coupled stages, each held at its own trip point
    for side, follower in (("p", "gp"), ("n", "gn")):
        first = side == "p"
        c.cmim(f"C1{side}", follower, f"a{side}", cc1, cc1,
               note="coupling into the 1.2 V domain" if first else None)
        inverter(c, f"M1{side}", f"a{side}", f"b{side}", f"{stages[0][0]}u", f"{stages[0][1]}u",
                 note="self-biased, so the mean input sits at the trip point" if first else None)
        feedback(c, f"MF1{side}", f"b{side}", f"a{side}",
                 note="pass gate as the bias resistor, 0.25 um long so the bias settles in about 3 ns at ss (1 um took over 20 ns)" if first else None)
        if cc2:
            c.cmim(f"C2{side}", f"b{side}", f"c{side}", cc2, cc2,
                   note="blocks the mean shift of the first stage" if first else None)
        inverter(c, f"M2{side}", f"c{side}" if cc2 else f"b{side}", f"d{side}", f"{stages[1][0]}u", f"{stages[1][1]}u")
        if cc2:
            feedback(c, f"MF2{side}", f"d{side}", f"c{side}")
    if latch:
      inverter(c, "MX1", "dp", "dn", f"{latch[0]}u", f"{latch[1]}u", note="weak, aligns both phases")
      inverter(c, "MX2", "dn", "dp", f"{latch[0]}u", f"{latch[1]}u")
    inverter(c, "M6", "dn", "out", f"{last[0]}u", f"{last[1]}u", note="drives 20 fF or the prescaler clock")
    c.mos("lv_pmos", "M5P", "vdd", "dp", "vdd", "vdd", f"{last[1]}u", "0.13u",
          note="gate load only, gives dp the load that dn drives")
    c.mos("lv_nmos", "M5N", "vss", "dp", "vss", "vss", f"{last[0]}u", "0.13u")
    for net, um in (("fp", 20), ("fn", 20), ("gp", 20), ("gn", 20), ("bp", 10), ("bn", 10), ("dp", 10), ("dn", 10), ("out", 40)):
        c.wire(net, um)
    c.write(f"{CELLS}/c2c.sch")

def prescaler(wn="0.8u", wp="1.6u", stack="2.4u"):
    c = Cell([("ipin", "clk"), ("ipin", "mc"), ("opin", "out"), ("iopin", "vdd"), ("iopin", "vss")])
    # first flop, q1 = nor(q1, q2 and mc) sampled on the rising clock
    c.mos("lv_pmos", "M1", "p1", "clk", "vdd", "vdd", stack, "0.13u", note="three-high pull-up stack, wide")
    c.mos("lv_pmos", "M2", "p2", "q1", "p1", "vdd", stack, "0.13u")
    c.mos("lv_pmos", "M3", "x1", "q2", "p2", "vdd", stack, "0.13u")
    c.mos("lv_pmos", "M4", "x1", "mc", "p2", "vdd", stack, "0.13u")
    c.mos("lv_nmos", "M5", "x1", "q1", "vss", "vss", wn, "0.13u")
    c.mos("lv_nmos", "M6", "x1", "q2", "n1", "vss", wn, "0.13u", note="q2 and mc in series make the third count")
    c.mos("lv_nmos", "M7", "n1", "mc", "vss", "vss", wn, "0.13u")
    c.mos("lv_pmos", "M8", "y1", "clk", "vdd", "vdd", wp, "0.13u", note="precharge while clk is low")
    c.mos("lv_nmos", "M9", "y1", "x1", "n2", "vss", wn, "0.13u")
    c.mos("lv_nmos", "M10", "n2", "clk", "vss", "vss", wn, "0.13u")
    c.mos("lv_pmos", "M11", "q1", "y1", "vdd", "vdd", wp, "0.13u")
    c.mos("lv_nmos", "M12", "q1", "clk", "n3", "vss", wn, "0.13u")
    c.mos("lv_nmos", "M13", "n3", "y1", "vss", "vss", wn, "0.13u")
    # second flop, q2 follows q1 one clock later
    inverter(c, "M14", "q1", "q1b", "0.5u", "1u")
    c.mos("lv_pmos", "M15", "p3", "clk", "vdd", "vdd", wp, "0.13u")
    c.mos("lv_pmos", "M16", "x2", "q1b", "p3", "vdd", wp, "0.13u")
    c.mos("lv_nmos", "M17", "x2", "q1b", "vss", "vss", wn, "0.13u")
    c.mos("lv_pmos", "M18", "y2", "clk", "vdd", "vdd", wp, "0.13u")
    c.mos("lv_nmos", "M19", "y2", "x2", "n4", "vss", wn, "0.13u")
    c.mos("lv_nmos", "M20", "n4", "clk", "vss", "vss", wn, "0.13u")
    c.mos("lv_pmos", "M21", "q2", "y2", "vdd", "vdd", wp, "0.13u")
    c.mos("lv_nmos", "M22", "q2", "clk", "n5", "vss", wn, "0.13u")
    c.mos("lv_nmos", "M23", "n5", "y2", "vss", "vss", wn, "0.13u")
    # output in phase with q1, so mc gets two clocks to settle
    inverter(c, "M24", "q1b", "out", "1.5u", "3u", note="drives the counter clock tree")
    for net, um in (("clk", 30), ("q1", 15), ("q2", 15), ("out", 60)):
        c.wire(net, um)
    c.write(f"{CELLS}/prescaler.sch")

if __name__ == "__main__":
    for cell in (div2, c2c, prescaler):
        cell()
