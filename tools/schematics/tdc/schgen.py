import os, re
KIT = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/xschem/"
SYS = "/usr/local/share/xschem/xschem_library/devices/"

def pins(sym):
    path = KIT + sym if sym.startswith("sg13g2") else SYS + sym
    text = open(path).read()
    out = {}
    for m in re.finditer(r"^B 5 (\S+) (\S+) (\S+) (\S+) \{name=(\w+)", text, re.M):
        x1, y1, x2, y2 = map(float, m.groups()[:4])
        out[m.group(5)] = ((x1 + x2) / 2, (y1 + y2) / 2)
    return out

class Sch:
    def __init__(self):
        self.lines = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
        self.nlab = 0
        self.npin = 0
        self.x = 0
        self.y = 0
        self.col = 0

    def port(self, kind, net):
        self.npin += 1
        self.lines.append(f"C {{{kind}.sym}} -400 {40 * self.npin} 0 0 {{name=p{self.npin} lab={net}}}")

    def place(self):
        x, y = 300 * (self.col % 6), 200 * (self.col // 6)
        self.col += 1
        return x, y

    def inst(self, sym, attrs, conn, note=None):
        x, y = self.place()
        self.lines.append(f"C {{{sym}}} {x} {y} 0 0 {{{attrs}}}")
        p = pins(sym)
        for name, net in conn.items():
            px, py = p[name]
            self.nlab += 1
            self.lines.append(f"C {{lab_pin.sym}} {x + px:g} {y + py:g} 0 0 {{name=l{self.nlab} lab={net}}}")
        if note:
            self.lines.append(f"T {{{note}}} {x + 30} {y - 70} 0 0 0.2 0.2 {{}}")

    def mos(self, model, name, d, g, s, b, w, l, note=None, ng=1, m=1):
        self.inst(f"sg13g2_pr/{model}.sym",
                  f"name={name} l={l} w={w} ng={ng} m={m} model={model} spiceprefix=X",
                  {"D": d, "G": g, "S": s, "B": b}, note)

    def std(self, cell, name, conn, note=None):
        self.inst(f"sg13g2_stdcells/sg13g2_{cell}.sym", f"name={name} VDD=vdd VSS=vss prefix=sg13g2_", conn, note)

    def cmim(self, name, a, b, w, l, note=None, m=1):
        self.inst("sg13g2_pr/cap_cmim.sym", f"name={name} model=cap_cmim w={w} l={l} m={m} spiceprefix=X",
                  {"c0": a, "c1": b}, note)

    def wire(self, net, value, ground="vss"):
        self.inst("capa.sym", f"name=cw_{net} m=1 value={value}", {"p": net, "m": ground})

    def write(self, path):
        open(path, "w").write("\n".join(self.lines) + "\n")
