corner value overridden
.param vcc = 2.5
vcc vcc 0 {vcc}
.end
