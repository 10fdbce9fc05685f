import json
import sys
from pathlib import Path
sys.path.insert(0, str(Path(__file__).resolve().parent))
from xs import write

P = dict(drv_pw='1u', drv_nw='0.5u', drv_nl='0.13u', unit_w='0.3u', unit_l='2u', sw_w='0.3u', sw_l='0.45u', ref_units=200, cw_iout='15f', cw_bias='30f')
if len(sys.argv) > 2:
    P.update(json.loads(sys.argv[2]))
ports = [(f'code{i}', 'in') for i in range(9, -1, -1)] + [('ibias', 'in'), ('iout', 'inout'), ('vcml', 'inout'), ('vdd', 'inout'), ('vss', 'inout')]
dev = []
def add(kind, name, nets, note='', **params):
    dev.append((kind, name, nets, params, note))
unit = dict(w=P['unit_w'], l=P['unit_l'])
add('nhv', 'MREF', 'ibias ibias vss vss', '200 units from 20 uA, 100 nA lsb', m=P['ref_units'], **unit)
for i in range(10):
    n = 2 ** i
    drive = 1 if i < 7 else 2
    add('plv', f'MA{i}P', f'cb{i} code{i} vdd vdd', 'input buffer', w=P['drv_pw'], l='0.13u', m=drive)
    add('nlv', f'MA{i}N', f'cb{i} code{i} vss vss', '', w=P['drv_nw'], l=P['drv_nl'], m=drive)
    add('plv', f'MB{i}P', f'c{i} cb{i} vdd vdd', '', w=P['drv_pw'], l='0.13u', m=drive)
    add('nlv', f'MB{i}N', f'c{i} cb{i} vss vss', '', w=P['drv_nw'], l=P['drv_nl'], m=drive)
    add('nhv', f'MU{i}', f'u{i} ibias vss vss', 'binary weight, unit devices only', m=n, **unit)
    add('nhv', f'MO{i}', f'iout c{i} u{i} vss', 'steered to the ring', w=P['sw_w'], l=P['sw_l'], m=n)
    add('nhv', f'MX{i}', f'vcml cb{i} u{i} vss', 'steered to vcml when off', w=P['sw_w'], l=P['sw_l'], m=n)
add('cap', 'cw_iout', 'iout vss', '', value=P['cw_iout'])
add('cap', 'cw_ibias', 'ibias vss', '', value=P['cw_bias'])
write(sys.argv[1], ports, dev)
