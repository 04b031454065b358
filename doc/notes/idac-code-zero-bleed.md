# DAC outputs with no current at code 0

Every idac output steers binary-weighted current from `vgn` sources into the emitter of an npn13G2 cascode, which sits in `dfe_core` (h1, data-latch trims) or in `cml_latch` (error-latch trims). At code 0 no bit steers current to the output, so the cascode is off and its emitter has no DC path. The review found the emitter floating to 1.44 V at fast and 1.54 V at slow, which puts the off sg13_lv switches over 1.32 V from drain to gate and bulk, and the operating point only converged with `rshunt`. The same holds for `dlev` in the first codes and in calibration, for h1 in calibration, and for one side of a signed trim at its end codes (+31 leaves `n` empty, -32 leaves `p` empty).

## Fix

We keep a small always-on current in every output, so every cascode conducts at every code:

- h1 and `dlev` outputs: one 1u/16u device from `vgn` each, about 1 uA, a twentieth of their LSB (19.5 uA at tt). At h1 code 0 it leaves a twentieth of an LSB of h1 tap, and at `dlev` code 0 it adds about 0.1 mV to the error latch threshold, which calibration trims out with the rest of the offset.
- Trim outputs: one 1u/2u device on `p` and one on `n`, about 6.5 uA each at tt. They are equal, so the differential trim current is unchanged at every code. The larger bleed holds the trim cascode emitters lower, because their base `vcas_out` is at 0.74 VCC (1.85 V at tt).

The bleeds are drawn in `idac_level` and in the two trim sub-schematics, next to the output pins.

## Result

An operating point of `rx_dfe` with the real cascodes as load (build/dac/idac_op.sp, replica bias, static clock) converges without `rshunt` at tt, slow, cold and fast, at three code sets: all codes 0, every DAC at full scale (h1 31, `dlev` 63, trims +31), and trims at -32. The highest DAC output is 1.18 V (fast, the trim side that only carries its bleed), and no sg13_lv device sees more across any two terminals than VDD itself.

Trim currents at code 0 for the offset bench: the differential part is unchanged (`p` has one unit more than `n`: 7.1 uA for a data-latch trim, 2.8 uA for an error-latch trim at tt), and each side carries 6.5 uA more common-mode current than before.
