# Bias: the first reference core was PTAT, and its startup stayed on

The first core put R1 from the base of the diode-connected Q1 to ground, inside the same mirror as the Q1/Q2 (Nx=8) pair. R1 then takes its current out of Q1, not in addition to the PTAT leg, so the leg current still rises with temperature. With R1 large the unit tail went from 0.42 mA at -10 C to 0.73 mA at 105 C, and with R1 small Q1 starved and the core sat in a state held up by the startup device. The startup sense (a copy of Q1, whose current was only the small PTAT remainder) could not pull the startup node down, so QS kept injecting about 12 uA into the mirror and set the current itself.

The core now has two legs summed in one pmos diode (MD): a PTAT leg (Q1, Q2 with Nx=8 and R2) and a Vbe/R1 leg (Q3, Q4 and R1), in a ratio of about 2 to 3 at 50 uA in all. The startup sense QK is a copy of Q2 with its own R2, and RK (70 kohm) puts the startup node at least 0.3 V below the turn-on of QS at every corner. The unit tail is now 0.45 to 0.56 mA over the four corners, and the spread left is that of rppd (about 10% either way).

Shown by a hand deck sweeping R1 at the four corners (build/term/hand/tc.sh): with the old core, `itail_ma` 0.415 at slow against 0.606 at fast, and `s3` stuck near 1.5 V with the core running.
