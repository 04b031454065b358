# VGA: quad of Nx=1 devices lost 6 dB and bent the gain law

The first VGA had Nx=1 devices in the quad, each carrying 1 to 2.2 mA. At 100 MHz the gain from the pads was 2.4 dB at code 63 and -17.4 dB at code 0, against about 9.6 dB and -6.7 dB from the currents. The gain of a pair with tail I is set by 2 VT / I plus the device's ohmic emitter and base resistance, and at these currents the ohmic part is of the same size as 2 VT / I. The ohmic part does not scale with the tail, so the difference between the `ia` and `ib` pairs shrinks far more at code 0 (where the two tails are close) than at code 63. Gain fell at every code and the law was no longer linear in k.

We made the quad Nx=4, which brings the ohmic drop well under VT. Gain is now -10.7 to 6.5 dB from the active input at tt, with a linearity error of 2.3% of the top code. The price is output capacitance. With the final input stage, Nx=2 gave 3.4 dB at code 63 and a bandwidth of 12.3 GHz into the CTLE, Nx=3 gave 5.3 dB and 10.8 GHz, and Nx=4 gives 6.5 dB and 9.6 GHz. The CTLE's boost covers the lower bandwidth, and the gain is needed to reach the data level on the long channel.

Shown by a hand AC run at tt that swept the quad's Nx (build/vga/t3.sp with the netlist edited, `code 1 g0` at 2.4, 6.2, 8.1 and 9.2 dB for Nx=1 to 4 without the later changes).
