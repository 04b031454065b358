# vterm: an emitter follower cannot sit at VCC - 0.8 V

An npn13G2 emitter follower with its base at VCC gives VCC - Vbe at best, and Vbe at the 0.5 to 2 mA that a low-impedance output needs is 0.85 to 0.97 V at tt and cold. Getting 0.8 V would need about 20 uA per emitter, which gives more than 100 ohm of output impedance and almost no sinking current. A follower therefore puts vterm 50 to 170 mV lower than the plan asks, and it moves with temperature.

We build the level instead as a target, VCC less 50 uA across a 16 kohm rppd (RT), where the 50 uA comes from the reference and is set by the ratio of two rppd, so the drop holds at 0.79 to 0.80 V over the four corners. A buffer (npn13G2 pair on a 0.5 mA tail, pmos mirror with a threefold output device, and a cascoded 0.5 mA pull-down) copies it onto vterm, which is held at high frequency by 20 pF of cap_cmim. The buffer sources or sinks about 0.5 mA with under 70 mV of error, which covers the microamps of base current that the pads draw once the board couples the driver through capacitors.

Shown by hand operating points at the four corners (build/term/hand/tb_rep.sp and tb_drive.sp).
