* rx_term as netlisted by xschem from the label-only schematic of commit e899ae5, before the redraw
.subckt rx_term padp padn tapp tapn vterm vcc vss
*.PININFO padp:B padn:B tapp:O tapn:O vterm:B vcc:B vss:B
XCPADP padp vss cap_cmim w=9.4e-6 l=9.4e-6 m=1
XCWP padp vss cparasitic C=20f
XDUPP vcc padp vss diodevdd_2kv m=1
XDDNP vcc padp vss diodevss_2kv m=1
XRTOPP padp tapp vss rppd w=10e-6 l=1.04e-6 m=1 b=0
XRBOTP tapp vterm vss rppd w=20e-6 l=0.96e-6 m=1 b=0
XCWTP tapp vss cparasitic C=5f
XCPADN padn vss cap_cmim w=9.4e-6 l=9.4e-6 m=1
XCWN padn vss cparasitic C=20f
XDUPN vcc padn vss diodevdd_2kv m=1
XDDNN vcc padn vss diodevss_2kv m=1
XRTOPN padn tapn vss rppd w=10e-6 l=1.04e-6 m=1 b=0
XRBOTN tapn vterm vss rppd w=20e-6 l=0.96e-6 m=1 b=0
XCWTN tapn vss cparasitic C=5f
.ends
