# Codes for the transistor lane, long channel, 800 mVppd
#
# Chosen by hand at the typical corner, not trained. The VGA code is the middle of the range
# that the VGA bench estimated for the long channel. The CTLE code and h1 come from the cursors
# at the summer output of a short run of the front end and the DFE at tt with h1 at 0, fitted
# to the sent bits (doc/notes/lane-power-up.md): code 7 gives the widest opening after h1,
# and the first postcursor there is about 38 mV, some 13 h1 steps. Trims and dlev stay at
# zero, so the error latches decide the data (the paired-bit check). The trained codes from
# the logic replace them once the logic closes its loops around the model.

set codes {
    vga_code   40
    att        0
    ctle_code  7
    mute       0
    h1_code    13
    trim_de    0
    trim_do    0
    trim_ee    0
    trim_eo    0
    dlev_code  0
}

set codes_origin "chosen by hand from cursors fitted at tt, not trained"

# CLOCK PHASE
# Delay of the 8 GHz bench clock against the data source, in ps, on top of half a UI. The
# same cursor fit puts the widest eye about 15 ps after the clock crossing that the first
# guess of 0 gave, at tt. The model is to set it at each corner from the measured path delays.
set clock_phase_ps 15
