# CTLE tails without a DC path when switched off

The review (V1) found the CTLE dummy tail foot `s3` floating whenever `mute` was low. The
same holds for the main tail feet `s1` and `s2` while `mute` is high. An off switch at the
foot leaves the foot, the tail emitter, the tail collector and the emitters of the pair
above it joined only through junctions that carry no current, so the operating point
rests on gmin.

Each foot now has a long sg13_lv nmos to ground with its gate at vdd (w=0.15u, l=40u, M17
to M19). With the switch on it carries nothing, since the foot sits within a few mV of
ground. With the switch off it lets a fraction of a microampere through the tail, which
gives every node of the off pair a DC path. The trickle through the muted main pair sets a
floor on mute rejection. In hand runs of the boost deck at tt, keepers of l=20u gave
48.6 dB against 54.2 dB without, so we doubled the length.

The boost bench (`benches/ctle_boost.sp`) and the headroom bench
(`benches/ctle_headroom.sp`) find their operating points with mute low and high, with no
`rshunt` in either deck. The plates of an open boost bit have 20 kohm to ground for the
same reason (see ctle-overload-bridged-caps.md).
