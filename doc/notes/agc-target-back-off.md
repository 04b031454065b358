# AGC target against the gain range

With revision 2's trim fix the logic bench passed every case but one: the long channel at 200 mVppd railed high in AGC_RUN and ended READY with `railed` set and status 12. The error-latch target was fixed at `dlev` code 63, about 122 mV at the summer output in the characterisation.

At full gain (`att` 0, code 63) and CTLE code 4 the model gives that case a main cursor of 98 mV and an isolated-one level (010) of 67 mV. The short channel at 1000 mVppd at the lowest gain (`att` 1, code 0) has an isolated-one level of 67 mV too. The VGA's fine range (17.1 dB) and `att` step (9.5 dB) add up to 26.6 dB, which is exactly the spread that the ISO pass needs over the two cases, and the model prints a main-cursor spread of 28.0 dB over both channels, both CTLE ends and both swing ends (the plan had budgeted 23 dB). No fixed target serves both ends.

`rx_ctrl` now backs the target off. When AGC_RUN or AGC_ISO rails high with no `att` step left, the target steps down by `back_off_step` (8 codes) to no lower than `target_min` (16) and both passes start again from AGC_RUN, because PICK takes their gain difference and both must use the same target. A pass that rails low with no step left moves the target up, to no more than `target_max` (63). `railed` is set only when the target is at its limit. A back-off count beyond `back_off_limit` ends in FAIL with status 14, so the back-off cannot cycle. With the target at 63 the long channel at 200 mVppd stepped 63, 55, 47, 39, 31 and ended READY at CTLE 4 and h1 5, both equal to the model's, with a main cursor of 59 mV. The default target is now 48 (note "Model against the transistors at the summer output"), from which it steps 48, 40, 32 and ends READY at CTLE 4 and h1 4 against the model's 5, with a main cursor of 62 mV.

A weak signal is then decided with a smaller data level, which is what its swing allows. A wider VGA range would need a larger `att` step at the termination taps, which this revision does not change.

    signoff sim signoff/lane.toml logic --out build/logic-tt2
