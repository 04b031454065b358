# xschem drops m on npn13G2

The kit's npn13G2 symbol netlists only `@spiceprefix@name @pinlist @model Nx=@Nx`, so an `m=4` on the device is lost without a warning. A tail written as four units with m=4 on both the npn and its rppd comes out as one transistor over a quarter of the resistance. That transistor runs at four times the unit's current density, and the tail carries less current than four units would.

We write a tail of N units as one npn13G2 with Nx=N over the unit rppd with m=N. The current density then matches the unit's, and so does Vbe. In the CTLE, four units give 1.94 mA against 0.49 mA in the bench's unit replica at tt, which includes the 3 mV that the mute switch drops.

A one-device schematic with `m=4` on the npn shows it:

    xschem -n -s -q -x --rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/xschem/xschemrc --tcl 'set undo_type memory; set top_is_subckt 1' -o build/ctle/mtest build/ctle/mtest/mtest.sch
    grep XQ1 build/ctle/mtest/mtest.spice    # XQ1 c b e vss npn13G2 Nx=1
