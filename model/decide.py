from dataclasses import dataclass, fields

import numpy as np

from measure.prbs import SEQUENCE as PRBS7
from model import defaults

CYCLE_BITS = 64
# The lane's error path: rx_demux pairs err_e with b6 and err_o with b7 of one 2 GHz slot,
# rx_err lands each error bit beside q0 of the tree, and data[8j + b] is q_j of branch b.
ERROR_SLOTS = (6, 7)
LATCHES = ("de", "do", "ee", "eo")
NOISE_MV = 2.0  # rms at the summer input
OFFSET_RMS_MV = 8.5  # raw summer and latch offset at the summer input


RESET = defaults.read()


class DecideError(ValueError):
    pass


@dataclass(frozen=True)
class Codes:
    vga_code: int = RESET["VGA_START"]
    att: int = RESET["ATT_START"]
    ctle_code: int = RESET["CTLE_MIDDLE"]
    mute: int = 0
    h1_code: int = 0
    trim_de: int = 0
    trim_do: int = 0
    trim_ee: int = 0
    trim_eo: int = 0
    dlev_code: int = 0

    def as_dict(self):
        return {field.name: getattr(self, field.name) for field in fields(self)}


# SOURCES

class Prbs7Source:
    def __init__(self, phase=0):
        self.position = phase % len(PRBS7)

    def take(self, count):
        index = (self.position + np.arange(count)) % len(PRBS7)
        self.position = (self.position + count) % len(PRBS7)
        return PRBS7[index].astype(np.uint8)


class RandomSource:
    def __init__(self, seed):
        self.rng = np.random.default_rng(seed)

    def take(self, count):
        return self.rng.integers(0, 2, count, dtype=np.uint8)


class PatternSource:
    def __init__(self, bits):
        self.bits = np.asarray(bits, dtype=np.uint8)
        if self.bits.size == 0 or np.any(self.bits > 1):
            raise DecideError("a pattern needs at least one bit, each 0 or 1")
        self.position = 0

    def take(self, count):
        index = (self.position + np.arange(count)) % self.bits.size
        self.position = (self.position + count) % self.bits.size
        return self.bits[index]


# OFFSETS

def draw_offsets_mv(seed, rms_mv=OFFSET_RMS_MV):
    rng = np.random.default_rng(seed)
    return dict(zip(LATCHES, rng.normal(0.0, rms_mv, len(LATCHES)).tolist()))


def summer_gain(link):
    """Low-frequency gain of the loaded summer, from the characterisation."""
    gain = link.summer_gain() if callable(getattr(link, "summer_gain", None)) else None
    if gain is None:
        raise DecideError("the link gives no summer gain")
    gain = float(gain)
    if not np.isfinite(gain) or gain <= 0.0:
        raise DecideError(f"summer gain {gain} is not a positive number")
    return gain


# LATCHES

class Latches:
    """What the four latches of the half-rate DFE decide, one clk_250 cycle at a time.

    Offsets are in mV at the summer input and are scaled to the summer output by the summer
    gain, as the noise is. Symbols are +1 and -1 on the link's cursors.
    """

    def __init__(self, link, source=None, seed=1, noise_mv=NOISE_MV, offsets_mv=None, gain=None,
                 error_slots=ERROR_SLOTS):
        self.link = link
        self.error_slots = tuple(int(slot) for slot in error_slots)
        if (len(self.error_slots) != 2 or not all(0 <= slot < CYCLE_BITS for slot in self.error_slots)
                or self.error_slots[0] % 2 != 0 or self.error_slots[1] % 2 != 1):
            raise DecideError(f"error slots {error_slots}: an even and an odd word slot, 0 to {CYCLE_BITS - 1}")
        self.source = source if source is not None else Prbs7Source()
        self.rng = np.random.default_rng(seed)
        self.gain = summer_gain(link) if gain is None else float(gain)
        self.noise_v = noise_mv * 1e-3 * self.gain
        offsets_mv = dict.fromkeys(LATCHES, 0.0) if offsets_mv is None else dict(offsets_mv)
        if set(offsets_mv) != set(LATCHES):
            raise DecideError(f"offsets must name exactly the latches {' '.join(LATCHES)}")
        self.offsets_v = {name: value * 1e-3 * self.gain for name, value in offsets_mv.items()}

        self._cursors = {}
        self._tables = {}
        self.symbols = np.zeros(0)  # +1/-1, symbols[0] is bit `first` of the stream
        self.first = 0
        self.next = 0
        self.sent = []  # bits sent, per cycle
        self.previous = 0  # last decision of the odd latch, for the h1 tap of the next cycle
        self.cycles = 0

    # CACHED LOOK-UPS

    def cursors(self, codes):
        key = (int(codes.vga_code), int(codes.att), int(codes.ctle_code))
        if key not in self._cursors:
            values, main, _ = self.link.cursors(*key)
            values = np.asarray(values, dtype=float)
            if values.ndim != 1 or not 0 <= main < values.size or not np.all(np.isfinite(values)):
                raise DecideError(f"cursors at vga {key[0]} att {key[1]} ctle {key[2]} are not usable")
            self._cursors[key] = (values, int(main))
        return self._cursors[key]

    def table(self, name, *args):
        key = (name,) + args
        if key not in self._tables:
            value = float(getattr(self.link, name)(*args))
            if not np.isfinite(value):
                raise DecideError(f"{name}{args} is not a number")
            self._tables[key] = value
        return self._tables[key]

    def thresholds(self, codes):
        """Decision thresholds at the summer output in volts."""
        data = {phase: self.table("trim_v", "data", int(getattr(codes, f"trim_d{phase}"))) for phase in "eo"}
        error_zero = self.table("trim_v", "error", 0)
        level = self.table("dlev_v", int(codes.dlev_code))
        error = {phase: level + self.table("trim_v", "error", int(getattr(codes, f"trim_e{phase}"))) - error_zero
                 for phase in "eo"}
        return {
            "de": data["e"] + self.offsets_v["de"],
            "do": data["o"] + self.offsets_v["do"],
            "ee": error["e"] + self.offsets_v["ee"],
            "eo": error["o"] + self.offsets_v["eo"],
        }

    # SYMBOL STREAM

    def _symbols_up_to(self, last):
        missing = last + 1 - (self.first + self.symbols.size)
        if missing > 0:
            count = max(missing, CYCLE_BITS)
            bits = np.asarray(self.source.take(count), dtype=np.uint8)
            if bits.size != count or np.any(bits > 1):
                raise DecideError("the source gave too few bits or a value other than 0 or 1")
            self.sent.append(bits)
            self.symbols = np.concatenate([self.symbols, 2.0 * bits - 1.0])

    def _window(self, start, stop):
        if start < self.first:
            padding = np.full(self.first - start, -1.0)
            return np.concatenate([padding, self.symbols[: stop - self.first]])
        return self.symbols[start - self.first: stop - self.first]

    def linear(self, codes):
        """Summer output for the next 64 bits without the h1 tap, noise or thresholds."""
        if codes.mute:
            self._symbols_up_to(self.next + CYCLE_BITS - 1)
            return np.zeros(CYCLE_BITS)
        values, main = self.cursors(codes)
        start = self.next - (values.size - 1 - main)
        stop = self.next + CYCLE_BITS + main
        self._symbols_up_to(stop - 1)
        return np.convolve(self._window(start, stop), values, mode="valid")

    # ONE CYCLE

    def cycle(self, codes):
        """Return (data bits, err_e, err_o) for the next 64 UI at these codes."""
        summed = self.linear(codes) + self.rng.normal(0.0, self.noise_v, CYCLE_BITS)
        limits = self.thresholds(codes)
        h1 = self.table("h1_v", int(codes.h1_code))

        bits = np.zeros(CYCLE_BITS, dtype=np.uint8)
        errors = {}
        previous = self.previous
        for position in range(CYCLE_BITS):
            phase = "e" if position % 2 == 0 else "o"
            y = summed[position] - h1 * (2 * previous - 1)
            if position in self.error_slots:
                errors[phase] = int(y > limits["e" + phase])
            previous = int(y > limits["d" + phase])
            bits[position] = previous
        self.previous = previous

        self.next += CYCLE_BITS
        self.cycles += 1
        keep = self.next - 512
        if keep > self.first:
            self.symbols = self.symbols[keep - self.first:]
            self.first = keep
        return bits, errors["e"], errors["o"]

    def sent_bits(self, start, count):
        """Bits of the stream from absolute position start."""
        stream = np.concatenate(self.sent) if self.sent else np.zeros(0, dtype=np.uint8)
        if start < 0 or start + count > stream.size:
            raise DecideError("those bits were not sent")
        return stream[start:start + count]


# CONVERSIONS

def h1_code_for(link, volts, codes=range(32)):
    """The h1 code whose tap is nearest a first postcursor in volts."""
    codes = list(codes)
    taps = np.array([float(link.h1_v(code)) for code in codes])
    return codes[int(np.argmin(np.abs(taps - volts)))]


def first_postcursor(link, codes):
    values, main, _ = link.cursors(int(codes.vga_code), int(codes.att), int(codes.ctle_code))
    values = np.asarray(values, dtype=float)
    if main + 1 >= values.size:
        raise DecideError("the cursors end at the main cursor")
    return float(values[main + 1]), float(values[main])
