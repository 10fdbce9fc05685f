"""Write an xschem schematic from a device list, with net labels placed on every pin."""
import os, re
PR = os.environ.get('PDK_ROOT', '/opt/pdk') + '/ihp-sg13g2/libs.tech/xschem/sg13g2_pr'
DEV = '/usr/local/share/xschem/xschem_library/devices'
PINS = {}
def pins(sym):
    if sym not in PINS:
        path = os.path.join(PR if sym.startswith('sg13g2_pr/') else DEV, os.path.basename(sym))
        found = {}
        for line in open(path):
            m = re.match(r'B 5 (\S+) (\S+) (\S+) (\S+) \{name=(\w+)', line)
            if m:
                x = (float(m[1]) + float(m[3])) / 2; y = (float(m[2]) + float(m[4])) / 2
                found[m[5]] = (round(x / 2.5) * 2.5, round(y / 2.5) * 2.5)
        PINS[sym] = found
    return PINS[sym]
SYM = {'npn': 'sg13g2_pr/npn13G2.sym', 'nhv': 'sg13g2_pr/sg13_hv_nmos.sym', 'phv': 'sg13g2_pr/sg13_hv_pmos.sym',
       'nlv': 'sg13g2_pr/sg13_lv_nmos.sym', 'plv': 'sg13g2_pr/sg13_lv_pmos.sym', 'rppd': 'sg13g2_pr/rppd.sym',
       'cmim': 'sg13g2_pr/cap_cmim.sym', 'cap': 'capa.sym'}
ORDER = {'npn': 'C B E S', 'nhv': 'D G S B', 'phv': 'D G S B', 'nlv': 'D G S B', 'plv': 'D G S B',
         'rppd': 'P M', 'cmim': 'c0 c1', 'cap': 'p m'}
def attrs(kind, name, p):
    if kind == 'npn':
        return f"name={name} model=npn13G2 spiceprefix=X Nx={p.get('nx', 1)}"
    if kind in ('nhv', 'phv', 'nlv', 'plv'):
        model = {'nhv': 'sg13_hv_nmos', 'phv': 'sg13_hv_pmos', 'nlv': 'sg13_lv_nmos', 'plv': 'sg13_lv_pmos'}[kind]
        return f"name={name} l={p['l']} w={p['w']} ng={p.get('ng', 1)} m={p.get('m', 1)} model={model} spiceprefix=X"
    if kind == 'rppd':
        return f"name={name} w={p['w']} l={p['l']} model=rppd body=vss spiceprefix=X b={p.get('b', 0)} m={p.get('m', 1)}"
    if kind == 'cmim':
        return f"name={name} model=cap_cmim w={p['w']} l={p['l']} m={p.get('m', 1)} spiceprefix=X"
    if kind == 'cap':
        return f"name={name} value={p['value']} m=1"
    raise ValueError(kind)
def comment(text):
    return text.replace('{', '(').replace('}', ')')
def write(path, ports, devices, notes=()):
    """ports: [(name, 'in'|'out'|'inout')]; devices: [(kind, name, 'n1 n2 ...', params, note)]"""
    out = ['v {xschem version=3.4.6 file_version=1.2}', 'G {}', 'K {}', 'V {}', 'S {}', 'E {}']
    for i, (name, direction) in enumerate(ports):
        sym = {'in': 'ipin.sym', 'out': 'opin.sym', 'inout': 'iopin.sym'}[direction]
        out.append(f"C {{{sym}}} {-200} {i * 40} 0 0 {{name=p{i + 1} lab={name}}}")
    y0 = 0
    for j, note in enumerate(notes):
        out.append(f"T {{{comment(note)}}} 0 {-200 - 30 * (len(notes) - j)} 0 0 0.3 0.3 {{}}")
    label = 0
    for k, (kind, name, nets, params, note) in enumerate(devices):
        col, row = k % 12, k // 12
        x, y = 200 + col * 220, row * 200
        sym = SYM[kind]
        out.append(f"C {{{sym}}} {x} {y} 0 0 {{{attrs(kind, name, params)}}}")
        pinmap = pins(sym)
        for pin, net in zip(ORDER[kind].split(), nets.split()):
            px, py = pinmap[pin]
            label += 1
            out.append(f"C {{lab_pin.sym}} {x + px:g} {y + py:g} 0 0 {{name=l{label} lab={net}}}")
        if note:
            out.append(f"T {{{comment(note)}}} {x - 40} {y + 45} 0 0 0.2 0.2 {{}}")
    open(path, 'w').write('\n'.join(out) + '\n')
