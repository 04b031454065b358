from dataclasses import dataclass

import numpy as np

from . import InputError, OutOfRange
from . import defaults as rx_ctrl_defaults
from .channel import channel_network
from .frontend import UI, Frontend, pad_transfer, source_spectrum

STEPS_PER_UI = 128
PRECURSORS = 8
EARLY_UI = 16  # the periodic response is unrolled to start this long before the bit
TAIL_FLOOR = 3e-4  # postcursors are kept up to the last one above this share of the main
H1_CODES = range(32)
VGA_CODES = range(64)
CTLE_CODES = range(8)


@dataclass
class Pulse:
    time_s: np.ndarray  # 0 is the leading 50% crossing of the bit at the source
    summer_in_v: np.ndarray
    summer_out_v: np.ndarray


# TIME DOMAIN
def with_dc(values):
    """Prepend DC, from a + b f^2 through the real parts at f and 2f (the real part is even)."""
    values = np.asarray(values)
    return np.concatenate([[(4 * values[0].real - values[1].real) / 3], values])


def time_axis(step_hz, ui=UI):
    period = 1.0 / step_hz
    count = STEPS_PER_UI * max(1, int(round(period / ui)))
    dt = period / count
    early = int(round(EARLY_UI * ui / dt))
    return (np.arange(count) - early) * dt, early


def to_time(spectrum, step_hz, ui=UI):
    """Waveform from a one-sided spectrum at 0, step, 2 step, ... (V/Hz), periodic in 1/step."""
    time, early = time_axis(step_hz, ui)
    count = time.size
    if spectrum.size > count // 2 + 1:
        raise InputError("the frequency grid reaches beyond the time step of the pulse")
    bins = np.zeros(count // 2 + 1, dtype=complex)
    bins[: spectrum.size] = spectrum
    wave = np.roll(np.fft.irfft(bins, count) * count * step_hz, early)
    # Nothing has arrived in the first half of the early window, so its level is the error
    # of the DC point spread over the period; it is taken off.
    return time, wave - np.mean(wave[: early // 2])


def sample(time_s, wave, at_s):
    return np.interp(at_s, time_s, wave)


def postcursor_reach(time_s, at_s, ui=UI):
    return int(np.floor((time_s[-1] - at_s - ui / 2) / ui))


def centre_phase(time_s, wave, h1_cancelled=True, ui=UI):
    """Sampling instant with the widest worst-case opening, h1 taken as cancelled."""
    peak = float(time_s[int(np.argmax(wave))])
    offsets = (np.arange(STEPS_PER_UI) - STEPS_PER_UI // 2) * ui / STEPS_PER_UI
    post = postcursor_reach(time_s, peak + ui / 2, ui)
    index = np.arange(-PRECURSORS, post + 1)
    samples = sample(time_s, wave, peak + offsets[:, None] + index[None, :] * ui)
    others = np.abs(samples).sum(axis=1) - np.abs(samples[:, PRECURSORS])
    if h1_cancelled:
        others -= np.abs(samples[:, PRECURSORS + 1])
    opening = samples[:, PRECURSORS] - others
    return peak + offsets[int(np.argmax(opening))]


def cursors_at(time_s, wave, phase_s, ui=UI, floor=TAIL_FLOOR):
    """Samples one UI apart with the main one at phase_s, PRECURSORS before it."""
    post = postcursor_reach(time_s, phase_s, ui)
    values = sample(time_s, wave, phase_s + np.arange(-PRECURSORS, post + 1) * ui)
    main = values[PRECURSORS]
    tail = np.nonzero(np.abs(values[PRECURSORS + 2:]) >= floor * abs(main))[0]
    last = PRECURSORS + 2 + (tail[-1] if tail.size else 0)
    return values[: last + 1]


# LINK
class Link:
    def __init__(self, char, channel="long", swing_mvppd=800, network=None, defaults=None):
        if not 0 < swing_mvppd <= 2000:
            raise InputError(f"swing {swing_mvppd} mVppd is out of range")
        low, high = char.swings_mvppd
        if not low <= swing_mvppd <= high:
            raise OutOfRange(f"swing {swing_mvppd:g} mVppd is beyond the characterised {low:g} to {high:g} mVppd")
        self.char = char
        self.defaults = rx_ctrl_defaults.read() if defaults is None else defaults
        self.channel = channel
        self.swing_mvppd = swing_mvppd
        self.frontend = Frontend(char)
        freq = char.freq
        self.network = network if network is not None else channel_network(channel, freq)
        if self.network.f.size != freq.size or np.any(np.abs(self.network.f - freq) > 1e-6 * freq):
            raise InputError("the channel network is not on the characterisation's frequency grid")
        self.step_hz = float(freq[0])

        source = source_spectrum(np.concatenate([[0.0], freq]), swing_mvppd)
        self.drive = [source * with_dc(pad_transfer(self.network, char.zin[att])) for att in (0, 1)]
        self.summer = with_dc(char.summer)
        self._pulses = {}
        self._cursors = {}
        self._searches = {}

    # RESPONSES
    def pulse(self, vga, att, ctle):
        key = (int(vga), int(att), int(ctle))
        if key not in self._pulses:
            self.frontend.check(*key)
            spectrum = self.drive[key[1]] * with_dc(self.frontend.transfer(*key))
            time, summer_in = to_time(spectrum, self.step_hz)
            _, summer_out = to_time(spectrum * self.summer, self.step_hz)
            if summer_out.max() < -summer_out.min():
                raise InputError(f"{self.char.folder}: the pulse at vga {key[0]} att {key[1]} ctle {key[2]} "
                                 "is inverted; check the signs of the front-end and summer files")
            self._pulses[key] = Pulse(time, summer_in, summer_out)
        return self._pulses[key]

    def cursors(self, vga, att, ctle, phase_ps=None):
        key = (int(vga), int(att), int(ctle))
        if phase_ps is None and key in self._cursors:
            return self._cursors[key]
        pulse = self.pulse(*key)
        phase = centre_phase(pulse.time_s, pulse.summer_out_v) if phase_ps is None else phase_ps * 1e-12
        result = (cursors_at(pulse.time_s, pulse.summer_out_v, phase), PRECURSORS, float(phase * 1e12))
        if phase_ps is None:
            self._cursors[key] = result
        return result

    def main_cursor_in(self, vga, att, ctle):
        """Main cursor at the summer input, at that node's own eye centre."""
        pulse = self.pulse(vga, att, ctle)
        phase = centre_phase(pulse.time_s, pulse.summer_in_v)
        return float(sample(pulse.time_s, pulse.summer_in_v, phase))

    def summer_gain(self):
        return self.frontend.summer_gain()

    def noise_out_mv(self, noise_in_mv=2.0):
        return noise_in_mv * self.summer_gain()

    # TABLES
    def h1_v(self, code):
        return self.char.h1_mv.at(code) * 1e-3

    def dlev_v(self, code):
        return self.char.dlev_mv.at(code) * 1e-3

    def trim_v(self, latch, code):
        if latch not in self.char.trim_mv:
            raise InputError(f"no latch '{latch}', only data and error")
        return self.char.trim_mv[latch].at(code) * 1e-3

    def agc_target_v(self, dlev_code):
        """Error-latch threshold after calibration, which zeroes it at dlev code 0."""
        return self.dlev_v(dlev_code) - self.dlev_v(0)

    def h1_code_for(self, volts):
        taps = np.array([self.h1_v(code) for code in H1_CODES])
        return int(H1_CODES[int(np.argmin(np.abs(taps - volts)))])

    # EYES
    def eye(self, vga, att, ctle, h1_code, noise_in_mv=2.0, rj_ps=0.5, dj_ps=None, ber=1e-12, **options):
        from .stateye import analyse

        pulse = self.pulse(vga, att, ctle)
        _, _, phase_ps = self.cursors(vga, att, ctle)
        options.setdefault("latch_mv", self.latch_mv())
        return analyse(pulse.time_s, pulse.summer_out_v, self.h1_v(h1_code), noise_mv=self.noise_out_mv(noise_in_mv),
                       rj_ps=rj_ps, dj_ps=self.char.ampm_ps if dj_ps is None else dj_ps, ber=ber,
                       phase_ps=phase_ps, **options)

    def latch_mv(self):
        """What the data latch needs either side of zero: its sensitivity and residual offset."""
        return self.char.latch["sensitivity_mv"] + self.char.latch["residual_offset_mv"]

    def deterministic_eye(self, bits, vga, att, ctle, h1_code, phase_ps=None, skip=0, threshold_v=0.0):
        """Summer-output eye of a bit sequence with the h1 tap driven by the decided bits.

        The source sits at the first bit's level before the sequence, as the lane bench's
        PWL source does. Returns the lowest one less the highest zero (V) and the samples.
        """
        bits = np.asarray(bits)
        if bits.ndim != 1 or bits.size <= skip + 1 or np.any((bits != 0) & (bits != 1)):
            raise InputError("the bits must be a sequence of 0 and 1 longer than the part skipped")
        bits = bits.astype(int)
        values, main, phase_ps = self.cursors(vga, att, ctle, phase_ps)
        symbols = 2.0 * bits - 1.0
        lead = values.size
        padded = np.concatenate([np.full(lead, symbols[0]), symbols, np.full(main, symbols[-1])])
        linear = np.convolve(padded, values, mode="full")[lead + main: lead + main + bits.size]

        tap = self.h1_v(h1_code)
        samples = np.empty(bits.size)
        decided = np.empty(bits.size, dtype=int)
        previous = int(bits[0])
        for n in range(bits.size):
            samples[n] = linear[n] - tap * (2 * previous - 1)
            previous = decided[n] = int(samples[n] > threshold_v)
        kept = slice(skip, None)
        ones = samples[kept][bits[kept] == 1]
        zeros = samples[kept][bits[kept] == 0]
        if ones.size == 0 or zeros.size == 0:
            raise InputError("the bits compared need both ones and zeros")
        return {
            "height_v": float(ones.min() - zeros.max()),
            "lowest_one_v": float(ones.min()),
            "highest_zero_v": float(zeros.max()),
            "errors": int(np.count_nonzero(decided[kept] != bits[kept])),
            "phase_ps": phase_ps,
            "samples_v": samples,
        }

    # CODE CHOICE
    def main_v(self, vga, att, ctle):
        values, main, _ = self.cursors(vga, att, ctle)
        return float(values[main])

    def agc_codes(self, ctle, dlev_code):
        """VGA code and att where rx_ctrl's VGA loop settles on the main cursor.

        The loop starts at VGA_START and ATT_START and steps the fine code toward the target.
        At att 0 a step down from ATT_FLOOR or below goes to att 1 at JUMP_TO_ATT1, and at
        att 1 a step up from code 63 goes to att 0 at JUMP_TO_ATT0. Where it dithers, the code
        nearest the target is taken. A loop that would step past code 63 at att 0 or below
        code 0 at att 1 is railed, which is reported as beyond the range.
        """
        rules = self.defaults
        target = self.agc_target_v(dlev_code)
        if not target > 0:
            raise OutOfRange(f"the AGC target at dlev {dlev_code} is {1e3 * target:.2f} mV, not above zero")
        state = (rules["VGA_START"], rules["ATT_START"])
        seen = []
        while state not in seen:
            seen.append(state)
            vga, att = state
            if self.main_v(vga, att, ctle) < target:
                if vga < VGA_CODES[-1]:
                    state = (vga + 1, att)
                elif att:
                    state = (rules["JUMP_TO_ATT0"], 0)
                else:
                    raise OutOfRange(f"ctle {ctle}: the VGA rails high at att 0 code 63 below the "
                                     f"{1e3 * target:.1f} mV target")
            elif not att and vga <= rules["ATT_FLOOR"]:
                state = (rules["JUMP_TO_ATT1"], 1)
            elif vga > 0:
                state = (vga - 1, att)
            else:
                raise OutOfRange(f"ctle {ctle}: the VGA rails low at att 1 code 0 above the "
                                 f"{1e3 * target:.1f} mV target")
        cycle = seen[seen.index(state):]
        return min(cycle, key=lambda codes: (abs(self.main_v(codes[0], codes[1], ctle) - target), codes[1], codes[0]))

    def code_search(self, dlev_code=None, **eye_options):
        """For each CTLE code: the AGC's codes, the nearest h1 code and the statistical eye.

        A CTLE code whose gain rails gets a row with the reason under "beyond" and no eye.
        """
        dlev_code = self.defaults["DLEV_TARGET"] if dlev_code is None else dlev_code
        key = (dlev_code, tuple(sorted(eye_options.items())))
        if key in self._searches:
            return self._searches[key]
        rows = []
        for ctle in CTLE_CODES:
            try:
                vga, att = self.agc_codes(ctle, dlev_code)
            except OutOfRange as error:
                rows.append({"ctle": ctle, "beyond": str(error)})
                continue
            values, main, phase_ps = self.cursors(vga, att, ctle)
            h1 = self.h1_code_for(values[main + 1])
            eye = self.eye(vga, att, ctle, h1, **eye_options)
            rows.append({"vga": vga, "att": att, "ctle": ctle, "h1": h1, "phase_ps": float(phase_ps),
                         "main_v": float(values[main]), "height_mv": float(eye.height_mv), "width_ui": float(eye.width_ui)})
        self._searches[key] = rows
        return rows

    def best_row(self, dlev_code=None, **eye_options):
        """The CTLE code with the widest eye, then the highest, among those inside the range."""
        rows = self.code_search(dlev_code, **eye_options)
        inside = [row for row in rows if "beyond" not in row]
        if not inside:
            raise OutOfRange(f"{self.channel} channel at {self.swing_mvppd:g} mVppd: every CTLE code is "
                             f"beyond the range ({rows[0]['beyond']})")
        return max(inside, key=lambda row: (round(row["width_ui"], 4), row["height_mv"]))

    def best_codes(self, dlev_code=None, **eye_options):
        best = self.best_row(dlev_code, **eye_options)
        return {key: best[key] for key in ("vga", "att", "ctle", "h1")}
