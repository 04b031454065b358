# ilium-rx

ilium-rx is the receive lane of a 16 Gb/s NRZ retimer for optical modules, on IHP SG13G2. It takes a differential signal at two pads, equalises it with a VGA, one CTLE stage and a half-rate one-tap DFE, and deserialises it to a 128-bit word at 125 MHz. The data path is npn13G2 current-mode logic on VCC = 2.5 V. Bias, DACs, the CMOS deserialiser and the logic are sg13_lv on VDD = 1.2 V. One die serves a short channel (4 dB at 8 GHz) and a long one (16 dB at 8 GHz), so the lane sets its own gain, boost and first tap.

```
padp/n -> rx_term -> vga -> ctle -+-> summer_e -> latch_de -+-> demux 1:4 -> c2c x4 -> CMOS 1:8 x4 -+
          (pads, ESD, 50 ohm,     |     ^ h1 <- latch_do    +-> latch_ee -> err_retime -> c2c -----+
           -10 dB taps)           +-> summer_o -> latch_do -+-> demux 1:4 -> c2c x4 -> CMOS 1:8 x4 -+-> word[127:0]
                                        ^ h1 <- latch_de    +-> latch_eo -> err_retime -> c2c -----+   125 MHz
clkp/n 8 GHz -> clk_rx -> latches, div2 8->4 -> div2 4->2 -> c2c -> CMOS dividers 1 GHz, 500, 250 MHz
bias, vga_dac, idac (h1, trims, dlev) <- codes from rx_ctrl (not written yet; the lane bench takes lane/codes.tcl)
```

## Status

This revision holds every leaf cell of the data path as a first-cut xschem schematic on kit devices, the upper levels in SPICE, the two channels, the block benches and the lane bench. Each block works on its own bench. The whole transistor lane reaches its operating point only at the slow corner, where its transient ran for 50 minutes without finishing inside the bench's 60-minute limit; at tt its start deck fails, and at cold and fast its main operating point fails (doc/notes/lane-operating-point.md). So no PRBS bit has been carried through the lane yet, and the row `lane_prbs_typical` stands on the pending list. The statistical model, the logic, the flow and the drawn `dfe_core` are not built yet. `signoff/pending` lists every open item with its reason.

## Results

Every figure is from the schematic (no block is drawn yet), from the run named beside it. `sim B C` stands for `signoff sim signoff/lane.toml B --corner C`. The model and the extracted layout have given no figure yet.

| figure | limit | tt | slow | cold | fast | run |
|---|---|---|---|---|---|---|
| VGA gain range, dB | at least 16 | 17.13 | 16.91 | 17.37 | 17.21 | sim vga_gain |
| VGA non-monotonic steps (64 codes, both att) | 0 | 0 | 0 | 0 | 0 | sim vga_gain |
| VGA deviation from linear in k, % | | 2.34 | 1.69 | 3.09 | 2.58 | sim vga_gain |
| att step, dB | | 9.46 | 9.55 | 9.37 | 9.41 | sim vga_gain |
| AM-to-PM through VGA and CTLE, ps | at most 4 | 2.27 | 2.31 | 2.63 | 1.97 | sim ampm |
| CTLE boost at 8 GHz, codes 0 to 7, dB | | 1.8 to 10.5 | 1.7 to 8.8 | 1.8 to 10.2 | 1.8 to 11.2 | sim ctle_boost |
| return loss to 8 GHz, dB | at least 8 | 11.04 | 10.03 | 10.09 | 11.98 | sim return_loss |
| DFE loop slack, ps | at least 10 at slow | 31.6 | 32.0 | 27.1 | 38.2 | sim dfe_timing |
| residual offset after trim, mV, worst of 20 mismatch samples | at most 8 | 0.63 | | | | sim offset tt --samples 20 |
| 4 GHz demux sampling margin, ps | own: at least 25 | 46.1 | 40.0 | 43.6 | 50.0 | sim demux |
| 2 GHz clock duty after c2c, % | own: 45 to 55 | 51.0 | 48.1 | 50.7 | 51.0 | sim c2c |
| 2 GHz clock c2c delay, ps | | 226 | 300 | 293 | 173 | sim c2c |
| PRBS7 through the long channel, transistor lane | 0 errors in 127 bits | not run | | | | sim lane (pending) |
| eye at the summer output, energy per bit | | not run | | | | sim lane (pending) |

The channels are the project's own RLGC ladders (channel/rlgc.py): 4.00 dB and 16.00 dB at 8 GHz in ngspice `.ac`, checked by tests/test_channel.py. Their loss is plotted in doc/plots/channel_loss.png. No compliance with a standard is claimed.

## Using it

The sign-off tool `signoff` is needed and comes with the machine; it is not part of this project. Only a last line of `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed stands on the pending list.

Two commands do all the set-up on a fresh machine with the IHP kit under `PDK_ROOT`, ngspice, xschem and Icarus:

| command | what it does |
|---|---|
| `python3 -m pip install -r requirements.txt && make lane` | netlists the cells and runs the typical lane on the long channel, printing its figures |
| `bash .ci/run` | installs what the tests use and runs `make test`: the cell netlists, the Python tests and `signoff run signoff/lane.toml`, whose last line is the verdict |

`make test` is the test command. `make lane-short` runs the short channel at typical, and `make channel` regenerates the channel netlists and their plot.

## Layout of the repository

| folder | contents |
|---|---|
| xschem/ | one schematic a leaf cell |
| spice/ | upper levels: rx_afe, rx_dfe, rx_demux, rx_tree, rx_lane |
| benches/ | block benches, plain ngspice decks |
| lane/ | the lane bench (lane.tcl) and the codes it uses (codes.tcl) |
| measure/ | measurements that turn simulation tables into figures, with tests |
| channel/ | the channel generator and its netlists |
| rtl/ | the word gearbox used by the lane bench |
| tools/schgen/ | the scripts that write the generated schematics (`python3 tools/schgen/make.py`); tests/test_schematics.py keeps them in step |
| signoff/ | the configuration, the locked limits and the pending list |
| doc/ | design review, logic rules, design notes, plots |

## Run time

The block benches take 1 to 3 CPU minutes a corner, and the offset bench about one CPU minute a mismatch sample. `signoff run` with every bench but the lane, and the VGA fault, took 12 minutes of wall time on 8 cores. In the CI run on a clean clone of commit 81c1617 (`bash .ci/run` with an empty HOME, 8 cores), the whole CI took 3823 s (64 minutes) and ended in `SIGNOFF OPEN`. The lane bench took most of it: its start deck takes 8 to 20 CPU minutes a corner, and the slow corner's transient was stopped by the 60-minute limit, so the lane's CPU time a corner is above 50 minutes and not known exactly.
