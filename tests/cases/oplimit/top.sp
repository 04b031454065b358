* oplimit case: top level
vcc vcc 0 2.5
vdd vdd 0 1.2
xp in out vcc vdd 0 pair
.control
op
.endc
.end
