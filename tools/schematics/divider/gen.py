"""Write xschem leaf schematics from a compact device list (pins labelled by net)."""
import os, re, sys
PR = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/xschem")
DEV = "/usr/local/share/xschem/xschem_library/devices"

def pins(sym):
    lib, name = sym.split("/") if "/" in sym else (None, sym)
    path = os.path.join(PR, lib, name) if lib else os.path.join(DEV, name)
    out = {}
    for line in open(path):
        if line.startswith("B 5 "):
            nums = line.split()[2:6]
            x1, y1, x2, y2 = map(float, nums)
            pin = re.search(r"name=(\w+)", line).group(1)
            out[pin] = ((x1 + x2) / 2, (y1 + y2) / 2)
    return out

def fmt(v):
    return str(int(v)) if float(v).is_integer() else f"{v:g}"

class Sheet:
    def __init__(self):
        self.lines = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
        self.labels = 0
        self.ports = 0
    def label(self, x, y, net):
        self.labels += 1
        self.lines.append(f"C {{lab_pin.sym}} {fmt(x)} {fmt(y)} 0 0 {{name=l{self.labels} lab={net}}}")
    def port(self, kind, net, x, y):
        self.ports += 1
        self.lines.append(f"C {{{kind}.sym}} {fmt(x)} {fmt(y)} 0 0 {{name=p{self.ports} lab={net}}}")
    def inst(self, sym, x, y, attrs, nets, note=None):
        self.lines.append(f"C {{{sym}}} {fmt(x)} {fmt(y)} 0 0 {{{attrs}}}")
        table = pins(sym)
        for pin, net in nets.items():
            px, py = table[pin]
            self.label(x + px, y + py, net)
        missing = set(table) - set(nets)
        if missing:
            raise SystemExit(f"{attrs}: unconnected pins {missing}")
        if note:
            self.lines.append(f"T {{{note}}} {fmt(x + 40)} {fmt(y - 60)} 0 0 0.2 0.2 {{}}")
    def write(self, path):
        open(path, "w").write("\n".join(self.lines) + "\n")

class Cell(Sheet):
    def __init__(self, ports, columns=6):
        super().__init__()
        self.count = 0
        self.columns = columns
        for i, (kind, net) in enumerate(ports):
            self.port(kind, net, -400, i * 40)
    def spot(self, width=300, height=260):
        col, row = self.count % self.columns, self.count // self.columns
        self.count += 1
        return col * width, row * height
    def npn(self, name, c, b, e, note=None, nx=1, sub="vss"):
        x, y = self.spot()
        self.inst("sg13g2_pr/npn13G2.sym", x, y, f"name={name} model=npn13G2 spiceprefix=X Nx={nx}",
                  dict(C=c, B=b, E=e, S=sub), note)
    def mos(self, kind, name, d, g, s, b, w, l, m=1, ng=1, note=None):
        x, y = self.spot()
        self.inst(f"sg13g2_pr/sg13_{kind}.sym", x, y,
                  f"name={name} l={l} w={w} ng={ng} m={m} model=sg13_{kind} spiceprefix=X",
                  dict(D=d, G=g, S=s, B=b), note)
    def res(self, name, p, m, w, l, body="vss", note=None):
        x, y = self.spot()
        self.inst("sg13g2_pr/rppd.sym", x, y, f"name={name} w={w} l={l} model=rppd body={body} spiceprefix=X b=0 m=1",
                  dict(P=p, M=m), note)
    def cmim(self, name, p, m, w, l, note=None):
        x, y = self.spot()
        self.inst("sg13g2_pr/cap_cmim.sym", x, y, f"name={name} model=cap_cmim w={w} l={l} m=1 spiceprefix=X",
                  dict(c0=p, c1=m), note)
    def wire(self, net, length_um, ground="vss"):
        x, y = self.spot()
        value = round(0.15 * length_um, 2)
        self.inst("capa.sym", x, y, f"name=cw_{net} m=1 value={value}f", dict(p=net, m=ground))
    def std(self, cell, name, nets, note=None, vdd="vdd", vss="vss"):
        x, y = self.spot(width=400, height=300)
        self.inst(f"sg13g2_stdcells/sg13g2_{cell}.sym", x, y, f"name={name} VDD={vdd} VSS={vss} prefix=sg13g2_",
                  nets, note)
