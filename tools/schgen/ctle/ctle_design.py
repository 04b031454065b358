import sys
from gen_sch import write

P = dict(nx=4, rl_w='6u', rl_l='2.62u', rs_w='2u', rs_l='1.27u', cu='12u', wsw='60u', ngsw=4, cn='2.5u',
         wtail='400u', ngtail=40)
for kv in sys.argv[2:]:
    k, v = kv.split('=')
    P[k] = type(P[k])(v)

D = []
def dev(kind, name, x, y, nets, **p):
    D.append((kind, name, x, y, nets, p))

# loads and main pair
dev('rppd', 'R1', 0, -300, ['vcc', 'outp'], w=P['rl_w'], l=P['rl_l'])
dev('rppd', 'R2', 300, -300, ['vcc', 'outn'], w=P['rl_w'], l=P['rl_l'])
dev('npn13G2', 'Q1', 0, -100, ['outn', 'inp', 'e1', 'vss'], nx=P['nx'])
dev('npn13G2', 'Q2', 300, -100, ['outp', 'inn', 'e2', 'vss'], nx=P['nx'])
dev('rppd', 'R3', 150, 0, ['e1', 'e2'], w=P['rs_w'], l=P['rs_l'])

# split tails, on when unmuted
dev('npn13G2', 'Q3', 0, 150, ['e1', 'vbn', 't1', 'vss'], nx=4)
dev('npn13G2', 'Q4', 300, 150, ['e2', 'vbn', 't2', 'vss'], nx=4)
dev('rppd', 'R4', 0, 300, ['t1', 's1'], w='1u', l='0.5u', m=4)
dev('rppd', 'R5', 300, 300, ['t2', 's2'], w='1u', l='0.5u', m=4)
dev('sg13_lv_nmos', 'M1', 0, 450, ['s1', 'unmuted', 'vss', 'vss'], w=P['wtail'], ng=P['ngtail'])
dev('sg13_lv_nmos', 'M2', 300, 450, ['s2', 'unmuted', 'vss', 'vss'], w=P['wtail'], ng=P['ngtail'])

# dummy pair and its tail, on when muted
dev('rppd', 'R6', 700, -300, ['inp', 'dcm'], w='0.5u', l='19.2u')
dev('rppd', 'R7', 850, -300, ['inn', 'dcm'], w='0.5u', l='19.2u')
dev('npn13G2', 'Q5', 700, -100, ['outn', 'dcm', 'd1', 'vss'], nx=1)
dev('npn13G2', 'Q6', 900, -100, ['outp', 'dcm', 'd2', 'vss'], nx=1)
dev('rppd', 'R9', 720, 20, ['d1', 'd'], w='2u', l='0.5u')
dev('rppd', 'R10', 920, 20, ['d2', 'd'], w='2u', l='0.5u')
dev('npn13G2', 'Q7', 800, 150, ['d', 'vbn', 't3', 'vss'], nx=8)
dev('rppd', 'R8', 800, 300, ['t3', 's3'], w='1u', l='0.5u', m=8)
dev('sg13_lv_nmos', 'M3', 800, 450, ['s3', 'muted', 'vss', 'vss'], w=P['wtail'], ng=P['ngtail'], m=2)

# neutralisation
dev('cap_cmim', 'C13', 450, -200, ['inp', 'outp'], w=P['cn'], l=P['cn'])
dev('cap_cmim', 'C14', 550, -200, ['inn', 'outn'], w=P['cn'], l=P['cn'])

# mute buffer
dev('sg13_lv_pmos', 'M4', 1100, 300, ['unmuted', 'mute', 'vdd', 'vdd'], w='4u')
dev('sg13_lv_nmos', 'M5', 1100, 450, ['unmuted', 'mute', 'vss', 'vss'], w='2u')
dev('sg13_lv_pmos', 'M6', 1300, 300, ['muted', 'unmuted', 'vdd', 'vdd'], w='4u')
dev('sg13_lv_nmos', 'M7', 1300, 450, ['muted', 'unmuted', 'vss', 'vss'], w='2u')

# boost capacitors, switched at their ground ends
x = -800
for side, e in ((1, 'e1'), (2, 'e2')):
    for bit in range(3):
        m = 1 << bit
        s = 'sw%d_%d' % (side, bit)
        dev('cap_cmim', 'C%d' % (3 * (side - 1) + bit + 1), x, 600, [e, s], w=P['cu'], l=P['cu'], m=m)
        dev('sg13_lv_nmos', 'M%d' % (8 + 3 * (side - 1) + bit), x, 750, [s, 'c%d' % bit, 'vss', 'vss'], w=P['wsw'], ng=P['ngsw'], m=m)
        x += 200

# wire loads
for i, (net, c, xx) in enumerate((('outp', '8f', 1600), ('outn', '8f', 1700), ('e1', '6f', 1800), ('e2', '6f', 1900),
                                  ('inp', '4f', 2000), ('inn', '4f', 2100))):
    dev('cap_cpara', 'C%d' % (7 + i), xx, 0, [net, 'vss'], C=c)

notes = [
    ('buffered, so the mute pin sees one small gate instead of 1.6 mm of switches', 1100, 530),
    ('2 mA a side, Nx=4 keeps rbb low at 8 GHz', -200, -160),
    ('125 ohm: output CM at VCC - 0.25 V', -200, -360),
    ('sets DC gain near 0 dB', 120, 40),
    ('400u: the switch drops 3 mV, so the tail stays within 1% of four units', -200, 520),
    ('about 1.5 Cbc: cancels the Miller load and adds a little peaking; larger adds AM-to-PM', 420, -280),
    ('bases on the input CM, so the emitters match the main pair', 650, -380),
    ('degenerated like the main pair, so the muted offset that calibration sees stays near the unmuted one', 950, 60),
    ('switches at the foot: an off tail floats up to about vbn, so its npn stays under 1.3 V', 600, 520),
    ('the off capacitance of these switches sets code 0 near 2 dB', -800, 830),
]
ports = [('ipin', 'inp'), ('ipin', 'inn'), ('opin', 'outp'), ('opin', 'outn'), ('ipin', 'c0'), ('ipin', 'c1'),
         ('ipin', 'c2'), ('ipin', 'mute'), ('ipin', 'vbn'), ('iopin', 'vcc'), ('iopin', 'vdd'), ('iopin', 'vss')]
write(sys.argv[1] + '/ctle.sch', D, ports, notes)
