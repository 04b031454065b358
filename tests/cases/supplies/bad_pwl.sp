supply ramp with a fixed end value
vcc vcc 0 pwl(0 0 100p 2.5)
.end
