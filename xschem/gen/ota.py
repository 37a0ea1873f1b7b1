#!/usr/bin/env python3
# Draw xschem/ota.sch from its placement table
import sys, json

P = dict(
    # bias
    nb_w='10u', nb_l='2u', nb_ng=2,
    pu_w=5, pu_l='2u',          # PMOS unit finger, 10 uA per 2 fingers
    # stage 1
    in_w='80u', in_l='1u', in_ng=8,
    tail_f=8,                   # fingers of the tail (40 uA)
    ld_w='10u', ld_l='3u', ld_ng=4,
    # stage 2
    n2_w='80u', n2_l='1u', n2_ng=8,
    p2_f=12,                    # fingers of the PMOS load (60 uA)
    rz_w='1e-6', rz_l='7.5e-6',
    cc_w='40e-6', cc_l='40e-6',
    # cmfb
    cmt_f=2,
    ep_w='10u', ep_l='1u', ep_ng=2,
    ed_w='2.5u', ed_l='3u', ed_ng=1,
    rcm_w='0.5e-6', rcm_l='55e-6', rcm_b=19,
    ccm_w='8e-6', ccm_l='8e-6',
)
if len(sys.argv) > 2:
    P.update(json.loads(sys.argv[2]))

def um(x):
    return f'{x:g}u'

out = []
def line(s):
    out.append(s)

def wire(x1, y1, x2, y2, lab):
    line(f'N {x1} {y1} {x2} {y2} {{lab={lab}}}')

nlab = [0]
def label(x, y, lab, side):
    # side: direction the stub leaves the device; vertical stubs carry the text to the right
    nlab[0] += 1
    rot, flip = {'l': (0, 0), 'r': (0, 1), 'u': (0, 1), 'd': (0, 1)}[side]
    line(f'C {{lab_pin.sym}} {x} {y} {rot} {flip} {{name=l{nlab[0]} sig_type=std_logic lab={lab}}}')

def stub(px, py, side, lab, n=20):
    if side == 'd':
        n = max(n, 30)
    dx, dy = {'l': (-n, 0), 'r': (n, 0), 'u': (0, -n), 'd': (0, n)}[side]
    wire(px, py, px + dx, py + dy, lab)
    label(px + dx, py + dy, lab, side)

def text(x, y, s, size=0.2, layer=None):
    attr = f'layer={layer}' if layer is not None else ''
    line(f'T {{{s}}} {x} {y} 0 0 {size} {size} {{{attr}}}')

def mos(kind, name, x, y, d, g, s, b, w, l, ng, why):
    model = 'sg13_hv_nmos' if kind == 'n' else 'sg13_hv_pmos'
    line(f'C {{sg13g2_pr/{model}.sym}} {x} {y} 0 0 {{name={name} l={l} w={w} ng={ng} m=1 model={model} spiceprefix=X}}')
    top, bot = (d, s) if kind == 'n' else (s, d)
    stub(x + 20, y - 30, 'u', top)
    stub(x + 20, y + 30, 'd', bot)
    stub(x - 20, y, 'l', g)
    if b == top:
        wire(x + 20, y, x + 30, y, b)
        wire(x + 30, y, x + 30, y - 50, b)
        wire(x + 30, y - 50, x + 20, y - 50, b)
    elif b == bot:
        wire(x + 20, y, x + 30, y, b)
        wire(x + 30, y, x + 30, y + 50, b)
        wire(x + 30, y + 50, x + 20, y + 50, b)
    else:
        stub(x + 20, y, 'r', b, 10)
    text(x - 80, y + 75, why)

def res(name, x, y, p, m, w, l, b, why):
    wf, lf = float(w), float(l)
    ohm = 70e-6 / wf + 260.0 * ((b + 1) * lf + (1.081 * (wf + 6e-9) + 0.18e-6) * b) / (wf + 6e-9)
    value = f'{ohm/1e3:.3g}k'
    line(f'C {{sg13g2_pr/rppd.sym}} {x} {y} 0 0 {{name={name} w={w} l={l} b={b} m=1 value={value} body=vss model=rppd spiceprefix=X}}')
    stub(x, y - 30, 'u', p)
    stub(x, y + 30, 'd', m)
    text(x - 60, y + 75, why)

def cmim(name, x, y, p, m, w, l, why):
    line(f'C {{sg13g2_pr/cap_cmim.sym}} {x} {y} 0 0 {{name={name} model=cap_cmim w={w} l={l} m=1 spiceprefix=X}}')
    stub(x, y - 30, 'u', p)
    stub(x, y + 30, 'd', m)
    text(x - 60, y + 75, why)

nwc = [0]
def wirecap(x, y, net, value):
    nwc[0] += 1
    line(f'C {{capa.sym}} {x} {y} 0 0 {{name=Cw{nwc[0]} m=1 value={value} lvs_ignore=open}}')
    stub(x, y - 30, 'u', net)
    stub(x, y + 30, 'd', 'vss')

def pin(sym, x, y, lab, n):
    line(f'C {{{sym}}} {x} {y} 0 0 {{name=p{n} lab={lab}}}')

line('v {xschem version=3.4.8RC file_version=1.3}')
line('G {}')
line('K {}')
line('V {}')
line('S {}')
line('E {}')

# ports, in port order
for n, (sym, lab) in enumerate([('iopin.sym', 'vdd'), ('iopin.sym', 'vss'), ('ipin.sym', 'inp'),
                                ('ipin.sym', 'inn'), ('opin.sym', 'outp'), ('opin.sym', 'outn'),
                                ('ipin.sym', 'vcm'), ('ipin.sym', 'ib')]):
    pin(sym, -500, -500 + 40 * n, lab, n + 1)

text(-520, -700, 'Two-stage fully differential OTA, resistive CMFB steering the stage-1 loads', 0.4)

Y_TOP, Y_MID, Y_BOT = -420, -250, 0
pw = lambda f: um(P['pu_w'] * f)

# bias
mos('n', 'MNB', 0, Y_BOT, 'ib', 'ib', 'vss', 'vss', P['nb_w'], P['nb_l'], P['nb_ng'],
    'ib diode: 10 uA, L 2u for mirror accuracy')
mos('n', 'MNR', 300, Y_BOT, 'pb', 'ib', 'vss', 'vss', P['nb_w'], P['nb_l'], P['nb_ng'],
    '1:1 copy of ib into the PMOS reference')
mos('p', 'MPB', 300, Y_TOP, 'pb', 'pb', 'vdd', 'vdd', pw(2), P['pu_l'], 2,
    'PMOS reference: 2 units of 5u/2u, 10 uA')

# stage 1
mos('p', 'MP0', 750, Y_TOP, 'tail', 'pb', 'vdd', 'vdd', pw(P['tail_f']), P['pu_l'], P['tail_f'],
    f'tail: {P["tail_f"]} units, {5*P["tail_f"]} uA')
mos('p', 'MP1', 600, Y_MID, 'x1', 'inp', 'tail', 'tail', P['in_w'], P['in_l'], P['in_ng'],
    'input: gm 0.25 mS at 20 uA, L 1u for ro')
mos('p', 'MP2', 900, Y_MID, 'x2', 'inn', 'tail', 'tail', P['in_w'], P['in_l'], P['in_ng'],
    'input: matched to MP1')
mos('n', 'MN3', 600, Y_BOT, 'x1', 'cmfb', 'vss', 'vss', P['ld_w'], P['ld_l'], P['ld_ng'],
    'load: 4 fingers of MN12, L 3u for ro 1.7 MOhm')
mos('n', 'MN4', 900, Y_BOT, 'x2', 'cmfb', 'vss', 'vss', P['ld_w'], P['ld_l'], P['ld_ng'],
    'load: matched to MN3')

# stage 2
mos('p', 'MP7', 1500, Y_TOP, 'outp', 'pb', 'vdd', 'vdd', pw(P['p2_f']), P['pu_l'], P['p2_f'],
    f'stage-2 source: {P["p2_f"]} units, {5*P["p2_f"]} uA')
mos('n', 'MN5', 1500, Y_BOT, 'outp', 'x1', 'vss', 'vss', P['n2_w'], P['n2_l'], P['n2_ng'],
    'stage 2: gm 0.8 mS puts p2 above 2.5x GBW')
res('RZ1', 1250, Y_MID - 20, 'x1', 'z1', P['rz_w'], P['rz_l'], 0,
    'nulling R 2 kOhm, above 1/gm2: zero in the LHP')
cmim('CC1', 1250, Y_MID + 130, 'z1', 'outp', P['cc_w'], P['cc_l'],
     'Miller C 2.4 pF: GBW = gm1/(2 pi Cc), 15 MHz')
mos('p', 'MP8', 2000, Y_TOP, 'outn', 'pb', 'vdd', 'vdd', pw(P['p2_f']), P['pu_l'], P['p2_f'],
    'stage-2 source: matched to MP7')
mos('n', 'MN6', 2000, Y_BOT, 'outn', 'x2', 'vss', 'vss', P['n2_w'], P['n2_l'], P['n2_ng'],
    'stage 2: matched to MN5')
res('RZ2', 1750, Y_MID - 20, 'x2', 'z2', P['rz_w'], P['rz_l'], 0,
    'nulling R: matched to RZ1')
cmim('CC2', 1750, Y_MID + 130, 'z2', 'outn', P['cc_w'], P['cc_l'],
     'Miller C: matched to CC1')

# common-mode sense
res('RCM1', 2400, Y_MID - 20, 'outp', 'cms', P['rcm_w'], P['rcm_l'], P['rcm_b'],
    'CM sense: about 570 kOhm, light output load')
res('RCM2', 2650, Y_MID - 20, 'outn', 'cms', P['rcm_w'], P['rcm_l'], P['rcm_b'],
    'CM sense: matched to RCM1')
cmim('CCM1', 2400, Y_MID + 130, 'outp', 'cms', P['ccm_w'], P['ccm_l'],
     'bypass: cancels the sense-node pole')
cmim('CCM2', 2650, Y_MID + 130, 'outn', 'cms', P['ccm_w'], P['ccm_l'],
     'bypass: matched to CCM1')

# CMFB error amplifier
mos('p', 'MP9', 3150, Y_TOP, 'tcm', 'pb', 'vdd', 'vdd', pw(P['cmt_f']), P['pu_l'], P['cmt_f'],
    f'CMFB tail: {P["cmt_f"]} units, {5*P["cmt_f"]} uA')
mos('p', 'MP10', 3000, Y_MID, 'cmfb', 'cms', 'tcm', 'tcm', P['ep_w'], P['ep_l'], P['ep_ng'],
    'error pair: PMOS for 1.0 V inputs')
mos('p', 'MP11', 3300, Y_MID, 'cmr', 'vcm', 'tcm', 'tcm', P['ep_w'], P['ep_l'], P['ep_ng'],
    'error pair: matched to MP10')
mos('n', 'MN12', 3000, Y_BOT, 'cmfb', 'cmfb', 'vss', 'vss', P['ed_w'], P['ed_l'], P['ed_ng'],
    'diode: drives MN3/MN4 at 1:4')
mos('n', 'MN13', 3300, Y_BOT, 'cmr', 'cmr', 'vss', 'vss', P['ed_w'], P['ed_l'], P['ed_ng'],
    'diode: balances MN12')

# wire loads
for x, net, v in [(450, 'pb', '10f'), (1050, 'tail', '5f'), (550, 'x1', '5f'), (1150, 'x2', '5f'),
                  (1350, 'z1', '2f'), (1850, 'z2', '2f'), (1650, 'outp', '10f'), (2150, 'outn', '10f'),
                  (2850, 'cms', '5f'), (3450, 'tcm', '3f'), (3550, 'cmfb', '5f'), (3650, 'cmr', '2f')]:
    wirecap(x, Y_BOT + 170, net, v)
text(400, Y_BOT + 260, 'Wire loads (lvs_ignore=open), about 0.1 fF/um of routing', 0.25)

out.append('T {Drawn by xschem/gen/ota.py from its placement table. Edit the table and rerun it.} -520 -760 0 0 0.2 0.2 {}')
import os
path = sys.argv[1] if len(sys.argv) > 1 and not sys.argv[1].startswith('{') else os.path.join(os.path.dirname(os.path.abspath(__file__)), '..', 'ota.sch')
open(path, 'w').write('\n'.join(out) + '\n')
