# Summer offset from split tails

The first summer had the usual split-tail degeneration: each main device on its own 1.5 mA tail (three vbn units), with 500 ohm between the emitters. In the mismatch run the raw offsets at the summer input reached 69 mV, far past the trim range. The npn13G2 mismatch model varies the area of every instance by 10% (one sigma), whatever its Nx, so each tail carried its own current error of about 2%. With split tails that difference cannot flow anywhere but through the degeneration resistor, and it appears at the output as a differential current, about 16 mV rms referred to the input.

We moved to one 3 mA tail with a 160 ohm emitter resistor on each side, so a tail error is now common mode. The main pair is two devices a side, and the error latch track pair four a side, since more instances are the only way to average the area spread. The summer gain went up from about 0.5 to about 0.8, because every latch offset is divided by it when referred to the summer input.

With these changes eight samples at tt gave raw offsets of 24 mV at most, a trim step of 1.07 to 1.14 mV and a residual of 0.6 mV at most. The first version showed the fault with:

    signoff sim signoff/lane.toml offset --corner tt --samples 3 -j 1 --out build/dfe/sim2
