"""Tiny xschem writer: every pin gets a lab_pin, devices on a grid."""
import os
import re

ROOTS = [os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/xschem"),
         "/usr/local/share/xschem/xschem_library/devices"]


def pins_of(sym):
    for root in ROOTS:
        path = os.path.join(root, sym if "/" in sym else sym)
        if os.path.exists(path):
            break
    else:
        raise FileNotFoundError(sym)
    pins = {}
    for line in open(path):
        m = re.match(r"B 5 (\S+) (\S+) (\S+) (\S+) \{name=(\S+)", line)
        if m:
            x1, y1, x2, y2 = map(float, m.group(1, 2, 3, 4))
            pins[m.group(5)] = ((x1 + x2) / 2, (y1 + y2) / 2)
    return pins


def fmt(v):
    return str(int(v)) if float(v).is_integer() else f"{v:g}"


class Sheet:
    def __init__(self, columns=6, pitch_x=420, pitch_y=260):
        self.lines = []
        self.ports = []
        self.count = 0
        self.labels = 0
        self.columns = columns
        self.px = pitch_x
        self.py = pitch_y
        self.names = set()

    def port(self, kind, net):
        y = 40 * len(self.ports)
        self.ports.append(net)
        self.lines.append(f"C {{{kind}.sym}} -400 {fmt(y)} 0 0 {{name=p{len(self.ports)} lab={net}}}")

    def _label(self, x, y, net):
        self.labels += 1
        self.lines.append(f"C {{lab_pin.sym}} {fmt(x)} {fmt(y)} 0 0 {{name=l{self.labels} sig_type=std_logic lab={net}}}")

    def device(self, sym, attrs, nets, note=None):
        name = re.search(r"name=(\S+)", attrs).group(1)
        assert name not in self.names, name
        self.names.add(name)
        col = self.count % self.columns
        row = self.count // self.columns
        self.count += 1
        x = col * self.px
        y = row * self.py
        pins = pins_of(sym)
        assert set(nets) == set(pins), (name, sorted(pins), sorted(nets))
        self.lines.append(f"C {{{sym}}} {fmt(x)} {fmt(y)} 0 0 {{{attrs}}}")
        for pin, net in nets.items():
            px, py = pins[pin]
            self._label(x + px, y + py, net)
        if note:
            self.lines.append(f"T {{{note}}} {fmt(x - 60)} {fmt(y + 60)} 0 0 0.2 0.2 {{}}")

    # device helpers
    def mos(self, kind, name, d, g, s, b, w, l, m=1, note=None):
        sym = f"sg13g2_pr/sg13_{kind}.sym"
        attrs = f"name={name} l={l} w={w} ng=1 m={m} model=sg13_{kind} spiceprefix=X"
        self.device(sym, attrs, {"D": d, "G": g, "S": s, "B": b}, note)

    def rppd(self, name, p, n, w, l, body="vss", note=None, model="rppd"):
        attrs = f"name={name} w={w} l={l} model={model} body={body} spiceprefix=X b=0 m=1"
        self.device(f"sg13g2_pr/{model}.sym", attrs, {"P": p, "M": n}, note)

    def cmim(self, name, top, bottom, w, l, note=None):
        attrs = f"name={name} model=cap_cmim w={w} l={l} m=1 spiceprefix=X"
        self.device("sg13g2_pr/cap_cmim.sym", attrs, {"c0": top, "c1": bottom}, note)

    def wire(self, net, value, other="vss"):
        self.device("capa.sym", f"name=cw_{net} m=1 value={value}", {"p": net, "m": other})

    def cell(self, cell, name, nets, note=None, vdd="vdd", vss="vss"):
        attrs = f"name={name} VDD={vdd} VSS={vss} prefix=sg13g2_"
        self.device(f"sg13g2_stdcells/sg13g2_{cell}.sym", attrs, nets, note)

    def text(self):
        head = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
        return "\n".join(head + self.lines) + "\n"
