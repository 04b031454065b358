import sys
PINS = {
 'npn13G2': [('C',20,-30),('B',-20,0),('E',20,30),('S',20,0)],
 'sg13_lv_nmos': [('D',20,-30),('G',-20,0),('S',20,30),('B',20,0)],
 'sg13_lv_pmos': [('D',20,30),('G',-20,0),('S',20,-30),('B',20,0)],
 'rppd': [('P',0,-30),('M',0,30)],
 'cap_cmim': [('c0',0,-30),('c1',0,30)],
 'cap_cpara': [('c0',0,-30),('c1',0,30)],
 'diodevdd_2kv': [('vdd',0,-30),('pad',0,30),('vss',-30,0)],
 'diodevss_2kv': [('vdd',-30,0),('pad',0,-30),('vss',0,30)],
}
def attrs(kind, name, p):
    if kind=='npn13G2': return f"name={name} model=npn13G2 spiceprefix=X Nx={p['Nx']}"
    if kind in ('sg13_lv_nmos','sg13_lv_pmos'): return f"name={name} model={kind} w={p['w']} l={p['l']} ng={p.get('ng',1)} m={p.get('m',1)} spiceprefix=X"
    if kind=='rppd': return f"name={name} w={p['w']} l={p['l']} model=rppd body=vss b=0 m={p.get('m',1)} spiceprefix=X"
    if kind=='cap_cmim': return f"name={name} model=cap_cmim w={p['w']} l={p['l']} m={p.get('m',1)} spiceprefix=X"
    if kind=='cap_cpara': return f"name={name} model=cparasitic C={p['C']} spiceprefix=X"
    if kind in ('diodevdd_2kv','diodevss_2kv'): return f"name={name} model={kind} m={p.get('m',1)} spiceprefix=X"
def emit(ports, groups, path):
    out=['v {xschem version=3.4.7 file_version=1.2}','G {}','K {type=subcircuit','format="@name @pinlist @symname"','template="name=x1"}','V {}','S {}','E {}']
    lab=0; y0=0
    body=[]
    for gi,(title,devs) in enumerate(groups):
        gx=gi%4*1000; gy=(gi//4)*900
        body.append(f"T {{{title}}} {gx-40} {gy-120} 0 0 0.4 0.4 {{}}")
        for di,d in enumerate(devs):
            kind,name,nets,p=d[:4]; note=d[4] if len(d)>4 else None
            x=gx+(di%4)*220; y=gy+(di//4)*180
            body.append(f"C {{sg13g2_pr/{kind}.sym}} {x} {y} 0 0 {{{attrs(kind,name,p)}}}")
            for (pin,dx,dy),net in zip(PINS[kind],nets):
                lab+=1; body.append(f"C {{devices/lab_pin.sym}} {x+dx} {y+dy} 0 0 {{name=l{lab} lab={net}}}")
            if note: body.append(f"T {{{note}}} {x-40} {y+50} 0 0 0.2 0.2 {{}}")
    py=-400
    for i,(kind,net) in enumerate(ports):
        body.append(f"C {{devices/{kind}.sym}} {-400+i*120} {py} 0 0 {{name=p{i+1} lab={net}}}")
    open(path,'w').write('\n'.join(out+body)+'\n')
