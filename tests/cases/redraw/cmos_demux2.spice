* cmos_demux2 as netlisted by xschem from the label-only schematic of commit e899ae5, before the redraw
.subckt cmos_demux2 d clk q0 q1 vdd vss
*.PININFO d:I clk:I q0:O q1:O vdd:B vss:B
XMK1N ckb clk vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 m=1
XMK1P ckb clk vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
XMK2N ck ckb vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 m=1
XMK2P ck ckb vdd vdd sg13_lv_pmos w=1.8u l=0.13u ng=1 m=1
XMAT1N a_m1 ckb d vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XMAT1P a_m1 ck d vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMAI1N a_m2 a_m1 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 m=1
XMAI1P a_m2 a_m1 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
XMAI2N a_m3 a_m2 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMAI2P a_m3 a_m2 vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XMAT2N a_m1 ck a_m3 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMAT2P a_m1 ckb a_m3 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XMAT3N a_s1 ck a_m2 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XMAT3P a_s1 ckb a_m2 vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMAI3N a_s2 a_s1 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 m=1
XMAI3P a_s2 a_s1 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
XMAI4N a_s3 a_s2 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMAI4P a_s3 a_s2 vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XMAT4N a_s1 ckb a_s3 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMAT4P a_s1 ck a_s3 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XMAI5N ea a_s1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMAI5P ea a_s1 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 m=1
XMBT1N b_m1 ck ea vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XMBT1P b_m1 ckb ea vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMBI1N b_m2 b_m1 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 m=1
XMBI1P b_m2 b_m1 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
XMBI2N b_m3 b_m2 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMBI2P b_m3 b_m2 vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XMBT2N b_m1 ckb b_m3 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMBT2P b_m1 ck b_m3 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XMBT3N b_s1 ckb b_m2 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XMBT3P b_s1 ck b_m2 vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMBI3N b_s2 b_s1 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 m=1
XMBI3P b_s2 b_s1 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
XMBI4N b_s3 b_s2 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMBI4P b_s3 b_s2 vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XMBT4N b_s1 ck b_s3 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMBT4P b_s1 ckb b_s3 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XMBI5N q0 b_s1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMBI5P q0 b_s1 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 m=1
XMCT1N c_m1 ck d vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XMCT1P c_m1 ckb d vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMCI1N c_m2 c_m1 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 m=1
XMCI1P c_m2 c_m1 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
XMCI2N c_m3 c_m2 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMCI2P c_m3 c_m2 vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XMCT2N c_m1 ckb c_m3 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMCT2P c_m1 ck c_m3 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XMCT3N c_s1 ckb c_m2 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XMCT3P c_s1 ck c_m2 vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMCI3N c_s2 c_s1 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 m=1
XMCI3P c_s2 c_s1 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
XMCI4N c_s3 c_s2 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMCI4P c_s3 c_s2 vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XMCT4N c_s1 ck c_s3 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMCT4P c_s1 ckb c_s3 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XMCI5N q1 c_s1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMCI5P q1 c_s1 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 m=1
XCW1 d vss cparasitic C=2f
XCW2 q0 vss cparasitic C=2f
XCW3 q1 vss cparasitic C=2f
.ends
