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

This revision gives the DFE loop its room and puts the drawable `dfe_core` in the lane. The loop had 9.5 ps at slow against 10 on its transparent path at full h1, with every switching pair started at its mean temperature, and the wire stand-in left it none (note "dfe_timing: the marginal bit"). Halving the summer's impedance sped the code-8 loop and the marginal bit but not that path, which the latch sets; taking the error latch's track pair from four devices a side to two, which were there for matching alone and loaded both summer outputs, gave it 16.9 ps (note "Room in the h1 loop: the error latch's track pair"). With that room `dfe_core` is now drawn split as its floorplan note describes: two units a side in every track, hold, clock and h1 pair, twelve end dummies, and the h1 crossing, latch buses and error-latch wires estimated and scaled by `wire_scale` (note "dfe_core floorplan"). The loop then has 11.1 ps at slow on the transparent path and 20.0 ps on the marginal bit, and the lane carries PRBS7 without an error at every corner on it. The wire stand-in (`wire_scale=2`) still fails by far at slow (-14.2 ps, and -89.0 ps on the marginal bit, whose latch has not crossed at its deciding edge), so a layout must keep to the estimates. The two devices cost the error latch's linearity at fast (4.11 mV against 4, 3.77 before; two recorded attempts to keep it stop the fast bench), which is pending, and 1.8, 6.7 and 0.4 mV of summer eye at slow, cold and fast on the codes trained in the CI run of commit ccd3600.

oplimit now prints how many npn13G2 are over the 0.4 V forward base-collector row and the worst device of each cell: 50 at cold, in eight stages. A lower tail base made inside the demux stages met the row for their latches but cost demux margin and was not kept (note "Latch tails forward-biased at cold"). Each block's shortest bench has now run at all four crossed corners outside CI (`make crossed`, "Crossed corners" in doc/): all 48 runs ended in two rounds, and a third round reran the benches of the changed cells at every crossing and met every row. Besides the CMOS tree's overshoot that is already pending at fast, they found the 2 GHz clock's duty cycle after its c2c at 56.0% at slow process, cold and high supply (45 to 55% allowed; note "c2c: clock duty cycle out of range at slow process, cold and high supply"), and at that crossing oplimit's back part finds no operating point, which a cut-down by hand traced to the demux and the c2c converging apart but not together. Both are pending. Running the lane with ngspice's default `trtol` saved 15% of its CPU time but moved its eye by 3 mV, so it was not kept (note "The lane's time step under the word gearbox").

`rx_ctrl` and the model pair `err_e` and `err_o` with `data[6]` and `data[7]`, where the lane's error path delivers them. On the codes that `rx_ctrl` trains on the model with that pairing and the error latch's clocked threshold, the lane carries PRBS7 through the long channel without an error at tt, slow, cold and fast, and the main cursor sits within 4.1 to 7.5% of the threshold that the lane's own error latch decides. The model's eye height is 13.3 to 20.25% above the transistors', over the 20% row at fast. Its main cursor is 7.4 to 9.6% above the transistors' at every corner, on these codes and on those trained before, and that gap is not traced. The summer eye at slow is 47.5 mV against the 60 mV row; five recorded attempts with a threshold pair did not raise the threshold's reach within every errlatch row at every corner (note "Error latch threshold from dlev").

What is still open is listed in `signoff/pending` with its reason. Besides the wire stand-in on the DFE loop, the summer eye at slow and the model's agreement at fast, that covers the error-latch range, held level and linearity at fast, the latch tails at cold, the CMOS tree's clocked nodes at fast, the CTLE's power-up settling at cold (set by the bias cell), the c2c clock duty and oplimit's convergence at one crossed corner, the lane's run time, the flow and layout, and the two block budgets explained below.

## Results

Every figure is from the schematic (no block is drawn yet). Rows whose run reads 'CI of commit 193df5d' are from the clean-clone CI run of that commit, the first with the lane in two decks; every lane figure there equals that of the single-deck lanes of commit 22ccf2c to the digits shown, except the word latency, 0.1 UI later at tt and slow. Unless a row says otherwise, the other figures are from the CI run on a clean clone of commit ccd3600 on this machine (`bash .ci/run` with an empty HOME and CI=true), which ended SIGNOFF OPEN with every failing item on the pending list in 52.1 minutes; `dfe_timing` runs only at slow there. The VGA, CTLE, AM-to-PM, return-loss, demux, c2c and bias figures of that run equal those that the table carried from earlier CI runs, on circuits that have not changed. A model figure is an estimate from the statistical model, with 2 mV rms noise at the summer input, 0.5 ps rms clock jitter, the measured AM-to-PM as deterministic jitter, and the data latch's measured sensitivity and residual offset.

| figure | limit | tt | slow | cold | fast | run |
|---|---|---|---|---|---|---|
| lane: bits compared at the eight branches, errors | 0 errors in at least 127 | 424, 0 | 424, 0 | 424, 0 | 424, 0 | CI of commit 193df5d |
| lane: word bits of branch 0 through the tree and gearbox, errors | 0 errors in at least 15 | 16, 0 | 16, 0 | 16, 0 | 16, 0 | CI of commit 193df5d |
| lane: branch rotation found (runner-up errors) | | 4 (176) | 4 (176) | 4 (176) | 4 (176) | CI of commit 193df5d |
| lane: trained codes, VGA / att / CTLE / h1 |  | 19 / 1 / 4 / 3 | 21 / 1 / 5 / 7 | 15 / 1 / 4 / 5 | 20 / 1 / 3 / 3 | CI of commit 193df5d |
| lane: clock phase from the model, ps |  | 11.2 | 21.8 | 19.3 | 3.4 | CI of commit 193df5d |
| lane: word latency found by the compare, UI |  | 320.0 | 329.7 | 329.1 | 313.2 | CI of commit 193df5d |
| lane: error bits unlike their data bit (dlev 0) | 0 | 0 | 0 | 0 | 0 | CI of commit 193df5d |
| lane: eye window opens, ns; decisions a summer | settled; at least 127 | 10.74; 206 | 10.75; 206 | 10.75; 206 | 10.73; 206 | CI of commit 193df5d |
| lane: eye height at the summer output, mV | at least 60 at slow | 59.5 | 47.5 (pending) | 54.9 | 62.6 | CI of commit 193df5d |
| lane: eye width at the summer output, UI | at least 0.45 at slow | 0.866 | 0.762 | 0.791 | 0.807 | CI of commit 193df5d |
| lane: h0 at the summer output / clocked threshold of dlev 48, mV |  | 45.6 / 47.5 | 40.4 / 43.2 | 41.1 / 44.2 | 46.7 / 50.5 | CI of commit 193df5d |
| lane: h0 from the clocked threshold, % | own: at most 15 | 4.1 | 6.7 | 6.9 | 7.5 | CI of commit 193df5d |
| lane: h1 left at the summer output, mV |  | 3.4 | -1.9 | -0.2 | 1.6 | CI of commit 193df5d |
| model: eye height for the lane's bits, codes and instant, mV |  | 70.5 | 53.8 | 62.7 | 75.3 | CI of commit 193df5d |
| model against transistors, eye height, % | at most 20 | 18.45 | 13.30 | 14.16 | 20.25 (pending) | CI of commit 193df5d |
| lane: energy, pJ/bit | at most 12 at tt | 10.56 | 8.87 | 8.89 | 12.54 | CI of commit 193df5d |
| lane: pad common mode against vterm, mV | within 50 | -0.08 | -0.12 | 0.00 | -0.06 | CI of commit 193df5d |
| lane: latency found by the compare, UI |  | 47.1 | 48.9 | 48.8 | 45.8 | CI of commit 193df5d |
| lane: CPU minutes of the transistor run (36.6 ns simulated), CML deck + CMOS deck |  | 42.5 + 5.5 | 40.6 + 4.9 | 45.9 + 4.9 | 48.4 + 5.4 | CI of commit 193df5d (one deck: 68.1, 61.8, 68.9 and 73.5 in the CI of commit 56a250c) |
| lane, short channel: bits compared at the eight branches, errors; word bits, errors | | 424, 0; 16, 0 | | | | make lane-short, commit 61d9362 |
| lane, short channel: trained codes, VGA / att / CTLE / h1 | | 15 / 1 / 0 / 2 | | | | make lane-short, commit 61d9362 |
| lane, short channel: eye height / width at the summer output | | 89.4 mV / 0.930 UI | | | | make lane-short, commit 61d9362 |
| lane, short channel: h0 from the clocked threshold, %; model against transistors, % | | 13.2; 12.7 | | | | make lane-short, commit 61d9362 |
| lane, short channel: energy, pJ/bit; CPU minutes of the transistor run | | 10.56; 37.1 | | | | make lane-short, commit 61d9362 |
| model: long-channel eye width at 1e-12, UI (estimate) | at least 0.20 | 0.543 | 0.488 | 0.506 | 0.579 | CI |
| model: long-channel eye height at 1e-12, mV (estimate) |  | 38.9 | 27.7 | 31.7 | 45.1 | CI |
| model: short-channel eye width at 1e-12, UI (estimate) | stretch: at least 0.6 | 0.759 | 0.704 | 0.727 | 0.791 | CI |
| model: codes, long / short, VGA / att / CTLE |  | 18/1/4, 11/1/0 | 23/1/4, 15/1/0 | 17/1/3, 10/1/0 | 14/1/5, 6/1/1 | CI |
| model: clocked dlev threshold slope, mV per code |  | 1.07 | 0.93 | 0.99 | 1.14 | CI |
| model: data latch sensitivity / residual offset, mV |  | 1.26 / 0.31 | 2.10 / 0.36 | 1.50 / 0.31 | 1.21 / 0.28 | CI |
| model: main-cursor spread, both channels, CTLE ends, 200 and 1000 mVppd, dB |  | 28.0 | 27.3 | 28.2 | 28.2 | CI |
| model: AM-to-PM from its eight cases, ps | | 1.02 | 1.16 | 1.38 | 0.79 | CI |
| model: CTLE codes whose boost is not above the previous code's | own: 0 | 0 | 0 | 0 | 0 | CI |
| logic bench: cases, failures | 0 failures | 13, 0 | | | | `python3 -m logic.run` on commit 22ccf2c, on the characterisation of `sim logic tt` |
| reset test: outputs unknown after reset | 0 | 0 | | | | CI |
| CTLE settling after power-up (codes 4 and 7), ns | own: at most 8 | 6.4 | 7.3 | 8.5 | 5.4 | CI |
| CTLE settling after a code change, worst, ns | own: at most 16 | 1.75 | 2.25 | 2.38 | 1.38 | CI |
| VGA gain range, dB | at least 16 | 17.12 | 16.89 | 17.35 | 17.20 | CI |
| VGA non-monotonic steps (64 codes, both att) | 0 | 0 | 0 | 0 | 0 | CI |
| VGA deviation from linear in k, % |  | 2.31 | 1.64 | 3.03 | 2.56 | CI |
| att step, dB |  | 9.51 | 9.59 | 9.42 | 9.46 | CI |
| AM-to-PM through VGA and CTLE, ps | at most 4 | 2.47 | 2.74 | 2.88 | 2.14 | CI |
| CTLE boost at 8 GHz, code 0 to code 7, dB | | 1.8 to 10.5 | 1.8 to 8.8 | 1.8 to 10.2 | 1.6 to 11.3 | CI |
| CTLE mute rejection, dB | own: at least 40 | 51.9 | 51.8 | 50.4 | 51.6 | CI |
| return loss to 8 GHz, real front end, dB | at least 8 | 11.91 | 10.89 | 10.95 | 12.82 | CI |
| DFE loop slack, worse of the transparent path and the marginal bit (h1 full scale), ps | at least 10 at slow | 26.1 | 11.1 | 20.7 | 34.9 | CI at slow; sim dfe_timing at tt (commit 36dd624), cold and fast (commit ccd3600) |
| DFE loop: transparent path from the opening edge, ps |  | 26.1 | 11.1 | 20.7 | 34.9 | as above |
| DFE loop: marginal one / zero from the deciding edge, 30 mV at the summer, ps |  | 35.5 / 35.4 | 20.0 / 20.1 | 29.2 / 29.1 | 44.6 / 44.0 | as above |
| DFE loop with the wire stand-in (every estimate doubled, `wire_scale=2`), transparent / marginal one, ps | | | -14.2 / -89.0 | | | sim dfe_timing slow, copy of the deck with `wire_scale=2`, commit ccd3600 |
| residual offset after trim, mV, worst of 20 mismatch samples | at most 8 | 0.52 | | | | CI |
| data-latch tail Vce at the clock crossing, V | own: at least 0.3 | 0.555 | 0.550 | 0.369 | 0.628 | CI |
| 4 GHz demux sampling margin, ps | own: at least 25 | 46.0 | 40.0 | 43.6 | 50.0 | CI |
| 2 GHz clock duty after c2c, % | own: 45 to 55 | 50.8 | 47.9 | 52.9 | 51.5 | CI |
| 2 GHz clock c2c delay, ps |  | 214 | 282 | 273 | 162 | CI |
| bias settling after a 1 ns supply ramp, ns | own: at most 10 | 6.71 | 8.50 | 8.23 | 5.51 | CI |
| error-latch threshold slope, mV per dlev code | own: at least 2.5 | 1.09 | 0.89 | 0.90 | 1.26 | CI |
| error-latch held level over what err_retime needs, mV | own: at least 0 | 67.9 | -4.7 | 57.7 | 108.4 | CI |
| error-latch threshold distance from its line, codes 0 to 63, mV | own: at most 4 | 3.38 | 1.87 | 2.53 | 4.11 (pending) | CI |
| largest sg13_lv terminal voltage, lane in parts, V | own: at most 1.32 | 1.288 | 1.235 | 1.259 | 1.349 | CI |
| largest npn13G2 Vce, V | own: at most 1.6 | 1.455 | 1.387 | 1.525 | 1.552 | CI |
| largest npn13G2 forward Vbc, V | own: at most 0.4 | 0.366 | 0.329 | 0.554 | 0.394 | CI |
| npn13G2 over the 0.4 V forward Vbc row, lane in parts |  | | 0 | 50 | 0 | sim oplimit at slow, cold and fast on commit ccd3600 |
| cell operating points that fail without rshunt | own: 0 | 0 | 0 | 0 | 0 | CI |

The lane figures come from 36.6 ns of simulated time a corner: 424 PRBS7 bits compared at the first CMOS stage of the eight 2 Gb/s branches (53 a branch, from 2 ns after the reset release) and 16 bits of branch 0 through its CMOS tree and the gearbox into the word. Such a run proves no error rate. The eye at the summer output is measured at the latch's decision instant (the clock crossing plus the characterised aperture) over 206 decisions a summer, from where each summer's 4 ns cursor fit stays within 2% in h0, and within 5% of h0 in common mode, of the fit one PRBS7 period later. The model's agreement figure is taken over the same 413 sent bits.

The model's statistical eye and bathtub of the long channel at tt (doc/plots/model_eye_long_tt.png, doc/plots/model_bathtub_long_tt.png) and the training trace of `rx_ctrl` on the model (doc/plots/training_trace.png) were drawn by `make model-plots` from the characterisation of `sim model tt` on commit f34e5c0, before the clocked threshold and the latch sensitivity; they were not redrawn in this revision. What the characterisation leaves out is listed in note "The model's characterisation".

The channels are the project's own RLGC ladders (channel/rlgc.py): 4.00 dB and 16.00 dB at 8 GHz in ngspice `.ac`, checked by tests/test_channel.py. Their loss is plotted in doc/plots/channel_loss.png. No compliance with a standard is claimed.

## Power by block group

The lane's supplies are split by block group, so the transistor lane at tt measures each group against the plan's budget (at tt, mean over the compare window, from the tt lane of the CI run of commit ccd3600):

| supply | blocks | plan's budget, mW | tt, mW |
|---|---|---|---|
| vcc_afe | bias, termination, VGA, vga_dac, CTLE | 28.8 (bias 1.5, VGA 6, CTLE 4 mA) | 31.0 |
| vcc_dfe, vcc_dmx | clock receiver and buffers, summers, data and error latches, idac, both 1:4 demuxes, dividers, error retimers | 117.5 (47 mA) | 60.1 + 57.3 |
| vcc_c2c | eleven c2c | 8.3 (3.3 mA) | 12.9 |
| vdd, vdd_tree | c2c outputs, DAC logic, the eight CMOS trees (branch 0's counted eight times) | 9.6 (8 mA) | 6.1 + 1.7 |
| all | | 165 (10.3 pJ/bit) | 169.0 (10.56 pJ/bit) |

Two blocks are over their budgets, and the lane is under 12 pJ/bit with them. The bias cell draws 2.41 mA from vcc at tt (2.19 to 2.66 mA over the corners) against 1.5 mA, because its start-up and the `vgn` follower were made fast enough to settle within 10 ns of the supply ramp (note "Bias: vbn, vgn and vterm took 30 to 60 ns to settle"). Each c2c draws 0.47 mA from vcc against 0.3 mA, because its folded output keeps its tops on vcc so that the whole tail current is folded into the vdd domain (note "c2c: folded stage that lost its signal or overdrove its output", note "c2c: saturated input pair, and the new level plan"), so the eleven draw 5.2 mA against 3.3 mA. Together that is about 7 mW, 4% of the lane, and the groups under their budgets carry it. Both stay on the pending list as budget items.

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

The clean-clone CI run of commit 193df5d on this machine (8 cores), with nothing else running, reached signoff's verdict 5935 s (98.9 minutes) after it started: SIGNOFF OPEN with every failing item on the pending list, 5133 s of spec benches and 793 s of planted faults. Its `.ci/run` did not end, because pytest hung in `test_missing_ngspice_fails`: the characterisation's background decks renamed their status file with `mv`, which that test's PATH does not hold, so the wait never ended. Commit f87dab2 writes the status with the shell alone. On it, pytest passed 431 tests in 151 s, and a model bench at tt characterised and printed its figures.

The four transistor lanes now run as two decks each (note "Lane run time: where the time goes"). In that run they took 45.5 (slow) to 53.8 (fast) CPU minutes a corner and ended 56 to 63 minutes in, against 61.8 to 73.5 CPU minutes and 75 to 84 minutes in the CI run of commit 56a250c, which took 115.5 minutes on this machine and did not end within 120 on the CI machine. The characterisation also runs more of its decks side by side (note "The model's characterisation", section "Decks side by side"). The planted faults took 793 s against 1102.

The spec benches are now bounded by their total work, not by the lanes. signoff starts the benches of the locked rows first, in their order, and the error-latch bench and three corners of `dfe_timing` (15 to 26 minutes each) began 41 to 60 minutes in and set the end of the spec benches with `oplimit`. This machine ran every bench about 2.2 times slower in these runs than in the run of commit ccd3600, which took 52.1 minutes with the single-deck lanes at 31.5 to 37.9 CPU minutes.
