* dfe_core as netlisted by xschem from the label-only schematic of commit e899ae5, before the redraw
.subckt dfe_core inp inn ckp ckn de_p de_n do_p do_n sum_ep sum_en sum_op sum_on ih1_e ih1_o itr_dep itr_den itr_dop itr_don vcas
+ vcas_out vbn vcc vss
*.PININFO inp:I inn:I ckp:I ckn:I de_p:O de_n:O do_p:O do_n:O sum_ep:O sum_en:O sum_op:O sum_on:O ih1_e:B ih1_o:B itr_dep:B
*+ itr_den:B itr_dop:B itr_don:B vcas:I vcas_out:I vbn:I vcc:B vss:B
XQ1 sum_en inp se_ea vss npn13G2 Nx=1
XQ2 sum_ep inn se_eb vss npn13G2 Nx=1
XQ3 sum_en inp se_ea vss npn13G2 Nx=1
XQ4 sum_ep inn se_eb vss npn13G2 Nx=1
XR1 se_ea st_e vss rppd w=4e-6 l=2.19e-6 m=1 b=0
XR2 se_eb st_e vss rppd w=4e-6 l=2.19e-6 m=1 b=0
XQ5 st_e vbn te_se vss npn13G2 Nx=6
XR3 te_se vss vss rppd w=1e-6 l=0.5e-6 m=6 b=0
XR4 vcc sum_ep vss rppd w=4e-6 l=2.04e-6 m=1 b=0
XR5 vcc sum_en vss rppd w=4e-6 l=2.04e-6 m=1 b=0
XQ6 sum_ep do_p h1_e vss npn13G2 Nx=1
XQ7 sum_en do_n h1_e vss npn13G2 Nx=1
XQ8 h1_e vcas ih1_e vss npn13G2 Nx=1
XQ9 lt_e ckn lc_e vss npn13G2 Nx=1
XQ10 lh_e ckp lc_e vss npn13G2 Nx=1
XQ11 lc_e vbn te_le vss npn13G2 Nx=4
XR6 te_le vss vss rppd w=1e-6 l=0.5e-6 m=4 b=0
XQ12 de_n sum_ep lt_e vss npn13G2 Nx=1
XQ13 de_p sum_en lt_e vss npn13G2 Nx=1
XQ14 de_n de_p lh_e vss npn13G2 Nx=1
XQ15 de_p de_n lh_e vss npn13G2 Nx=1
XR7 top_e de_p vss rppd w=4e-6 l=1.27e-6 m=1 b=0
XR8 top_e de_n vss rppd w=4e-6 l=1.27e-6 m=1 b=0
XR9 vcc top_e vss rppd w=10e-6 l=0.88e-6 m=1 b=0
XQ16 de_p vcas_out itr_dep vss npn13G2 Nx=1
XQ17 de_n vcas_out itr_den vss npn13G2 Nx=1
XCW1 sum_ep vss cparasitic C=30f
XCW2 sum_en vss cparasitic C=30f
XCW3 de_p vss cparasitic C=20f
XCW4 de_n vss cparasitic C=20f
XCW5 h1_e vss cparasitic C=5f
XCW6 lt_e vss cparasitic C=3f
XCW7 lh_e vss cparasitic C=3f
XCW8 lc_e vss cparasitic C=3f
XCW9 st_e vss cparasitic C=3f
XQ18 sum_on inp se_oa vss npn13G2 Nx=1
XQ19 sum_op inn se_ob vss npn13G2 Nx=1
XQ20 sum_on inp se_oa vss npn13G2 Nx=1
XQ21 sum_op inn se_ob vss npn13G2 Nx=1
XR10 se_oa st_o vss rppd w=4e-6 l=2.19e-6 m=1 b=0
XR11 se_ob st_o vss rppd w=4e-6 l=2.19e-6 m=1 b=0
XQ22 st_o vbn te_so vss npn13G2 Nx=6
XR12 te_so vss vss rppd w=1e-6 l=0.5e-6 m=6 b=0
XR13 vcc sum_op vss rppd w=4e-6 l=2.04e-6 m=1 b=0
XR14 vcc sum_on vss rppd w=4e-6 l=2.04e-6 m=1 b=0
XQ23 sum_op de_p h1_o vss npn13G2 Nx=1
XQ24 sum_on de_n h1_o vss npn13G2 Nx=1
XQ25 h1_o vcas ih1_o vss npn13G2 Nx=1
XQ26 lt_o ckp lc_o vss npn13G2 Nx=1
XQ27 lh_o ckn lc_o vss npn13G2 Nx=1
XQ28 lc_o vbn te_lo vss npn13G2 Nx=4
XR15 te_lo vss vss rppd w=1e-6 l=0.5e-6 m=4 b=0
XQ29 do_n sum_op lt_o vss npn13G2 Nx=1
XQ30 do_p sum_on lt_o vss npn13G2 Nx=1
XQ31 do_n do_p lh_o vss npn13G2 Nx=1
XQ32 do_p do_n lh_o vss npn13G2 Nx=1
XR16 top_o do_p vss rppd w=4e-6 l=1.27e-6 m=1 b=0
XR17 top_o do_n vss rppd w=4e-6 l=1.27e-6 m=1 b=0
XR18 vcc top_o vss rppd w=10e-6 l=0.88e-6 m=1 b=0
XQ33 do_p vcas_out itr_dop vss npn13G2 Nx=1
XQ34 do_n vcas_out itr_don vss npn13G2 Nx=1
XCW10 sum_op vss cparasitic C=30f
XCW11 sum_on vss cparasitic C=30f
XCW12 do_p vss cparasitic C=20f
XCW13 do_n vss cparasitic C=20f
XCW14 h1_o vss cparasitic C=5f
XCW15 lt_o vss cparasitic C=3f
XCW16 lh_o vss cparasitic C=3f
XCW17 lc_o vss cparasitic C=3f
XCW18 st_o vss cparasitic C=3f
.ends
