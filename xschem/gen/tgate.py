import os
import sys
from schgen import write
wn, wp = (sys.argv[1], sys.argv[2]) if len(sys.argv) > 2 else ('1.5u', '3u')
write(os.path.join(os.path.dirname(os.path.abspath(__file__)), '..', 'tgate.sch'), 'Transmission gate',
      [('a', 'iopin'), ('b', 'iopin'), ('en', 'ipin'), ('enb', 'ipin'),
       ('vdd', 'iopin'), ('vss', 'iopin')],
      [('hvn', 'MN', 200, -200, {'w': wn, 'l': '0.45u'}, {'D': 'a', 'G': 'en', 'S': 'b', 'B': 'vss'},
        'W/L %s/0.45: Ron at the low end, gate about 3 fF' % wn.rstrip('u')),
       ('hvp', 'MP', 200, 0, {'w': wp, 'l': '0.45u'}, {'S': 'a', 'G': 'enb', 'D': 'b', 'B': 'vdd'},
        'W/L %s/0.45: Ron at the high end, 3.1 kOhm worst at slow' % wp.rstrip('u')),
       ('capa', 'CA', 500, -100, {'value': '2f'}, {'p': 'a', 'm': 'vss'}, 'wire load'),
       ('capa', 'CB', 700, -100, {'value': '2f'}, {'p': 'b', 'm': 'vss'}, 'wire load')])
