# Codes for the transistor lane, long channel, 800 mVppd
#
# These are first-cut codes, set by hand from the block benches at the typical corner:
# the VGA code puts the main cursor at the summer input near the data level, the CTLE code
# is the one whose boost at 8 GHz best matches the long channel's loss slope, h1 is the
# code nearest the first postcursor that the lane's own fit printed, trims are zero and
# dlev is zero so that the error latches decide the data (the paired-bit check).
# The trained codes from the logic replace these once the logic closes its loops around the model.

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
# Delay of the 8 GHz bench clock against the data source, in ps. It is measured at the
# typical corner from the data path (source to summer output) and the clock path (clock
# pad to latch clock) as the lane's first run printed them, and puts the latch decision
# at the centre of the summer-output eye.
set clock_phase_ps 0
