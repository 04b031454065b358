# CTLE dummy pair tripled the offset seen during calibration

When `mute` is set, the CTLE tail current moves to a dummy pair on the same load resistors, and the latch trims are then walked against whatever the CTLE puts out. The first dummy pair had its two emitters tied together on one tail, with no degeneration. A 1 mV step on one dummy base moved the muted output by 3.05 mV at tt, while the same step on a main pair base moved the unmuted output by 1.03 mV. Calibration would have trimmed out an offset about three times larger than, and independent of, the one present in normal operation.

Each dummy emitter now reaches the common tail through a 100 ohm rppd (R9, R10), which is the main pair's Rs of 200 ohm split in two. The same 1 mV step now moves the muted output by 0.87 mV. The load resistor mismatch is shared by both states and is calibrated out correctly. The common mode moves by less than 3 mV between muted and unmuted at every corner, and the dummy tail keeps at least 0.5 V of Vce at cold.

Shown by a hand run of a scratch copy of the ctle_boost deck with a 1 mV source in series with one base (build/ctle/hand/off_off5old.sp and off_off5.sp, `print vod` muted).
