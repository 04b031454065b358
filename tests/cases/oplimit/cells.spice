* two stages of a follower-fed pair, for measure.oplimit
.subckt stage in out bias vcc vdd vss
XQ1 out in tail vss npn13G2 Nx=1
XQ2 bias bias vss vss npn13G2 Nx=1
XM1 tail bias vss vss sg13_lv_nmos w=1u l=1u ng=1 m=1
XR1 vcc out vss rppd w=1e-6 l=5e-6 m=1 b=0
.ends

.subckt pair inp outp vcc vdd vss
xa inp mid nb vcc vdd vss stage
xb mid outp nb vcc
+ vdd vss stage
XMP nb nb vdd vdd sg13_lv_pmos w={2*0.5u} l=1u ng=1 m=1
.ends
