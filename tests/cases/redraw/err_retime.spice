* err_retime as netlisted by xschem from the label-only schematic of commit e899ae5, before the redraw
.subckt err_retime dp dn ckp ckn mp mn fp fn qp qn vbn vcc vss
*.PININFO dp:I dn:I ckp:I ckn:I mp:I mn:I fp:I fn:I qp:O qn:O vbn:I vcc:B vss:B
XQsl1 sl_n dp sl_et vss npn13G2 Nx=1
XQsl2 sl_p dn sl_et vss npn13G2 Nx=1
XQsl3 sl_n sl_p sl_eh vss npn13G2 Nx=1
XQsl4 sl_p sl_n sl_eh vss npn13G2 Nx=1
XQsl5 sl_et ckp sl_tail vss npn13G2 Nx=1
XQsl6 sl_eh ckn sl_tail vss npn13G2 Nx=1
XQslt sl_tail vbn sl_te vss npn13G2 Nx=1
XRslt sl_te vss vss rppd w=1e-06 l=5e-07 m=1 b=0
XRslp sl_top sl_p vss rppd w=1e-06 l=1.27e-06 m=1 b=0
XRsln sl_top sl_n vss rppd w=1e-06 l=1.27e-06 m=1 b=0
XRslc vcc sl_top vss rppd w=2e-06 l=1.27e-06 m=1 b=0
XCslp sl_p vss cparasitic C=10f
XCsln sl_n vss cparasitic C=10f
XQmd1 md_n sl_p md_et vss npn13G2 Nx=1
XQmd2 md_p sl_n md_et vss npn13G2 Nx=1
XQmd3 md_n md_p md_eh vss npn13G2 Nx=1
XQmd4 md_p md_n md_eh vss npn13G2 Nx=1
XQmd5 md_et mp md_tail vss npn13G2 Nx=1
XQmd6 md_eh mn md_tail vss npn13G2 Nx=1
XQmdt md_tail vbn md_te vss npn13G2 Nx=1
XRmdt md_te vss vss rppd w=1e-06 l=1.2e-06 m=1 b=0
XRmdp md_top md_p vss rppd w=1e-06 l=2.29e-06 m=1 b=0
XRmdn md_top md_n vss rppd w=1e-06 l=2.29e-06 m=1 b=0
XRmdc vcc md_top vss rppd w=2e-06 l=2.29e-06 m=1 b=0
XCmdp md_p vss cparasitic C=10f
XCmdn md_n vss cparasitic C=10f
XQfm1 fm_n md_p fm_et vss npn13G2 Nx=1
XQfm2 fm_p md_n fm_et vss npn13G2 Nx=1
XQfm3 fm_n fm_p fm_eh vss npn13G2 Nx=1
XQfm4 fm_p fm_n fm_eh vss npn13G2 Nx=1
XQfm5 fm_et fn fm_tail vss npn13G2 Nx=1
XQfm6 fm_eh fp fm_tail vss npn13G2 Nx=1
XQfmt fm_tail vbn fm_te vss npn13G2 Nx=1
XRfmt fm_te vss vss rppd w=1e-06 l=1.2e-06 m=1 b=0
XRfmp fm_top fm_p vss rppd w=1e-06 l=2.29e-06 m=1 b=0
XRfmn fm_top fm_n vss rppd w=1e-06 l=2.29e-06 m=1 b=0
XRfmc vcc fm_top vss rppd w=2e-06 l=2.29e-06 m=1 b=0
XCfmp fm_p vss cparasitic C=10f
XCfmn fm_n vss cparasitic C=10f
XQfs1 qn fm_p fs_et vss npn13G2 Nx=1
XQfs2 qp fm_n fs_et vss npn13G2 Nx=1
XQfs3 qn qp fs_eh vss npn13G2 Nx=1
XQfs4 qp qn fs_eh vss npn13G2 Nx=1
XQfs5 fs_et fp fs_tail vss npn13G2 Nx=1
XQfs6 fs_eh fn fs_tail vss npn13G2 Nx=1
XQfst fs_tail vbn fs_te vss npn13G2 Nx=1
XRfst fs_te vss vss rppd w=1e-06 l=1.2e-06 m=1 b=0
XRfsp fs_top qp vss rppd w=1e-06 l=2.29e-06 m=1 b=0
XRfsn fs_top qn vss rppd w=1e-06 l=2.29e-06 m=1 b=0
XRfsc vcc fs_top vss rppd w=2e-06 l=2.29e-06 m=1 b=0
XCfsp qp vss cparasitic C=30f
XCfsn qn vss cparasitic C=30f
.ends
