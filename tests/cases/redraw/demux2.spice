* demux2 as netlisted by xschem from the label-only schematic of commit e899ae5, before the redraw
.subckt demux2 dp dn ckp ckn cp cn ap an bp bn vbn vcc vss
*.PININFO dp:I dn:I ckp:I ckn:I cp:I cn:I ap:O an:O bp:O bn:O vbn:I vcc:B vss:B
XQf1 fn dp f_et vss npn13G2 Nx=1
XQf2 fp dn f_et vss npn13G2 Nx=1
XQf3 fn fp f_eh vss npn13G2 Nx=1
XQf4 fp fn f_eh vss npn13G2 Nx=1
XQf5 f_et ckp f_tail vss npn13G2 Nx=1
XQf6 f_eh ckn f_tail vss npn13G2 Nx=1
XQft f_tail vbn f_te vss npn13G2 Nx=2
XRft f_te vss vss rppd w=1e-06 l=5e-07 m=2 b=0
XRfp f_top fp vss rppd w=2e-06 l=1.27e-06 m=1 b=0
XRfn f_top fn vss rppd w=2e-06 l=1.27e-06 m=1 b=0
XRfc vcc f_top vss rppd w=4e-06 l=1.27e-06 m=1 b=0
XCfp fp vss cparasitic C=10f
XCfn fn vss cparasitic C=10f
XQam1 am_n fp am_et vss npn13G2 Nx=1
XQam2 am_p fn am_et vss npn13G2 Nx=1
XQam3 am_n am_p am_eh vss npn13G2 Nx=1
XQam4 am_p am_n am_eh vss npn13G2 Nx=1
XQam5 am_et cn am_tail vss npn13G2 Nx=1
XQam6 am_eh cp am_tail vss npn13G2 Nx=1
XQamt am_tail vbn am_te vss npn13G2 Nx=1
XRamt am_te vss vss rppd w=1e-06 l=5e-07 m=1 b=0
XRamp am_top am_p vss rppd w=1e-06 l=1.27e-06 m=1 b=0
XRamn am_top am_n vss rppd w=1e-06 l=1.27e-06 m=1 b=0
XRamc vcc am_top vss rppd w=2e-06 l=1.27e-06 m=1 b=0
XCamp am_p vss cparasitic C=10f
XCamn am_n vss cparasitic C=10f
XQas1 an am_p as_et vss npn13G2 Nx=1
XQas2 ap am_n as_et vss npn13G2 Nx=1
XQas3 an ap as_eh vss npn13G2 Nx=1
XQas4 ap an as_eh vss npn13G2 Nx=1
XQas5 as_et cp as_tail vss npn13G2 Nx=1
XQas6 as_eh cn as_tail vss npn13G2 Nx=1
XQast as_tail vbn as_te vss npn13G2 Nx=1
XRast as_te vss vss rppd w=1e-06 l=5e-07 m=1 b=0
XRasp as_top ap vss rppd w=1e-06 l=1.27e-06 m=1 b=0
XRasn as_top an vss rppd w=1e-06 l=1.27e-06 m=1 b=0
XRasc vcc as_top vss rppd w=2e-06 l=1.27e-06 m=1 b=0
XCasp ap vss cparasitic C=15f
XCasn an vss cparasitic C=15f
XQbh1 bh_n fp bh_et vss npn13G2 Nx=1
XQbh2 bh_p fn bh_et vss npn13G2 Nx=1
XQbh3 bh_n bh_p bh_eh vss npn13G2 Nx=1
XQbh4 bh_p bh_n bh_eh vss npn13G2 Nx=1
XQbh5 bh_et cp bh_tail vss npn13G2 Nx=1
XQbh6 bh_eh cn bh_tail vss npn13G2 Nx=1
XQbht bh_tail vbn bh_te vss npn13G2 Nx=1
XRbht bh_te vss vss rppd w=1e-06 l=5e-07 m=1 b=0
XRbhp bh_top bh_p vss rppd w=1e-06 l=1.27e-06 m=1 b=0
XRbhn bh_top bh_n vss rppd w=1e-06 l=1.27e-06 m=1 b=0
XRbhc vcc bh_top vss rppd w=2e-06 l=1.27e-06 m=1 b=0
XCbhp bh_p vss cparasitic C=10f
XCbhn bh_n vss cparasitic C=10f
XQbm1 bm_n bh_p bm_et vss npn13G2 Nx=1
XQbm2 bm_p bh_n bm_et vss npn13G2 Nx=1
XQbm3 bm_n bm_p bm_eh vss npn13G2 Nx=1
XQbm4 bm_p bm_n bm_eh vss npn13G2 Nx=1
XQbm5 bm_et cn bm_tail vss npn13G2 Nx=1
XQbm6 bm_eh cp bm_tail vss npn13G2 Nx=1
XQbmt bm_tail vbn bm_te vss npn13G2 Nx=1
XRbmt bm_te vss vss rppd w=1e-06 l=5e-07 m=1 b=0
XRbmp bm_top bm_p vss rppd w=1e-06 l=1.27e-06 m=1 b=0
XRbmn bm_top bm_n vss rppd w=1e-06 l=1.27e-06 m=1 b=0
XRbmc vcc bm_top vss rppd w=2e-06 l=1.27e-06 m=1 b=0
XCbmp bm_p vss cparasitic C=10f
XCbmn bm_n vss cparasitic C=10f
XQbs1 bn bm_p bs_et vss npn13G2 Nx=1
XQbs2 bp bm_n bs_et vss npn13G2 Nx=1
XQbs3 bn bp bs_eh vss npn13G2 Nx=1
XQbs4 bp bn bs_eh vss npn13G2 Nx=1
XQbs5 bs_et cp bs_tail vss npn13G2 Nx=1
XQbs6 bs_eh cn bs_tail vss npn13G2 Nx=1
XQbst bs_tail vbn bs_te vss npn13G2 Nx=1
XRbst bs_te vss vss rppd w=1e-06 l=5e-07 m=1 b=0
XRbsp bs_top bp vss rppd w=1e-06 l=1.27e-06 m=1 b=0
XRbsn bs_top bn vss rppd w=1e-06 l=1.27e-06 m=1 b=0
XRbsc vcc bs_top vss rppd w=2e-06 l=1.27e-06 m=1 b=0
XCbsp bp vss cparasitic C=15f
XCbsn bn vss cparasitic C=15f
.ends
