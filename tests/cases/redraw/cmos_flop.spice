* cmos_flop as netlisted by xschem from the label-only schematic of commit e899ae5, before the redraw
.subckt cmos_flop d clk q vdd vss
*.PININFO d:I clk:I q:O vdd:B vss:B
XMK1N ckb clk vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMK1P ckb clk vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 m=1
XMK2N ck ckb vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 m=1
XMK2P ck ckb vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
XMFT1N f_m1 ckb d vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XMFT1P f_m1 ck d vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMFI1N f_m2 f_m1 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 m=1
XMFI1P f_m2 f_m1 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
XMFI2N f_m3 f_m2 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMFI2P f_m3 f_m2 vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XMFT2N f_m1 ck f_m3 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMFT2P f_m1 ckb f_m3 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XMFT3N f_s1 ck f_m2 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XMFT3P f_s1 ckb f_m2 vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMFI3N f_s2 f_s1 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 m=1
XMFI3P f_s2 f_s1 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
XMFI4N f_s3 f_s2 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMFI4P f_s3 f_s2 vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XMFT4N f_s1 ckb f_s3 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMFT4P f_s1 ck f_s3 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XMFI5N q f_s1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMFI5P q f_s1 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 m=1
XCW1 q vss cparasitic C=2f
.ends
