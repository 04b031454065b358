supplies from the corner parameters
* vcc vcc 0 2.5 is commented out
vcc vcc 0 {vcc}
vdd vdd 0 dc {vdd} ; 1.2 at typical
vdd_tree vdd_tree 0 DC {VDD}
vcc_ramp vcc_core 0 pwl(0 0 100p {vcc})
vmeas_tree vdd vdd_tree_in 0
vterm vterm 0 {vcc-0.8}
vin inp 0 pulse(0 0.4 0 15p 15p 47.5p 125p)
.param vcm = {vcc-0.25}
.control
set num_threads=1
let vdd = 1.2
.endc
.end
