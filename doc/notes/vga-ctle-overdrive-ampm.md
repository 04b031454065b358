# VGA: unbounded output swing overdrove the CTLE and cost 9 ps of AM-to-PM

With the predistortion diodes fed only by the input pair, the quad drive follows the input until the pair switches fully, so at code 63 the VGA output reached about 0.5 V a side. The ampm bench runs every code against every swing, and at att 0 with 600 to 1000 mVppd the CTLE input pair saturated. The delay to the CTLE output then grew from 17 ps to 26 ps, and the spread was 9.4 ps against the 4 ps limit.

Each diode now also carries a 0.5 mA unit current from vbn (Q11, Q12). The diode current swings by at most the input pair's 0.25 mA a side, so the quad drive x stops at 1/3. By the currents, the VGA output then cannot exceed about 170 mV a side at code 63, whatever the input. The input tail went from 1.5 mA to 0.5 mA to keep the VGA at 6 mA. R9 and R10 put 0.2 V in series with the current sinks, so that their Vce stays under 1.6 V at the fast corner. With this change and the Cbc neutralisation the spread at tt is 2.2 ps.

Shown by a hand run of benches/ampm.sp at tt with a resistive stand-in for rx_term (build/vga/run_ampm.sh tt, `spread_ps = 9.4215` before).
