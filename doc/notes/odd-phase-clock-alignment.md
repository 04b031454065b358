# Odd 4 GHz stage sampling on its own data edges

Our first cut clocked both 4 GHz demultiplexers from one output of the 8-to-4 divider. Each 4 GHz stage starts with a latch that is open while its data latch holds, so the even front latch changes just after the rising 8 GHz edge and the odd one just after the falling edge. A divider output changes on one 8 GHz edge only, about 20 ps after it. With one 4 GHz clock, the odd stage would sample exactly where its own front latch switches.

We now use both divider outputs. The master output (`c4m`) changes on the falling 8 GHz edge and clocks the even stage, and the slave output (`c4s`) changes on the rising edge, a quarter of a 4 GHz period later, and clocks the odd stage. Both stages then sample the middle of a 125 ps window, and the demux bench finds 40 to 50 ps from every sampling edge to the nearest data edge over the four corners.

The error bits meet the same problem on the 2 GHz clock, whose edges all follow falling 8 GHz edges. The odd error path therefore passes through a latch on `c4s` before its flip-flop, and the even path through a latch on the 2 GHz slave phase, so that both flip-flops sample a settled bit.

The fault was found by working through the edge times before the first run, so no transient of the first cut exists. The first `rx_demux` transient confirmed the edge times of `c4m` and `c4s` (20 ps after the falling and rising 8 GHz edges at tt):

    signoff sim build/demux/dev.toml demux --corner tt --out build/demux/devsim
