# CTLE boost short of 10 dB at the slow corner

The first cut of the CTLE had 2 mA a side through an Nx=4 pair, Rs of 200 ohm, 12 um binary capacitors and 60 um switches. It gave 1.8 to 9.7 dB of boost at 8 GHz at tt but only 1.7 to 8.1 dB at slow. With the emitters tied to ground by an ideal 100 pF in a scratch copy, the stage still reached only 8.5 dB at 8 GHz at slow, so no capacitor network could have closed the gap. About 2.4 dB is lost at the input, where the 150 ohm source drives the wire, Cpi and the Miller-multiplied Cbc of the pair. The rest goes in the output pole (125 ohm against both summer inputs and their wire).

We added a cap_cmim from each input to the output of the same sign (inp to outp). At about Cbc it cancels the Miller load, and above that it adds some peaking. We use 2.5 um square (about 9 fF, 1.5 times Cbc), which brought slow to 1.7 to 8.8 dB and tt to 1.8 to 10.5 dB. A 3 um capacitor gave 9.3 dB at slow, but the CTLE's own AM-to-PM at code 7 grew from 1.0 ps (no capacitor) to 1.5 ps at tt, which is the whole CTLE allowance. A 4 um capacitor peaked to 22 dB near 17 GHz with a 300 ohm source and one summer load, so we kept away from it.

The gap at slow (8.8 dB against the 10 dB aim) remains. Making Rs larger buys boost only by lowering the DC gain, at about 1 dB for 1 dB.

    signoff sim signoff/lane.toml ctle_boost --corner slow --out build/ctle/sim
