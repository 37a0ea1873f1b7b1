"""Write an xschem leaf schematic from a device table."""
import os, sys

SYM = {
    'hvn': 'sg13g2_pr/sg13_hv_nmos.sym', 'hvp': 'sg13g2_pr/sg13_hv_pmos.sym',
    'lvn': 'sg13g2_pr/sg13_lv_nmos.sym', 'lvp': 'sg13g2_pr/sg13_lv_pmos.sym',
    'rhigh': 'sg13g2_pr/rhigh.sym', 'rppd': 'sg13g2_pr/rppd.sym',
    'cmim': 'sg13g2_pr/cap_cmim.sym', 'capa': 'capa.sym',
}
MODEL = {'hvn': 'sg13_hv_nmos', 'hvp': 'sg13_hv_pmos', 'lvn': 'sg13_lv_nmos',
         'lvp': 'sg13_lv_pmos'}
# pin offset and the direction its stub leaves in
PINS = {
    'n': {'D': (20, -30, 'u'), 'G': (-20, 0, 'l'), 'S': (20, 30, 'd'), 'B': (20, 0, 'r')},
    'p': {'S': (20, -30, 'u'), 'G': (-20, 0, 'l'), 'D': (20, 30, 'd'), 'B': (20, 0, 'r')},
    'r': {'P': (0, -30, 'u'), 'M': (0, 30, 'd')},
    'c': {'c0': (0, -30, 'u'), 'c1': (0, 30, 'd')},
    'k': {'p': (0, -30, 'u'), 'm': (0, 30, 'd')},
}
FAMILY = {'hvn': 'n', 'lvn': 'n', 'hvp': 'p', 'lvp': 'p', 'rhigh': 'r', 'rppd': 'r',
          'cmim': 'c', 'capa': 'k'}
STUB = 20
# lab_pin rotation and flip for a stub leaving left, right, up, down
LAB = {'l': (0, 0), 'r': (0, 1), 'u': (1, 0), 'd': (3, 0)}


def write(path, title, pins, devices, notes=()):
    out = ['v {xschem version=3.4.7 file_version=1.2}', 'G {}', 'K {}', 'V {}', 'S {}', 'E {}']
    top = min(d[3] for d in devices) - 200
    out.append('T {%s} -400 %d 0 0 0.6 0.6 {}' % (title, top))
    count = 0
    for i, (net, kind) in enumerate(pins):
        x, y = -300, top + 100 + 40 * i
        out.append('C {%s.sym} %d %d 0 0 {name=p%d lab=%s}' % (kind, x, y, i + 1, net))
    for dev in devices:
        kind, name, x, y, params, nets = dev[:6]
        x = int(round(x * 1.3 / 10.0)) * 10
        note = dev[6] if len(dev) > 6 else ''
        if kind == 'capa' and not note:
            note = 'wire load'
        fam = FAMILY[kind]
        if fam in 'np':
            attr = 'name=%s l=%s w=%s ng=%s m=1 model=%s spiceprefix=X' % (
                name, params['l'], params['w'], params.get('ng', 1), MODEL[kind])
        elif fam == 'r':
            attr = 'name=%s w=%s l=%s model=%s body=vss spiceprefix=X b=%s m=1' % (
                name, params['w'], params['l'], kind, params.get('b', 0))
        elif fam == 'c':
            attr = 'name=%s model=cap_cmim w=%s l=%s m=1 spiceprefix=X' % (
                name, params['w'], params['l'])
        else:
            attr = 'name=%s m=1 value=%s lvs_ignore=open' % (name, params['value'])
        out.append('C {%s} %d %d 0 0 {%s}' % (SYM[kind], x, y, attr))
        for pin, (dx, dy, d) in PINS[fam].items():
            net = nets[pin]
            px, py = x + dx, y + dy
            ex, ey = {'l': (px - STUB, py), 'r': (px + 3 * STUB, py),
                      'u': (px, py - STUB), 'd': (px, py + STUB)}[d]
            out.append('N %d %d %d %d {lab=%s}' % (px, py, ex, ey, net))
            rot, flip = LAB[d]
            count += 1
            out.append('C {lab_pin.sym} %d %d %d %d {name=l%d sig_type=std_logic lab=%s}' % (
                ex, ey, rot, flip, count, net))
        if note:
            dy = 70 if fam == 'r' else 30
            out.append('T {%s} %d %d 0 0 0.2 0.2 {}' % (note, x + 45, y + dy))
    for text, x, y in notes:
        out.append('T {%s} %d %d 0 0 0.3 0.3 {}' % (text, x, y))
    out.append('T {Drawn by xschem/gen/%s from its device table. Edit the table and rerun it.} -500 -800 0 0 0.2 0.2 {}' % os.path.basename(sys.argv[0]))
    open(path, 'w').write('\n'.join(out) + '\n')
