import re
import subprocess
from pathlib import Path

import numpy as np

R_SOURCE = 50.0
R_LOAD = 50.0
AC_START = 10e6
AC_STEP = 10e6
BIT = 62.5e-12
EDGE = 15e-12
PULSE_DELAY = 100e-12
TRAN_STEP = 0.5e-12


class SimulationError(RuntimeError):
    pass


def deck(netlist, subckt, ac_stop, tran_stop, work):
    points = int(round((ac_stop - AC_START) / AC_STEP)) + 1
    flat = BIT - EDGE  # PULSE width excludes the edges, so the 50% width is one bit
    tran = ""
    if tran_stop:
        tran = f"tran {TRAN_STEP} {tran_stop} 0 {TRAN_STEP}\nwrdata {work}/tran.txt v(out)\n"
    return f"""channel bench for {subckt}
.include {Path(netlist).resolve()}
V1 src 0 dc 0 ac 1 pulse(0 1 {PULSE_DELAY} {EDGE} {EDGE} {flat} 1)
Rsrc src in {R_SOURCE}
X1 in out {subckt}
Rload out 0 {R_LOAD}
.control
set num_threads=1
ac lin {points} {AC_START} {ac_stop}
wrdata {work}/ac.txt v(out)
{tran}.endc
.end
"""


def run(netlist, subckt, work, ac_stop=32e9, tran_stop=3e-9):
    """Return (freq, v_out) of the .ac with 1 V behind 50 ohm, and (time, v_out) of the one-bit pulse.

    With tran_stop None only the .ac runs and the pulse is returned as None.
    """
    work = Path(work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    for name in ("ac.txt", "tran.txt"):
        (work / name).unlink(missing_ok=True)
    if not Path(netlist).is_file():
        raise SimulationError(f"no netlist at {netlist}")
    (work / "bench.cir").write_text(deck(netlist, subckt, ac_stop, tran_stop, work))

    proc = subprocess.run(["ngspice", "-b", "bench.cir"], cwd=work, capture_output=True, text=True, timeout=300)
    (work / "ngspice.log").write_text(proc.stdout + proc.stderr)
    log = proc.stdout + proc.stderr
    if proc.returncode != 0 or re.search(r"^\s*error", log, re.IGNORECASE | re.MULTILINE):
        raise SimulationError(f"ngspice failed on {netlist}, see {work / 'ngspice.log'}")

    expected = int(round((ac_stop - AC_START) / AC_STEP)) + 1
    ac = np.loadtxt(work / "ac.txt", ndmin=2)
    if ac.shape != (expected, 3):
        raise SimulationError(f"short .ac output for {netlist}")
    if not tran_stop:
        return (ac[:, 0], ac[:, 1] + 1j * ac[:, 2]), None
    tran = np.loadtxt(work / "tran.txt", ndmin=2)
    if tran.shape[0] < 2 or tran[-1, 0] < 0.99 * tran_stop:
        raise SimulationError(f"short transient output for {netlist}")
    return (ac[:, 0], ac[:, 1] + 1j * ac[:, 2]), (tran[:, 0], tran[:, 1])


def insertion_loss(v_out):
    return -20 * np.log10(np.abs(2 * v_out))


def pulse_centre():
    return PULSE_DELAY + EDGE + (BIT - EDGE) / 2


def pulse_spectrum(freq):
    # one bit between the 50% points convolved with the edge
    return BIT * np.sinc(freq * BIT) * np.sinc(freq * EDGE) * np.exp(-2j * np.pi * freq * pulse_centre())


def pulse_from_ac(freq, v_out, pad_to=512e9):
    """Pulse at the load from the .ac response, whose grid starts one step above DC."""
    step = freq[1] - freq[0]
    grid = np.arange(int(round(pad_to / step)) + 1) * step
    response = np.zeros(len(grid), dtype=complex)
    response[0] = v_out[0].real
    response[1:len(freq) + 1] = v_out
    spectrum = pulse_spectrum(grid) * response
    wave = np.fft.irfft(spectrum) * (2 * (len(grid) - 1)) * step
    time = np.arange(len(wave)) / (2 * (len(grid) - 1) * step)
    return time, wave


def peak(time, wave):
    i = int(np.argmax(wave))
    a, b, c = wave[i - 1], wave[i], wave[i + 1]
    x = 0.5 * (a - c) / (a - 2 * b + c)
    return b - 0.25 * (a - c) * x, time[i] + x * (time[1] - time[0])
