# rx_ctrl walked the latch trims the wrong way

The first revision of `rx_ctrl` assumed that a positive trim code lowers a latch's threshold, so that a latch decides one more often. It stepped the trim down while the density of ones was above one half. On the characterisation of the transistors at tt every one of the four calibrations walked to a rail and ended in FAIL with status 8, and all nine cases of the logic bench failed.

The circuit does the opposite. In the characterisation's `trim.txt` the data latch's threshold at the summer output runs from -26.6 mV at code -32 to +27.8 mV at +31 (tt), and the offset bench agrees. A positive trim raises the threshold.

The walk in revision 2 steps the trim up while the density of ones is above one half, and its rail checks and the crossing correction follow the same sign. The bench's latch model (`model/decide.py`) takes the sign from the characterised table and was not changed, so the bench decides the sign and the RTL follows it. All four trims now settle within a step of zero on the transistors at tt, and the retrain case ends on the same trims.

    python3 -m logic.run --char build/char/tt --out build/logic-bench
