# ilium-rx

ilium-rx is the receive lane of a 16 Gb/s NRZ retimer for optical modules, on IHP SG13G2. It takes a differential signal at two pads, equalises it with a VGA, one CTLE stage and a half-rate one-tap DFE, and deserialises it to a 128-bit word at 125 MHz. The data path is npn13G2 current-mode logic on VCC = 2.5 V. Bias, DACs, the CMOS deserialiser and the logic are sg13_lv on VDD = 1.2 V. One die serves a short channel (4 dB at 8 GHz) and a long one (16 dB at 8 GHz), so the lane sets its own gain, boost and first tap.

```
padp/n -> rx_term -> vga -> ctle -+-> summer_e -> latch_de -+-> demux 1:4 -> c2c x4 -> CMOS 1:8 x4 -+
          (pads, ESD, 50 ohm,     |     ^ h1 <- latch_do    +-> latch_ee -> err_retime -> c2c -----+
           -10 dB taps)           +-> summer_o -> latch_do -+-> demux 1:4 -> c2c x4 -> CMOS 1:8 x4 -+-> word[127:0]
                                        ^ h1 <- latch_de    +-> latch_eo -> err_retime -> c2c -----+   125 MHz
clkp/n 8 GHz -> clk_rx -> latches, div2 8->4 -> div2 4->2 -> c2c -> CMOS dividers 1 GHz, 500, 250 MHz
bias, vga_dac, idac (h1, trims, dlev) <- codes from rx_ctrl (SystemVerilog), trained on the statistical model
```

## Status

This revision adds the lane's control logic and the statistical model that it trains on. `rx_ctrl` (rtl/rx_ctrl.sv) calibrates the four latch offsets, runs two AGC passes on runs and on isolated ones, picks the CTLE code from their gain difference, and adapts the VGA and the first DFE tap together (doc/rx_ctrl.rst). The model (model/) takes every block from short ngspice decks at the corner and builds pulse responses and a statistical eye at 1e-12. Its logic bench closes `rx_ctrl`'s loops around the model in cocotb on Icarus and passes all nine cases, and the reset test counts no unknown output. The lane bench now characterises the blocks at its corner, trains `rx_ctrl` on the model there, and runs the whole transistor lane on the codes it settled on, with the clock phase from the model's eye centre and the characterised clock path. On those codes the lane carries PRBS7 through the long channel without an error at tt, slow, cold and fast.

What is still open is listed in `signoff/pending` with its reason. The model's eye height agrees with the transistors' within 19% at fast but not at the other corners, because the transistors' summer output is still settling in the first part of the compare window (doc/notes/model-agreement.md). The latch tails are 0.43 to 0.56 V forward base to collector at cold, the CMOS tree's clocked nodes ride 20 to 30 mV over the 1.32 V limit at fast, the error-latch threshold falls short of the plan's 120 mV range, and the flow, the short channel run and the drawn `dfe_core` are not built yet.

## Results

Every figure is from the schematic (no block is drawn yet). Rows marked CI are from the CI run on a clean clone of commit 66155c8. The lane's figures there are the same as in `sim lane C` at each corner on commit ccc68ce, which had the same circuits, RTL and model. `sim B C` stands for `signoff sim signoff/lane.toml B --corner C`, and the block rows marked with it are from the CI run on a clean clone of commit 7d770c7, whose circuits are the same. A model figure is an estimate from the statistical model, with 2 mV rms noise at the summer input, 0.5 ps rms clock jitter and the measured AM-to-PM as deterministic jitter.

| figure | limit | tt | slow | cold | fast | run |
|---|---|---|---|---|---|---|
| lane: bits compared at the eight branches, errors | 0 errors in at least 127 | 424, 0 | 424, 0 | 424, 0 | 424, 0 | CI |
| lane: word bits of branch 0 through the tree and gearbox, errors | 0 errors in at least 15 | 16, 0 | 16, 0 | 16, 0 | 16, 0 | CI |
| lane: trained codes, VGA / att / CTLE / h1 | | 42 / 1 / 4 / 7 | 48 / 1 / 6 / 12 | 37 / 1 / 4 / 10 | 45 / 1 / 3 / 7 | CI |
| lane: clock phase from the model, ps | | 9.5 | 19.2 | 16.0 | 1.4 | CI |
| lane: word latency found by the compare, UI |  | 319.8 | 329.6 | 329.0 | 313.2 | CI |
| lane: error bits unlike their data bit (dlev 0) | 0 | 0 | 0 | 0 | 0 | CI |
| lane: eye height at the summer output, mV | at least 60 at slow | 35.4 | 70.5 | 20.5 | 110.9 | CI |
| lane: eye width at the summer output, UI | at least 0.45 at slow | 0.581 | 0.751 | 0.555 | 0.825 | CI |
| lane: h0 / h1 at the summer output, mV | | 78 / 4 | 74 / 0 | 67 / 0 | 91 / -6 | CI |
| model: eye height for the lane's bits, codes and phase, mV | | 135.5 | 110.0 | 116.5 | 132.0 | CI |
| model against transistors, eye height, % | at most 20 | 283 | 56 | 468 | 19.0 | CI |
| lane: energy, pJ/bit | at most 12 at tt | 10.57 | 8.89 | 8.91 | 12.56 | CI |
| lane: pad common mode against vterm, mV | within 50 | -0.08 | -0.12 | 0.00 | -0.06 | CI |
| lane: latency found by the compare, UI |  | 47.0 | 48.8 | 48.8 | 45.8 | CI |
| lane: CPU minutes of the transistor run (36.6 ns simulated) |  | 47.6 | 43.8 | 46.5 | 51.8 | CI |
| model: long-channel eye width at 1e-12, UI (estimate) | at least 0.20 | 0.628 | 0.626 | 0.616 | 0.665 | CI |
| model: long-channel eye height at 1e-12, mV (estimate) | | 124.9 | 106.1 | 111.6 | 149.2 | CI |
| model: short-channel eye width at 1e-12, UI (estimate) | stretch: at least 0.6 | 0.824 | 0.803 | 0.809 | 0.840 | CI |
| model: main-cursor spread, both channels, CTLE ends, 200 and 1000 mVppd, dB | | 28.0 | 27.4 | 28.2 | 28.3 | CI |
| model: AM-to-PM from its eight cases, ps | | 1.02 | 1.16 | 1.38 | 0.79 | CI |
| model: CTLE codes whose boost is not above the previous code's | own: 0 | 0 | 0 | 0 | 0 | CI |
| logic bench: cases, failures | 0 failures | 9, 0 | | | | CI |
| reset test: outputs unknown after reset | 0 | 0 | | | | CI |
| VGA gain range, dB | at least 16 | 17.12 | 16.89 | 17.35 | 17.20 | sim vga_gain |
| VGA non-monotonic steps (64 codes, both att) | 0 | 0 | 0 | 0 | 0 | sim vga_gain |
| VGA deviation from linear in k, % |  | 2.31 | 1.64 | 3.03 | 2.56 | sim vga_gain |
| att step, dB |  | 9.51 | 9.59 | 9.42 | 9.46 | sim vga_gain |
| AM-to-PM through VGA and CTLE, ps | at most 4 | 2.48 | 2.74 | 2.88 | 2.14 | sim ampm |
| CTLE boost at 8 GHz, code 0 to code 7, dB | | 1.7 to 10.5 | 1.7 to 8.8 | 1.7 to 10.2 | 1.5 to 11.3 | sim ctle_boost |
| CTLE mute rejection, dB | own: at least 40 | 51.9 | 51.7 | 50.4 | 51.6 | sim ctle_boost |
| return loss to 8 GHz, real front end, dB | at least 8 | 11.91 | 10.89 | 10.95 | 12.82 | sim return_loss |
| DFE loop slack (h1 full scale), ps | at least 10 at slow | 28.6 | 12.9 | 22.8 | 37.3 | sim dfe_timing |
| residual offset after trim, mV, worst of 20 mismatch samples | at most 8 | 0.66 | | | | sim offset tt --samples 20 |
| data-latch tail Vce at the clock crossing, V | own: at least 0.3 | 0.526 | 0.514 | 0.339 | 0.603 | sim dfe_timing |
| 4 GHz demux sampling margin, ps | own: at least 25 | 46.0 | 40.0 | 43.6 | 50.0 | sim demux |
| 2 GHz clock duty after c2c, % | own: 45 to 55 | 50.8 | 47.9 | 52.9 | 51.5 | sim c2c |
| 2 GHz clock c2c delay, ps |  | 214 | 282 | 273 | 162 | sim c2c |
| bias settling after a 1 ns supply ramp, ns | own: at most 10 | 6.71 | 8.50 | 8.23 | 5.51 | sim bias |
| clock swing per side at the latches, mV | own: at least 80 | 96 | 85 | 93 | 103 | sim clock |
| error-latch threshold slope, mV per dlev code | own: at least 2.5 | 1.12 | 0.92 | 0.92 | 1.30 | sim errlatch |
| error-latch held level over what err_retime needs, mV | own: at least 0 | 69.5 | -6.7 | 59.8 | 106.5 | sim errlatch |
| largest sg13_lv terminal voltage, lane in parts, V | own: at most 1.32 | 1.288 | 1.235 | 1.259 | 1.349 | sim oplimit |
| largest npn13G2 Vce, V | own: at most 1.6 | 1.456 | 1.387 | 1.525 | 1.553 | sim oplimit |
| largest npn13G2 forward Vbc, V | own: at most 0.4 | 0.353 | 0.321 | 0.548 | 0.379 | sim oplimit |
| cell operating points that fail without rshunt | own: 0 | 0 | 0 | 0 | 0 | sim dcpath |

The lane figures come from 36.6 ns of simulated time a corner: 424 PRBS7 bits compared at the first CMOS stage of the eight 2 Gb/s branches (53 a branch, from 2 ns after the reset release) and 16 bits of branch 0 through its CMOS tree and the gearbox into the word. Such a run proves no error rate. The eye at the summer output is measured in the same window (about 212 bits a half-rate summer).

The model's statistical eye and bathtub of the long channel at tt (doc/plots/model_eye_long_tt.png, doc/plots/model_bathtub_long_tt.png) and the training trace of `rx_ctrl` on the model, long channel at 800 mVppd (doc/plots/training_trace.png), are drawn by `make model-plots` from the characterisation of `sim model tt` on commit f34e5c0; the trace was redrawn with the RTL of commit ccc68ce from the same characterisation. The model's characterisation leaves some things out, listed in doc/notes/model-characterisation.md: its `dlev` thresholds are static (1.94 mV a code at tt against 1.12 mV clocked), and its AM-to-PM comes from eight cases (1.0 ps at tt against 2.48 ps from the full bench). The lane runs with `dlev` at zero, so the first does not reach the lane's figures.

The channels are the project's own RLGC ladders (channel/rlgc.py): 4.00 dB and 16.00 dB at 8 GHz in ngspice `.ac`, checked by tests/test_channel.py. Their loss is plotted in doc/plots/channel_loss.png. No compliance with a standard is claimed.

## Using it

The sign-off tool `signoff` is needed and comes with the machine; it is not part of this project. Only a last line of `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed stands on the pending list.

Two commands do all the set-up on a fresh machine with the IHP kit under `PDK_ROOT`, ngspice, xschem and Icarus:

| command | what it does |
|---|---|
| `python3 -m pip install -r requirements.txt && make lane` | netlists the cells and runs the typical lane on the long channel, printing its figures |
| `bash .ci/run` | installs what the tests use and runs `make test`: the cell netlists, the Python tests and `signoff run signoff/lane.toml`, whose last line is the verdict |

`make test` is the test command. `make lane-short` runs the short channel at typical, `make channel` regenerates the channel netlists and their plot, and `make model-plots` runs the model bench at tt and redraws the statistical eye, the bathtub and the training trace from its characterisation.

cocotb is installed from requirements.txt. scipy is listed too, because the model's Q-function comes from `scipy.special`; it also arrives with scikit-rf.

## Layout of the repository

| folder | contents |
|---|---|
| xschem/ | one drawn schematic a leaf cell, and the sub-schematics of the demux latches and the idac bits |
| spice/ | upper levels: rx_afe, rx_dfe, rx_demux, rx_tree, rx_lane |
| benches/ | block benches, plain ngspice decks, and the command benches oplimit and dcpath (Tcl) |
| lane/ | the lane bench (lane.tcl) and the word gearbox's co-simulation ports (gearbox.tcl, rx_gearbox_bench.sv) |
| model/ | the statistical model (Python), the block characterisation (characterise.tcl) and the model bench (bench.tcl) |
| logic/ | the cocotb bench that closes rx_ctrl's loops around the model, the training entry the lane uses, and the Icarus reset test |
| measure/ | measurements that turn simulation tables into figures, with tests |
| channel/ | the channel generator and its netlists |
| rtl/ | rx_ctrl and the word gearbox |
| signoff/ | the configuration, the locked limits and the pending list |
| doc/ | design review, logic rules, design notes, plots |

## Run time

In the CI run on a clean clone of commit 66155c8 (`bash .ci/run` with an empty HOME and CI=true, 8 cores) the whole CI took 4034 s (67 minutes) and 432 CPU minutes. pytest passed 299 tests, signoff ended in `SIGNOFF OPEN` (every failing row stands on the pending list), and all three planted faults were caught (the VGA's lost Ix, the CTLE capacitor on one emitter, the h1 sign). The lane bench now characterises the blocks (3.8 to 5.2 CPU minutes) and trains `rx_ctrl` on the model (about 10 CPU s) before the transistor run, which took 44 to 52 CPU minutes a corner for 36.6 ns of simulated time with the four corners running side by side with the other benches. That is over the 30-minute aim, and the lane's four corners set the CI's wall time. The front end and the DFE alone cost about 11 CPU s a ns, so the demux, the eleven c2c and the CMOS tree take most of it, and the run cannot be shorter than the 8.1 ns of power-up before the release plus the 28.5 ns that the first whole word needs. The bench's `minutes` is 90. The model bench takes 4 to 5 CPU minutes a corner, the logic bench about 5 at tt, the errlatch bench about 13 a corner, oplimit 3 to 5, and the other block benches 1 to 3.
