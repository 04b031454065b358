import json
import os
from collections import Counter

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge, Timer

from model.characterisation import load
from model.decide import ERROR_SLOTS, Codes, Latches, Prbs7Source, draw_offsets_mv
from model.pulse import Link

CLK_NS = 4.0  # clk_250
WORD_DELAY_PS = 200  # gearbox flop delay from clk_250 to word_clk
STATES = ("CAL", "AGC_RUN", "AGC_ISO", "PICK", "AGC", "DFE", "READY", "FAIL")
READY = STATES.index("READY")
FAIL = STATES.index("FAIL")
PATTERNS = {"AGC_RUN": (1, 1, 1), "AGC_ISO": (0, 1, 0)}  # bits before, at and after a qualified sample


class BenchError(RuntimeError):
    pass


# REGISTER MAP

REG_CONTROL = 0x00
CONTROL_RETRAIN = 0x0001
REG_STATUS = 0x01
STATUS_PRBS_LOCK = 1 << 6
REG_RUN_GAIN = 0x06
REG_ISO_GAIN = 0x07
REG_PRBS_ERRORS = 0x08
REG_DLEV_TARGET = 0x10
REG_VGA_START = 0x11
REG_JUMPS = 0x12
REG_CTLE_MIDDLE = 0x13
REG_STEPS = 0x14
REG_PASS_LOG2 = 0x15
REG_AGC_CYCLES = 0x16
REG_DFE_CYCLES = 0x17
REG_PICK = tuple(range(0x18, 0x1F))  # PICK thresholds in 1/8 dB, ISO minus RUN gain
REG_TIMEOUT = tuple(range(0x20, 0x26))  # per state, in units of 64 cycles
REG_BACK_OFF = 0x26
REG_BACK_OFF_LIMITS = 0x27
REG_ATT = 0x28
STATUS_TRIM_FAIL = 8  # plus the latch: de, do, ee, eo


# MODEL LINKS

_links = {}


def link_for(channel, swing_mvppd):
    folder = os.environ.get("LOGIC_CHAR")
    if not folder:
        raise BenchError("LOGIC_CHAR is not set")
    key = (folder, channel, swing_mvppd)
    if key not in _links:
        _links[key] = Link(load(folder), channel=channel, swing_mvppd=swing_mvppd)
    return _links[key]


# BENCH

def _value(handle, signed=False):
    value = handle.value
    if not value.is_resolvable:
        raise BenchError(f"{handle._name} is unknown ({value})")
    if signed:
        return value.to_signed()
    return value.to_unsigned() if hasattr(value, "to_unsigned") else int(value)


class Bench:
    """rx_ctrl with the model's latches closing its loops, one clk_250 cycle at a time."""

    def __init__(self, dut, latches, trace=None):
        self.dut = dut
        self.latches = latches
        self.trace = trace  # list of per-cycle dicts, or None
        self.cycle = 0
        self.entries = {name: 0 for name in STATES}
        self.entry_codes = {}  # state name -> codes on its latest entry
        self.railed_cycles = 0
        self.zero_data = False  # drive a word of zeros and no error bits, as a dead lane would
        self.gain_codes = None  # Counter of (vga, att, ctle) a cycle while set
        self.lock_cycles = 0
        self.lock_rises = 0
        self.qualified = {name: 0 for name in PATTERNS}
        self.misqualified = {name: 0 for name in PATTERNS}
        self._state = None
        self._lock = 0
        self._last_bits = None
        self._tasks = []

    # CLOCKS AND RESET

    async def start(self):
        dut = self.dut
        await Timer(1, "ns")  # out of a read-only phase left by an earlier bench
        dut.rstn.value = 0
        dut.data.value = 0
        dut.err_e.value = 0
        dut.err_o.value = 0
        dut.reg_addr.value = 0
        dut.reg_wdata.value = 0
        dut.reg_we.value = 0
        dut.word_clk.value = 0
        dut.clk_250.value = 0
        await Timer(1, "ns")
        self._tasks = [Clock(dut.clk_250, CLK_NS, "ns").start(start_high=False),
                       cocotb.start_soon(self._word_clock())]
        for _ in range(4):
            await RisingEdge(dut.clk_250)
        await FallingEdge(dut.clk_250)
        dut.rstn.value = 1
        self._tasks.append(cocotb.start_soon(self._drive()))

        # both reset synchronisers must release before the first register write
        for _ in range(4):
            await RisingEdge(dut.word_clk)

    def stop(self):
        for task in self._tasks:
            task.cancel()
        self._tasks = []

    async def _word_clock(self):
        # word_clk rises a flop delay after every second clk_250 edge, as the gearbox makes it
        level = 0
        while True:
            await RisingEdge(self.dut.clk_250)
            await Timer(WORD_DELAY_PS, "ps")
            level ^= 1
            self.dut.word_clk.value = level

    # DATA

    def codes(self):
        dut = self.dut
        return Codes(
            vga_code=_value(dut.vga_code), att=_value(dut.att), ctle_code=_value(dut.ctle_code),
            mute=_value(dut.mute), h1_code=_value(dut.h1_code),
            trim_de=_value(dut.trim_de, True), trim_do=_value(dut.trim_do, True),
            trim_ee=_value(dut.trim_ee, True), trim_eo=_value(dut.trim_eo, True),
            dlev_code=_value(dut.dlev_code),
        )

    async def _drive(self):
        dut = self.dut
        while True:
            await FallingEdge(dut.clk_250)
            codes = self.codes()
            state = _value(dut.state)
            if state != self._state:
                self.entries[STATES[state]] += 1
                self.entry_codes[STATES[state]] = codes
                self._state = state
            railed = _value(dut.railed)
            self.railed_cycles += railed
            self._watch(state)
            if self.gain_codes is not None:
                self.gain_codes[(codes.vga_code, codes.att, codes.ctle_code)] += 1
            if self.trace is not None:
                row = codes.as_dict()
                row.update(cycle=self.cycle, state=state, railed=railed)
                self.trace.append(row)
            if self.zero_data:
                bits, err_e, err_o = [0] * 64, 0, 0
            else:
                bits, err_e, err_o = self.latches.cycle(codes)
            self._last_bits = [int(bit) for bit in bits]
            word = 0
            for position in reversed(range(len(bits))):
                word = (word << 1) | int(bits[position])
            dut.data.value = word
            dut.err_e.value = err_e
            dut.err_o.value = err_o
            self.cycle += 1

    def _watch(self, state):
        # Read before the next word is driven: `qualified` is then of the word driven a cycle ago.
        lock = _value(self.dut.prbs_lock)
        self.lock_cycles += lock
        self.lock_rises += lock and not self._lock
        self._lock = lock
        name = STATES[state]
        if name not in PATTERNS or self._last_bits is None:
            return
        qualified = _value(self.dut.qualified)
        for index, slot in enumerate(self.latches.error_slots):
            if qualified >> index & 1:
                self.qualified[name] += 1
                if tuple(self._last_bits[slot - 1: slot + 2]) != PATTERNS[name]:
                    self.misqualified[name] += 1

    async def cycles(self, count):
        for _ in range(count):
            await RisingEdge(self.dut.clk_250)

    async def run_until(self, states, limit):
        """Run until the state is one of `states`; return the cycles spent, or None at the limit."""
        start = self.cycle
        while self.cycle - start < limit:
            await RisingEdge(self.dut.clk_250)
            await ReadOnly()
            if _value(self.dut.state) in states:
                return self.cycle - start
        return None

    # REGISTERS

    async def write(self, *pairs):
        """Write (address, value) pairs in consecutive word_clk cycles."""
        dut = self.dut
        for address, value in pairs:
            await RisingEdge(dut.word_clk)
            await Timer(500, "ps")
            dut.reg_addr.value = address
            dut.reg_wdata.value = value
            dut.reg_we.value = 1
        await RisingEdge(dut.word_clk)
        await Timer(500, "ps")
        dut.reg_we.value = 0

    async def read(self, address):
        dut = self.dut
        await RisingEdge(dut.word_clk)
        await Timer(500, "ps")
        dut.reg_addr.value = address
        dut.reg_we.value = 0
        await RisingEdge(dut.word_clk)
        await Timer(500, "ps")
        return _value(dut.reg_rdata)

    def status(self):
        dut = self.dut
        return {
            "state": STATES[_value(dut.state)], "status": _value(dut.status),
            "cal_fail": _value(dut.cal_fail), "railed": _value(dut.railed), "ready": _value(dut.ready),
        }


def new_latches(link, seed, offsets_seed=None, offsets_mv=None, phase=0, error_slots=ERROR_SLOTS):
    """Model latches on PRBS7; `phase` is the sequence position of the first word's bit 0."""
    if offsets_mv is None and offsets_seed is not None:
        offsets_mv = draw_offsets_mv(offsets_seed)
    return Latches(link, source=Prbs7Source(phase), seed=seed, offsets_mv=offsets_mv, error_slots=error_slots)


def record(result):
    path = os.environ.get("LOGIC_RESULTS")
    if not path:
        raise BenchError("LOGIC_RESULTS is not set")
    with open(path, "a", encoding="ascii") as handle:
        handle.write(json.dumps(result) + "\n")
