# Writes xschem/ctle.sch from a device list; pins get lab_pin labels at the symbol's pin offsets.
PINS = {
    'npn13G2': [('C', 20, -30), ('B', -20, 0), ('E', 20, 30), ('S', 20, 0)],
    'sg13_lv_nmos': [('D', 20, -30), ('G', -20, 0), ('S', 20, 30), ('B', 20, 0)],
    'sg13_lv_pmos': [('D', 20, 30), ('G', -20, 0), ('S', 20, -30), ('B', 20, 0)],
    'rppd': [('P', 0, -30), ('M', 0, 30)],
    'cap_cmim': [('c0', 0, -30), ('c1', 0, 30)],
    'cap_cpara': [('c0', 0, -30), ('c1', 0, 30)],
}

def attrs(kind, name, p):
    if kind == 'npn13G2':
        return 'name=%s model=npn13G2 spiceprefix=X Nx=%d' % (name, p['nx'])
    if kind in ('sg13_lv_nmos', 'sg13_lv_pmos'):
        return 'name=%s model=%s w=%s l=%s ng=%d m=%d spiceprefix=X' % (name, kind, p['w'], p.get('l', '0.13u'), p.get('ng', 1), p.get('m', 1))
    if kind == 'rppd':
        return 'name=%s w=%s l=%s model=rppd body=vss b=0 m=%d spiceprefix=X' % (name, p['w'], p['l'], p.get('m', 1))
    if kind == 'cap_cmim':
        return 'name=%s model=cap_cmim w=%s l=%s m=%d spiceprefix=X' % (name, p['w'], p['l'], p.get('m', 1))
    if kind == 'cap_cpara':
        return 'name=%s model=cparasitic C=%s spiceprefix=X' % (name, p['C'])

def write(path, devices, ports, notes):
    out = ['v {xschem version=3.4.7 file_version=1.2}', 'G {}',
           'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"}',
           'V {}', 'S {}', 'E {}']
    for text, x, y in notes:
        out.append('T {%s} %d %d 0 0 0.2 0.2 {}' % (text, x, y))
    n = 0
    for kind, name, x, y, nets, p in devices:
        out.append('C {sg13g2_pr/%s.sym} %d %d 0 0 {%s}' % (kind, x, y, attrs(kind, name, p)))
        for (pin, dx, dy), net in zip(PINS[kind], nets):
            n += 1
            out.append('C {devices/lab_pin.sym} %d %d 0 0 {name=l%d lab=%s}' % (x + dx, y + dy, n, net))
    for i, (sym, net) in enumerate(ports):
        out.append('C {devices/%s.sym} %d %d 0 0 {name=p%d lab=%s}' % (sym, -400, -600 + 40 * i, i + 1, net))
    open(path, 'w').write('\n'.join(out) + '\n')
