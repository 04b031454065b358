# c2c: clock duty cycle out of range at slow process, cold and high supply

At the crossed corner slow_cold_high (ss MOS, wcs HBT and passives, -10 C, vdd 1.26 V, vcc 2.625 V) the 2 GHz clock after its CML-to-CMOS converter has a duty cycle of 56.0%, against the 45 to 55% of the `c2c_clock_duty` row. The locked corners give 47.9 to 52.9% and the other three crossings 48.1 to 51.4%.

Seen (c2c bench, `signoff sim -j 1 sweeps/crossed.toml c2c --corner slow_cold_high`, commit 61d9362, build/crossed/slow_cold_high/c2c): the converter's output rises 227.5 ps and falls 252.3 ps after the input crossing. The 24.7 ps between them is 4.9% of the 500 ps period, which accounts for most of the 6% above half. The data converter in the same bench stays at 51.4%.

Cause: not traced. The fall is the slower edge only at this crossing, where the CMOS stages are slowest and the highest vdd and the cold temperature give the folded stage's pull-up its largest drive against the NMOS pull-down of ss devices; that is a guess that no run has checked yet.

Fix: none made. The row is listed as `crossed-c2c-duty` in the pending list. The next steps are to find which stage of the converter makes the falling edge slow at this crossing, to balance its edges there, and to run the lane's CMOS tree at this crossing to see whether its timing holds meanwhile.
