import os
from schgen import write
dev = [
    # input buffer at vddl
    ('lvp', 'MPI1', 100, -200, {'w': '1u', 'l': '0.5u'}, {'S': 'vddl', 'G': 'in', 'D': 'inb', 'B': 'vddl'},
     'W/L 1/0.5: lv buffer isolates in, low leakage'),
    ('hvn', 'MNI1', 100, 100, {'w': '1u', 'l': '0.45u'}, {'D': 'inb', 'G': 'in', 'S': 'vss', 'B': 'vss'},
     'hv 1/0.45: lv NMOS leaks 9 nA at 100 C'),
    ('lvp', 'MPI2', 350, -200, {'w': '1u', 'l': '0.5u'}, {'S': 'vddl', 'G': 'inb', 'D': 'inp', 'B': 'vddl'},
     'W/L 1/0.5: drives the MN1 gate'),
    ('hvn', 'MNI2', 350, 100, {'w': '1u', 'l': '0.45u'}, {'D': 'inp', 'G': 'inb', 'S': 'vss', 'B': 'vss'},
     'hv 1/0.45: low leakage'),
    # latch
    ('hvp', 'MP1', 650, -200, {'w': '0.5u', 'l': '1u'}, {'S': 'vdd', 'G': 'nb', 'D': 'na', 'B': 'vdd'},
     'W/L 0.5/1: weak, MN1 wins at 1.08 V'),
    ('hvp', 'MP2', 900, -200, {'w': '0.5u', 'l': '1u'}, {'S': 'vdd', 'G': 'na', 'D': 'nb', 'B': 'vdd'},
     'W/L 0.5/1: weak, MN2 wins at 1.08 V'),
    ('hvn', 'MN1', 650, 100, {'w': '2u', 'l': '0.45u'}, {'D': 'na', 'G': 'inp', 'S': 'vss', 'B': 'vss'},
     'W/L 2/0.45: 1.08 V gate at ss, 0 C'),
    ('hvn', 'MN2', 900, 100, {'w': '2u', 'l': '0.45u'}, {'D': 'nb', 'G': 'inb', 'S': 'vss', 'B': 'vss'},
     'W/L 2/0.45: 1.08 V gate at ss, 0 C'),
    ('hvn', 'MNOFF', 1150, 100, {'w': '2u', 'l': '0.45u'}, {'D': 'nb', 'G': 'off', 'S': 'vss', 'B': 'vss'},
     'W/L 2/0.45: forces nb low without vddl'),
    # output drivers
    ('hvp', 'MPO1', 1400, -200, {'w': '4u', 'l': '0.45u'}, {'S': 'vdd', 'G': 'na', 'D': 'out', 'B': 'vdd'},
     'W/L 4/0.45: 200 fF in 2 ns'),
    ('hvn', 'MNO1', 1400, 100, {'w': '2u', 'l': '0.45u'}, {'D': 'out', 'G': 'na', 'S': 'vss', 'B': 'vss'},
     'W/L 2/0.45: 200 fF in 2 ns'),
    ('hvp', 'MPO2', 1650, -200, {'w': '4u', 'l': '0.45u'}, {'S': 'vdd', 'G': 'nb', 'D': 'outb', 'B': 'vdd'},
     'W/L 4/0.45: 200 fF in 2 ns'),
    ('hvn', 'MNO2', 1650, 100, {'w': '2u', 'l': '0.45u'}, {'D': 'outb', 'G': 'nb', 'S': 'vss', 'B': 'vss'},
     'W/L 2/0.45: 200 fF in 2 ns'),
]
# vddl detector: diode string, sense PMOS and its reset NMOS
x = 1950
prev = 'vdd'
for i in range(4):
    node = 'string%d' % (i + 1)
    dev.append(('hvp', 'MPS%d' % (i + 1), x, -1160 + 260 * i, {'w': '0.3u', 'l': '10u'},
                {'S': prev, 'G': node, 'D': node, 'B': prev}, 'W/L 0.3/10 diode, own well: 2 nA at fast'))
    prev = node
dev += [
    ('hvp', 'MPSENSE', x + 300, -200, {'w': '0.3u', 'l': '10u'}, {'S': prev, 'G': 'vddl', 'D': 'off', 'B': prev},
     'W/L 0.3/10: below threshold while vddl is up'),
    ('hvn', 'MNSENSE', x + 300, 100, {'w': '0.5u', 'l': '0.45u'}, {'D': 'off', 'G': 'vddl', 'S': 'vss', 'B': 'vss'},
     'W/L 0.5/0.45: holds off low while vddl is up'),
    ('hvn', 'MNCAP', x + 550, -200, {'w': '4u', 'l': '4u'}, {'D': 'vss', 'G': prev, 'S': 'vss', 'B': 'vss'},
     'W/L 4/4 gate cap: lifts off when vddl drops'),
]
for i, (net, val) in enumerate([('na', '5f'), ('nb', '5f'), ('out', '5f'), ('outb', '5f'),
                                ('inb', '2f'), ('inp', '2f'), ('off', '2f')]):
    dev.append(('capa', 'CW%d' % (i + 1), 300 + 200 * i, 450, {'value': val}, {'p': net, 'm': 'vss'}))
notes = [('The string biases MPSENSE below threshold while vddl is up, so it costs leakage only.', 1950 * 1.3, 300),
         ('Without vddl, off rises to about 1.5 V and MNOFF holds out low and outb high.', 1950 * 1.3, 340)]
write(os.path.join(os.path.dirname(os.path.abspath(__file__)), '..', 'lshift.sch'), 'Level shifter 1.2 V to 3.3 V',
      [('vdd', 'iopin'), ('vddl', 'iopin'), ('vss', 'iopin'), ('in', 'ipin'), ('out', 'opin'),
       ('outb', 'opin')], dev, notes)
