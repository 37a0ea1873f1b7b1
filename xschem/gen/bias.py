import os
import json, sys
from schgen import write
p = {'wm': '10u', 'lm': '1u', 'ngm': 2, 'rcas_l': '39u', 'rcas_w': '1u', 'wok': '10u',
     'rok_l': '73u', 'rok_w': '0.5u', 'rok_b': 3}
if len(sys.argv) > 1:
    p.update(json.loads(sys.argv[1]))
m = {'w': p['wm'], 'l': p['lm'], 'ng': p['ngm']}
outs = ['ota1', 'ota2', 'mult1', 'mult2', 'mult3', 'mult4']
dev = [
    # power-down switches
    ('hvp', 'MPUB', 100, -500, {'w': '1u', 'l': '0.45u'}, {'S': 'vdd', 'G': 'pdn', 'D': 'pbias', 'B': 'vdd'},
     'pulls mirror gates to vdd in power-down'),
    ('hvp', 'MPUC', 100, -250, {'w': '1u', 'l': '0.45u'}, {'S': 'vdd', 'G': 'pdn', 'D': 'pcas', 'B': 'vdd'}),
    ('hvn', 'MSW', 450, 250, {'w': '2u', 'l': '0.45u'}, {'D': 'pcas', 'G': 'pdn', 'S': 'iref', 'B': 'vss'},
     'NMOS switch: a PMOS lacks headroom at pcas 1.1 V (slow)'),
    ('hvn', 'MNCLAMP', 450, 500, {'w': '1u', 'l': '0.45u'}, {'D': 'iref', 'G': 'pd', 'S': 'vss', 'B': 'vss'},
     'gives the bench sink a path in power-down'),
    # reference branch
    ('hvp', 'MREF', 450, -500, m, {'S': 'vdd', 'G': 'pbias', 'D': 'xref', 'B': 'vdd'},
     'W/L %s/%s: |Vgs| 1.1 V at 10 uA, Vdsat about 0.3 V' % (p['wm'][:-1], p['lm'][:-1])),
    ('hvp', 'MCREF', 450, -250, m, {'S': 'xref', 'G': 'pcas', 'D': 'pbias', 'B': 'vdd'},
     'cascode, same size as the mirror'),
    ('rhigh', 'RCAS', 470, -80, {'w': p['rcas_w'], 'l': p['rcas_l']}, {'P': 'pbias', 'M': 'pcas'},
     '55 kOhm: 0.55 V sets the mirror Vds near 0.45 V'),
]
for i, net in enumerate(outs):
    x = 800 + 220 * i
    dev.append(('hvp', 'MM%d' % (i + 1), x, -500, m, {'S': 'vdd', 'G': 'pbias', 'D': 'x' + net, 'B': 'vdd'},
                'copies MREF' if i == 0 else ''))
    dev.append(('hvp', 'MC%d' % (i + 1), x, -250, m, {'S': 'x' + net, 'G': 'pcas', 'D': net, 'B': 'vdd'},
                '2 %% out to 2.0 V at 3.0 V' if i == 0 else ''))
x = 2300
dev += [
    ('hvp', 'MOK', x, -500, {'w': p['wok'], 'l': p['lm'], 'ng': p['ngm']}, {'S': 'vdd', 'G': 'pbias', 'D': 'sense', 'B': 'vdd'},
     'copy of iref, no cascode needed'),
    ('rppd', 'ROK', x + 20, -250, {'w': p['rok_w'], 'l': p['rok_l'], 'b': p['rok_b']}, {'P': 'sense', 'M': 'vss'},
     'rppd 150 kOhm: trips near 3 uA, spread 1.2x (rhigh 2.1x)'),
    ('hvp', 'MPT', x + 300, -300, {'w': '1u', 'l': '1u'}, {'S': 'vddl', 'G': 'sense', 'D': 'okb', 'B': 'vddl'},
     'hv pair at vddl: trips near Vth(n), no crowbar'),
    ('hvn', 'MNT', x + 300, 0, {'w': '1u', 'l': '1u'}, {'D': 'okb', 'G': 'sense', 'S': 'vss', 'B': 'vss'}),
    ('hvp', 'MPO', x + 550, -300, {'w': '1u', 'l': '0.45u'}, {'S': 'vddl', 'G': 'okb', 'D': 'bias_ok', 'B': 'vddl'},
     'output buffer at vddl'),
    ('hvn', 'MNO', x + 550, 0, {'w': '0.5u', 'l': '0.45u'}, {'D': 'bias_ok', 'G': 'okb', 'S': 'vss', 'B': 'vss'}),
]
loads = [('pbias', '10f'), ('pcas', '10f'), ('iref', '5f'), ('sense', '2f'), ('okb', '2f'),
         ('bias_ok', '2f')] + [(n, '5f') for n in outs]
for i, (net, val) in enumerate(loads):
    dev.append(('capa', 'CW%d' % (i + 1), 100 + 200 * i, 800, {'value': val}, {'p': net, 'm': 'vss'},
                ))
write(os.path.join(os.path.dirname(os.path.abspath(__file__)), '..', 'bias.sch'), 'Bias mirror',
      [('vdd', 'iopin'), ('vss', 'iopin'), ('vddl', 'iopin'), ('iref', 'iopin'), ('pdn', 'ipin'),
       ('pd', 'ipin')] + [(n, 'opin') for n in outs] + [('bias_ok', 'opin')], dev)
