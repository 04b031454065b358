# Bias: vbn replica loop with a biased cascode did not converge

The first vbn loop put an npn13G2 cascode on the replica's collector, with its base on the two-diode string (about 1.4 V), and drove vbn from an emitter follower whose base was the cascode's collector. The operating point failed in 5 to 8 of 18 runs (tt, ss and ff models at six temperatures from -10 to 105 C). Every failure began with "The temperature limiting function received NaN": during the Newton iterations the replica mirror (m=50) could pour several mA into the cascode at 2 V, and the HBT's self-heating node ran away. Gmin stepping, source stepping and the transient operating point all failed after that, and no option we tried (itl1, rshunt, gmin, gear) helped.

We replaced the biased cascode by a diode-connected npn13G2 (QC), so the replica collector sits one Vbe below the follower's base, close to vbn, and the replica sees about the Vce of a tail. We also gave the follower's collector 1 kohm (RF), which limits its current while the solver searches. With both changes the same 18 runs converge, and so do the power-up ramps at all four corners.

Shown by a hand deck that ran `op` at -10, 10, 27, 50, 80 and 105 C with each of the tt, slow and fast headers (build/term/hand/rob.sh, `fails=8` before and `fails=0` after).
