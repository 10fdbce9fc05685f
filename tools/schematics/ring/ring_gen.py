import json
import sys
from pathlib import Path
sys.path.insert(0, str(Path(__file__).resolve().parent))
from xs import write

P = dict(
    base=8,             # always-on group, in band units
    bits=(1, 2, 4, 8),  # band0..band3 groups
    main_units=1,       # mirror units of main tail per band unit
    latch_units=1,
    r_w='0.5u', r_l='19u',
    psw_w='8u',
    nsw_w='2u',
    cs_w='1u', cs_l='0.9u',
    bias_diode=3,
    bias_cap='30u',
    pair_nx=1, latch_nx=1,
    dac_diode=7, fine_diode=4,
    fine_tail=12, fine_rs_l='3u', fine_w='16u',
    cap_w='3.4u', cap_l='3.4u',
    cw_out='15f', cw_tail='5f', cw_bias='30f',
)
if len(sys.argv) > 2:
    P.update(json.loads(sys.argv[2]))

ports = [('band3', 'in'), ('band2', 'in'), ('band1', 'in'), ('band0', 'in'), ('vfine', 'in'), ('idac', 'inout'),
         ('ibias', 'in'), ('outp', 'out'), ('outn', 'out'), ('vcml', 'inout'), ('vdd', 'inout'), ('vss', 'inout')]
dev = []
def add(kind, name, nets, note='', **params):
    dev.append((kind, name, nets, params, note))

cs = dict(w=P['cs_w'], l=P['cs_l'])
bit_names = ['band0', 'band1', 'band2', 'band3']

# bias mirror
add('nhv', 'MBD', 'ibias ibias vss vss', 'ibias diode, 3 units', m=P['bias_diode'], **cs)
add('cmim', 'CB', 'ibias vss', 'holds the tail bias while band segments switch', w=P['bias_cap'], l=P['bias_cap'])

# level shifters
for i, bit in enumerate(bit_names):
    add('plv', f'MI{i}P', f'{bit}b {bit} vdd vdd', 'input inverter', w='1u', l='0.13u')
    add('nlv', f'MI{i}N', f'{bit}b {bit} vss vss', '', w='0.5u', l='0.13u')
    add('nhv', f'ML{i}A', f'k{i}b {bit} vss vss', 'pull-down beats the cross-coupled pull-up', w='2u', l='0.45u')
    add('nhv', f'ML{i}B', f'k{i} {bit}b vss vss', '', w='2u', l='0.45u')
    add('phv', f'ML{i}C', f'k{i}b k{i} vcml vcml', '', w='0.5u', l='0.45u')
    add('phv', f'ML{i}D', f'k{i} k{i}b vcml vcml', '', w='0.5u', l='0.45u')
    drive = (1, 1, 2, 4)[i]
    add('phv', f'MK{i}P', f'ls{i} k{i}b vcml vcml', 'slow rise, fast fall: loads join before and leave after their tails', w='1u', l='0.45u', m=drive)
    add('nhv', f'MK{i}N', f'ls{i} k{i}b vss vss', '', w='4u', l='0.45u', m=drive)
    add('phv', f'MJ{i}P', f'ls{i}b k{i} vcml vcml', '', w='1u', l='0.45u', m=drive)
    add('nhv', f'MJ{i}N', f'ls{i}b k{i} vss vss', '', w='4u', l='0.45u', m=drive)

# dac input: idac sources the dac sink, mirrored down to the tail bias vdn
add('phv', 'MDP', 'idac idac vcml vcml', 'dac current enters here', w='4u', l='0.9u', m=4)
add('nhv', 'MDB', 'idac ibias vss vss', 'bleed keeps the idac diode out of weak inversion at low codes', **cs)
add('phv', 'MDM', 'vdn idac vcml vcml', '2:1 down', w='4u', l='0.9u', m=2)
add('nhv', 'MDN', 'vdn vdn vss vss', 'dac tail diode', m=P['dac_diode'], **cs)
add('rppd', 'RDF', 'vdn vdnf', '26.5k: with CDF and the mirror gates, 31 ns, four ref cycles', w='0.5u', l='52u')
add('cmim', 'CDF', 'vdnf vss', '1 pF: averages the delta-sigma carry of the dac code', w='25.8u', l='25.8u')

# fine transconductor: degenerated pmos pair against an internal 0.5 V
add('rppd', 'RF1', 'vdd vref', 'vdd*5/12 = 0.5 V', w='0.5u', l='70u')
add('rppd', 'RF2', 'vref vss', '', w='0.5u', l='50u')
add('cmim', 'CF1', 'vref vss', 'reference decoupling', w='10u', l='10u')
add('nhv', 'MFB', 'vbp ibias vss vss', 'pair tail bias', m=P['fine_tail'], **cs)
add('phv', 'MFD', 'vbp vbp vcml vcml', '', w='4u', l='0.9u', m=2)
add('phv', 'MFT', 'ftail vbp vcml vcml', 'pair tail', w='4u', l='0.9u', m=2)
add('rppd', 'RFA', 'ftail fsa vss', 'degeneration', w='0.5u', l=P['fine_rs_l'])
add('rppd', 'RFB', 'ftail fsb vss', '', w='0.5u', l=P['fine_rs_l'])
add('phv', 'MFA', 'vss vfine fsa vcml', 'vfine side, current falls with vfine', w=P['fine_w'], l='0.45u')
add('phv', 'MFR', 'vfn vref fsb vcml', 'reference side feeds the tails', w=P['fine_w'], l='0.45u')
add('nhv', 'MFN', 'vfn vfn vss vss', 'fine tail diode', m=P['fine_diode'], **cs)

# stages: 1 drives 2 drives 3, 3 feeds back crossed
stage_nets = [('outp', 'outn', 'o1p', 'o1n'), ('o1p', 'o1n', 'o2p', 'o2n'), ('o2p', 'o2n', 'outn', 'outp')]
groups = [('g', P['base'], 'vcml', 'vss')] + [(f'b{i}', n, f'ls{i}', f'ls{i}b') for i, n in enumerate(P['bits'])]
for s, (inp, inn, op, on) in enumerate(stage_nets, 1):
    add('npn', f'Q{s}A', f'{on} {inp} tm{s} vss', 'switching pair', nx=P['pair_nx'])
    add('npn', f'Q{s}B', f'{op} {inn} tm{s} vss', '', nx=P['pair_nx'])
    add('npn', f'Q{s}C', f'{on} {op} tl{s} vss', 'latch pair sets delay against the main tail', nx=P['latch_nx'])
    add('npn', f'Q{s}D', f'{op} {on} tl{s} vss', '', nx=P['latch_nx'])
    for g, n, on_gate, load_gate in groups:
        for side, node in (('p', op), ('n', on)):
            add('phv', f'MP{s}{g}{side}', f'r{s}{g}{side} {load_gate} vcml vcml', 'load switch', w=P['psw_w'], l='0.45u', m=n)
            add('rppd', f'R{s}{g}{side}', f'r{s}{g}{side} {node}', 'load, one unit per band unit', w=P['r_w'], l=P['r_l'], m=n)
        add('nhv', f'MS{s}{g}', f'tm{s} {on_gate} sm{s}{g} vss', 'tail switch', w=P['nsw_w'], l='0.45u', m=n)
        add('nhv', f'MT{s}{g}', f'sm{s}{g} ibias vss vss', 'band current', m=n * P['main_units'], **cs)
        add('nhv', f'MD{s}{g}', f'sm{s}{g} vdnf vss vss', 'dac current, scales with band', m=n, **cs)
        add('nhv', f'MF{s}{g}', f'sm{s}{g} vfn vss vss', 'fine current, scales with band', m=n, **cs)
        add('nhv', f'ML{s}{g}', f'tl{s} {on_gate} sl{s}{g} vss', '', w=P['nsw_w'], l='0.45u', m=n)
        add('nhv', f'MC{s}{g}', f'sl{s}{g} ibias vss vss', 'latch current', m=n * P['latch_units'], **cs)
    if P['cap_w']:
        add('cmim', f'C{s}', f'{op} {on}', 'delay cap', w=P['cap_w'], l=P['cap_l'])

# estimated wire loads
for net in ('outp', 'outn', 'o1p', 'o1n', 'o2p', 'o2n'):
    add('cap', f'cw_{net}', f'{net} vss', '', value=P['cw_out'])
for s in (1, 2, 3):
    add('cap', f'cw_tm{s}', f'tm{s} vss', '', value=P['cw_tail'])
    add('cap', f'cw_tl{s}', f'tl{s} vss', '', value=P['cw_tail'])
for net in ('ibias', 'vdn', 'vfn'):
    add('cap', f'cw_{net}', f'{net} vss', '', value=P['cw_bias'])

write(sys.argv[1], ports, dev)
