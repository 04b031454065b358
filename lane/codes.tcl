# Codes for the transistor lane, long channel, 800 mVppd
#
# First guesses, not yet checked on the lane, because the lane transient has not run.
# They come from the block benches at the typical corner: the VGA code in the middle of the
# range that the VGA bench estimated for the long channel, a CTLE code in the upper half of
# its boost range, h1 near the middle of its range, trims and dlev at zero so that the error
# latches decide the data (the paired-bit check). The trained codes from the logic replace
# them once the logic closes its loops around the model.

set codes {
    vga_code   40
    att        0
    ctle_code  5
    mute       0
    h1_code    8
    trim_de    0
    trim_do    0
    trim_ee    0
    trim_eo    0
    dlev_code  0
}

# CLOCK PHASE
# Delay of the 8 GHz bench clock against the data source, in ps, on top of half a UI. It is
# a placeholder until the lane's first run gives the data-path and clock-path delays that
# put the latch decision at the centre of the summer-output eye.
set clock_phase_ps 0
