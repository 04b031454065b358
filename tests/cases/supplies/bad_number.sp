supply written as a number
vcc vcc 0 2.5
vdd vdd 0 {vdd}
r1 vcc out 1k
r2 out 0 1k
.end
