# A comparison in an ngspice let line is a redirection

The first ctle_boost deck kept running maxima with lines such as `let vce = vce > x ? vce : x`. ngspice read `> x ? vce : x` as output redirection. It wrote files named `x` and `cm_hi` into the run folder, left the vector unchanged and raised no error, so the Vce and common-mode figures of that run were wrong.

Comparisons are safe only in `if` and `while` conditions. We now take a maximum as `(a + b + abs(a - b))/2` and keep the running value in a shell variable (`set vcemax = "$&vce"`).

The same deck also aborted with "double free or corruption" after three or four codes. It had stored results by index (`let dc_db[code] = ...`) into vectors made before the first analysis, with `destroy all` between analyses. Keeping the running minima and maxima in shell variables instead fixed it.

    signoff sim signoff/lane.toml ctle_boost --corner tt --out build/ctle/sim
