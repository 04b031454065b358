import numpy as np

from . import InputError

UI = 62.5e-12
EDGE = 15e-12  # linear 0-100 edges of the bench driver, as in lane/lane.tcl
SOURCE_R = 50.0  # per side


def source_spectrum(freq, swing_mvppd, ui=UI, edge=EDGE):
    """Spectrum of a one-UI differential source pulse, open circuit, 50% crossings at 0 and ui.

    A swing in mVppd is measured into a matched load, so the open-circuit level is +-swing.
    """
    freq = np.asarray(freq, dtype=float)
    level = swing_mvppd * 1e-3
    return level * ui * np.sinc(freq * ui) * np.sinc(freq * edge) * np.exp(-1j * np.pi * freq * ui)


def pad_transfer(network, zin_diff):
    """Differential pad voltage over the differential open-circuit source voltage.

    Each side is a 50 ohm source, the channel 2-port and half the differential input
    impedance to the virtual ground.
    """
    abcd = network.a
    a, b, c, d = abcd[:, 0, 0], abcd[:, 0, 1], abcd[:, 1, 0], abcd[:, 1, 1]
    load = np.asarray(zin_diff) / 2
    return load / (a * load + b + SOURCE_R * (c * load + d))


class Frontend:
    def __init__(self, char):
        self.char = char
        ref_vga, ref_att, ref_ctle = char.ref
        self.reference = char.vga[ref_att, ref_vga]
        if np.any(self.reference == 0):
            raise InputError(f"{char.folder}: the reference response is zero at some frequency")
        self.ctle_ratio = char.ctle / self.reference

    def check(self, vga, att, ctle):
        if not (0 <= vga <= 63 and att in (0, 1) and 0 <= ctle <= 7):
            raise InputError(f"codes out of range: vga {vga} att {att} ctle {ctle}")

    def transfer(self, vga, att, ctle):
        """Pads to summer input. Each block was swept with the other at its reference code."""
        self.check(vga, att, ctle)
        return self.char.vga[att, vga] * self.ctle_ratio[ctle]

    def reference_mismatch_db(self):
        """The two sweeps meet at the reference codes; this is how far apart they are."""
        _, _, ref_ctle = self.char.ref
        return float(np.max(np.abs(20 * np.log10(np.abs(self.char.ctle[ref_ctle] / self.reference)))))

    def boost_db(self, ctle, freq=8e9):
        """Pads to summer input at freq over the lowest frequency, at the reference VGA code."""
        response = np.abs(self.char.ctle[ctle])
        at = float(np.interp(freq, self.char.freq, response))
        return 20 * np.log10(at / response[0])

    def summer_gain(self):
        first, second = self.char.summer[:2].real
        gain = float((4 * first - second) / 3)
        if gain <= 0:
            raise InputError(f"{self.char.folder / 'summer.txt'}: the summer's low-frequency gain {gain:g} is not positive")
        return gain
