import sys
from schgen import emit
def side(s, pad, tap):
    S=s.upper()
    return (f'{"PADP" if s=="p" else "PADN"} SIDE', [
      ('cap_cmim',f'CPAD{S}',[pad,'vss'],dict(w='9.4e-6',l='9.4e-6'),'134 fF, with ESD and wire about 200 fF'),
      ('cap_cpara',f'CW{S}',[pad,'vss'],dict(C='20f')),
      ('diodevdd_2kv',f'DUP{S}',['vcc',pad,'vss'],dict()),
      ('diodevss_2kv',f'DDN{S}',['vcc',pad,'vss'],dict()),
      ('rppd',f'RTOP{S}',[pad,tap],dict(w='10e-6',l='1.04e-6'),'34 ohm'),
      ('rppd',f'RBOT{S}',[tap,'vterm'],dict(w='20e-6',l='0.96e-6'),'16 ohm, so the tap is 10 dB down'),
      ('cap_cpara',f'CWT{S}',[tap,'vss'],dict(C='5f')),
    ])
groups=[side('p','padp','tapp'), side('n','padn','tapn')]
ports=[('iopin','padp'),('iopin','padn'),('opin','tapp'),('opin','tapn'),('iopin','vterm'),('iopin','vcc'),('iopin','vss')]
emit(ports,groups,sys.argv[1]+'/rx_term.sch')
