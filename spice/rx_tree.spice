* CMOS 1:8 deserialiser of one 2 Gb/s branch and its clock dividers

* CLOCK TREE
* The first divider counts rising edges of clk2g, and the first demux stage samples one
* divider delay after each of them (about 280 ps at tt). The branch data must therefore
* change near the rising edges of clk2g, as seen at the c2c outputs. rstn low holds every
* divider with its output low, and the first rising edge of clk2g after release makes ck1g
* rise.
.subckt rx_clktree clk2g rstn ck1g ck500m clk_250 vdd vss
xdiv1g clk2g rstn ck1g ck1g_n vdd vss cmos_div2
xdiv500m ck1g rstn ck500m ck500m_n vdd vss cmos_div2
xdiv250m ck500m rstn clk_250 clk_250_n vdd vss cmos_div2
.ends rx_clktree

* ONE BRANCH
* Each stage takes a bit on the rising edge and the next bit on the falling edge of its
* clock, and launches both on the falling edge. The last stage is the output register,
* so q0..q7 change just after the falling edge of clk_250, q0 the earliest bit.
.subckt rx_tree d ck1g ck500m clk_250 q0 q1 q2 q3 q4 q5 q6 q7 vdd vss
xs1 d ck1g e0 e1 vdd vss cmos_demux2

xs2a e0 ck500m f0 f2 vdd vss cmos_demux2
xs2b e1 ck500m f1 f3 vdd vss cmos_demux2

xs3a f0 clk_250 q0 q4 vdd vss cmos_demux2
xs3b f1 clk_250 q1 q5 vdd vss cmos_demux2
xs3c f2 clk_250 q2 q6 vdd vss cmos_demux2
xs3d f3 clk_250 q3 q7 vdd vss cmos_demux2
.ends rx_tree

* ERROR BIT
* Goes through the same three flop pairs as q0, so an error bit lands beside the data
* bit that reached q0 from the same 2 GHz slot.
.subckt rx_err e ck1g ck500m clk_250 q vdd vss
xs1 e ck1g e0 e0_spare vdd vss cmos_demux2
xs2 e0 ck500m f0 f0_spare vdd vss cmos_demux2
xs3 f0 clk_250 q q_spare vdd vss cmos_demux2
.ends rx_err
