import re
from collections import Counter
from pathlib import Path

import cocotb
import numpy as np

import logic
from logic import FAIL, PATTERNS, READY, STATES, Bench, link_for, new_latches, record
from model.defaults import read as read_defaults
from model.decide import ERROR_SLOTS, LATCHES, Codes, first_postcursor, h1_code_for, summer_gain

CASES = (
    "long_200", "long_800", "long_1000", "short_200", "short_1000",
    "h1_from_both_gains", "retrain", "cal_fail", "registers",
    "zeros_from_reset", "signal_lost", "rotated_word", "lane_error_slots",
)
TRAIN_LIMIT = 70000  # cycles; rx_ctrl's own time-outs end sooner
WATCH_CYCLES = 2000  # more cycles watched after READY, so a late change shows
ZERO_CYCLES = 1000  # words of zeros, far beyond the four clean words that lock the checker
VGA_LOW, VGA_HIGH = 4, 60
TRIMS = ("trim_de", "trim_do", "trim_ee", "trim_eo")
TRIM_CODES = tuple(range(-32, 32))
ROTATION = 3  # sequence position of the first word's bit 0 in rotated_word
LANE_BENCH = Path(__file__).resolve().parents[1] / "lane" / "lane.tcl"


# TRAINING

async def train(dut, channel, swing, seed, offsets_seed=None, offsets_mv=None, writes=(), phase=0,
                error_slots=ERROR_SLOTS):
    link = link_for(channel, swing)
    bench = Bench(dut, new_latches(link, seed, offsets_seed, offsets_mv, phase, error_slots))
    await bench.start()

    # rx_ctrl calibrates from reset; settings written later take hold through a retrain
    if writes:
        await bench.write(*writes, (logic.REG_CONTROL, logic.CONTROL_RETRAIN))
    spent = await bench.run_until((READY, FAIL), TRAIN_LIMIT)
    return link, bench, spent


def h1_at(link, codes):
    """The model's h1 code for these codes' own gain and CTLE, and their main cursor in volts."""
    postcursor, main = first_postcursor(link, codes)
    return h1_code_for(link, postcursor), main


def main_v(link, vga, att, ctle):
    values, index, _ = link.cursors(vga, att, ctle)
    return float(values[index])


def main_step_v(link, codes):
    """Largest change of the main cursor for one VGA code either side, at the same att and CTLE."""
    main = main_v(link, codes.vga_code, codes.att, codes.ctle_code)
    return max(abs(main_v(link, code, codes.att, codes.ctle_code) - main)
               for code in (codes.vga_code - 1, codes.vga_code + 1) if 0 <= code <= 63)


def mean_main_v(link, gain_codes):
    """Main cursor averaged over the cycles of a window, from the codes counted in it."""
    cycles = sum(gain_codes.values())
    if cycles == 0:
        raise logic.BenchError("no cycles counted for the main cursor")
    return sum(count * main_v(link, *key) for key, count in gain_codes.items()) / cycles


def cancel_codes(latches):
    """Trim codes that bring each latch's threshold nearest zero at dlev 0 with the offsets drawn."""
    codes = {}
    for latch, name in zip(LATCHES, TRIMS):
        miss = [abs(latches.thresholds(Codes(dlev_code=0, **{name: code}))[latch]) for code in TRIM_CODES]
        codes[name] = TRIM_CODES[int(np.argmin(miss))]
    return codes


def trims_off(codes, cancel):
    return max(abs(getattr(codes, name) - cancel[name]) for name in TRIMS)


def to_signed(value, bits=16):
    return value - (1 << bits) if value >> (bits - 1) else value


def outcome(bench, spent):
    status = bench.status()
    return {"state": status["state"], "status": status["status"], "cycles": spent if spent is not None else -1}


def finish(name, passed, figures):
    record({"case": name, "passed": bool(passed), "figures": figures})
    assert passed, f"{name}: {figures}"


def patterns(bench):
    """Error samples used by the two AGC passes, and those whose bits were not the pass's pattern."""
    return ({name: bench.qualified[name] for name in PATTERNS},
            sum(bench.misqualified.values()))


# CHANNEL AND SWING CASES
# The sign-sign VGA loop wanders a code or two about the gain at which half the ones lie
# above the error latch's threshold, so the main cursor is averaged over the last watch
# window before it is held to one VGA step of the threshold at the final dlev code.

async def channel_case(dut, name, channel, swing, seed, phase=0, error_slots=ERROR_SLOTS):
    link, bench, spent = await train(dut, channel, swing, seed, offsets_seed=100 + seed, phase=phase,
                                     error_slots=error_slots)
    figures = outcome(bench, spent)
    used, misqualified = patterns(bench)
    figures.update(phase=phase, error_slots=list(bench.latches.error_slots), qualified=used,
                   misqualified=misqualified)
    passed = False
    if figures["state"] == "READY":
        await bench.cycles(WATCH_CYCLES)
        await bench.write((logic.REG_PRBS_ERRORS, 0))
        bench.gain_codes = Counter()
        await bench.cycles(WATCH_CYCLES)
        window = bench.gain_codes
        bench.gain_codes = None

        # the settled codes against the model
        codes = bench.codes()
        best = link.best_codes(dlev_code=codes.dlev_code)
        h1_model, _ = h1_at(link, codes)
        main = mean_main_v(link, window)
        target = link.agc_target_v(codes.dlev_code)
        step = main_step_v(link, codes)
        cancel = cancel_codes(bench.latches)

        # the checker
        status = await bench.read(logic.REG_STATUS)
        errors = await bench.read(logic.REG_PRBS_ERRORS)
        lock = int(bool(status & logic.STATUS_PRBS_LOCK))

        figures.update(
            prbs_lock=lock, prbs_errors=errors,
            run_gain=to_signed(await bench.read(logic.REG_RUN_GAIN)),
            iso_gain=to_signed(await bench.read(logic.REG_ISO_GAIN)),
            vga=codes.vga_code, att=codes.att, ctle=codes.ctle_code, ctle_model=best["ctle"],
            vga_window=[min(key[0] for key in window), max(key[0] for key in window)],
            h1=codes.h1_code, h1_model=h1_model, dlev=codes.dlev_code,
            main_mv=round(1e3 * main, 2), target_mv=round(1e3 * target, 2), step_mv=round(1e3 * step, 2),
            trims=[getattr(codes, trim) for trim in TRIMS], trims_cancel=[cancel[trim] for trim in TRIMS],
            railed_cycles=bench.railed_cycles, state_after=bench.status()["state"],
        )
        passed = (figures["state_after"] == "READY" and bench.railed_cycles == 0
                  and lock == 1 and errors == 0
                  and abs(main - target) <= step
                  and abs(codes.ctle_code - best["ctle"]) <= 1 and abs(codes.h1_code - h1_model) <= 2
                  and trims_off(codes, cancel) <= 1
                  and min(used.values()) > 0 and misqualified == 0)
    finish(name, passed, figures)


@cocotb.test()
async def long_200(dut):
    await channel_case(dut, "long_200", "long", 200, 1)


@cocotb.test()
async def long_800(dut):
    await channel_case(dut, "long_800", "long", 800, 2)


@cocotb.test()
async def long_1000(dut):
    await channel_case(dut, "long_1000", "long", 1000, 3)


@cocotb.test()
async def short_200(dut):
    await channel_case(dut, "short_200", "short", 200, 4)


@cocotb.test()
async def short_1000(dut):
    await channel_case(dut, "short_1000", "short", 1000, 5)


# H1 FROM BOTH ENDS OF THE GAIN

@cocotb.test()
async def h1_from_both_gains(dut):
    figures = {}
    finals = []
    for label, start in (("low", VGA_LOW), ("high", VGA_HIGH)):
        link, bench, spent = await train(dut, "long", 800, 6, offsets_seed=106,
                                         writes=((logic.REG_VGA_START, start),))
        result = outcome(bench, spent)
        figures[f"{label}_state"] = result["state"]
        figures[f"{label}_cycles"] = result["cycles"]
        if "AGC_RUN" in bench.entry_codes:
            figures[f"{label}_agc_start"] = bench.entry_codes["AGC_RUN"].vga_code
        if result["state"] == "READY":
            await bench.cycles(WATCH_CYCLES)
            codes = bench.codes()
            h1_model, _ = h1_at(link, codes)
            figures[f"{label}_vga"] = codes.vga_code
            figures[f"{label}_att"] = codes.att
            figures[f"{label}_h1"] = codes.h1_code
            figures[f"{label}_h1_model"] = h1_model
            finals.append((codes.h1_code, h1_model))
        bench.stop()
    passed = (len(finals) == 2 and abs(finals[0][0] - finals[1][0]) <= 2
              and all(abs(h1 - model) <= 2 for h1, model in finals))
    finish("h1_from_both_gains", passed, figures)


# RETRAIN WITH DATA RUNNING

NOT_READY = tuple(index for index in range(len(STATES)) if index != READY)


@cocotb.test()
async def retrain(dut):
    link, bench, spent = await train(dut, "long", 800, 7, offsets_seed=107)
    figures = outcome(bench, spent)
    passed = False
    if figures["state"] == "READY":
        first = bench.codes().as_dict()
        await bench.write((logic.REG_CONTROL, logic.CONTROL_RETRAIN))
        left = await bench.run_until(NOT_READY, 64)
        again = await bench.run_until((READY, FAIL), TRAIN_LIMIT) if left is not None else None
        second = bench.codes().as_dict()
        cancel = cancel_codes(bench.latches)
        figures.update(
            left_ready=left is not None, state_after=bench.status()["state"],
            first=[first[name] for name in TRIMS], second=[second[name] for name in TRIMS],
            cancel=[cancel[name] for name in TRIMS],
            retrain_cycles=again if again is not None else -1,
        )
        passed = (figures["state_after"] == "READY"
                  and all(abs(first[name] - second[name]) <= 1 for name in TRIMS)
                  and all(abs(first[name] - cancel[name]) <= 1 and abs(second[name] - cancel[name]) <= 1
                          for name in TRIMS))
    finish("retrain", passed, figures)


# CALIBRATION THAT CANNOT SUCCEED

@cocotb.test()
async def cal_fail(dut):
    link = link_for("long", 800)
    gain = summer_gain(link)
    reach_mv = max(abs(link.trim_v("data", code) - link.trim_v("data", 0)) for code in (-32, 31)) * 1e3 / gain
    offsets = {"de": 0.0, "do": 1.5 * reach_mv, "ee": 0.0, "eo": 0.0}
    _, bench, spent = await train(dut, "long", 800, 8, offsets_mv=offsets)
    status = bench.status()
    expected = logic.STATUS_TRIM_FAIL + 1  # the odd data latch
    figures = outcome(bench, spent)
    figures.update(offset_mv=round(offsets["do"], 1), reach_mv=round(reach_mv, 1),
                   cal_fail=status["cal_fail"], expected_status=expected)
    passed = status["state"] == "FAIL" and status["cal_fail"] == 1 and status["status"] == expected
    finish("cal_fail", passed, figures)


# REGISTER WRITES

NEW_VALUES = (
    (logic.REG_DLEV_TARGET, 50), (logic.REG_VGA_START, 0x0128), (logic.REG_JUMPS, (30 << 8) | 14),
    (logic.REG_CTLE_MIDDLE, 5), (logic.REG_STEPS, (6 << 8) | 3), (logic.REG_PASS_LOG2, 10),
    (logic.REG_AGC_CYCLES, 2000), (logic.REG_DFE_CYCLES, 3000),
) + tuple(zip(logic.REG_PICK, (5, 17, 29, 41, 53, 65, 81))) + tuple(zip(logic.REG_TIMEOUT, (200, 300, 301, 2, 150, 151)))


def package_registers(values):
    """Register reset values by address, from the package of defaults."""
    registers = {
        logic.REG_DLEV_TARGET: values["DLEV_TARGET"],
        logic.REG_VGA_START: values["ATT_START"] << 8 | values["VGA_START"],
        logic.REG_JUMPS: values["JUMP_TO_ATT1"] << 8 | values["JUMP_TO_ATT0"],
        logic.REG_CTLE_MIDDLE: values["CTLE_MIDDLE"],
        logic.REG_STEPS: values["H1_STEP"] << 8 | values["VGA_STEP"],
        logic.REG_PASS_LOG2: values["PASS_LOG2"],
        logic.REG_AGC_CYCLES: values["AGC_CYCLES"],
        logic.REG_DFE_CYCLES: values["DFE_CYCLES"],
        logic.REG_BACK_OFF: values["TARGET_MIN"] << 8 | values["BACK_OFF_STEP"],
        logic.REG_BACK_OFF_LIMITS: values["BACK_OFF_LIMIT"] << 8 | values["TARGET_MAX"],
        logic.REG_ATT: values["ATT_FLOOR"] << 8 | values["ATT_STEP"],
    }
    for index, address in enumerate(logic.REG_PICK):
        registers[address] = values[f"PICK_THRESHOLD_{index}"] & 0xFFFF
    for index, address in enumerate(logic.REG_TIMEOUT):
        registers[address] = values[f"TIMEOUT_{index}"]
    return registers


@cocotb.test()
async def registers(dut):
    link = link_for("short", 800)
    bench = Bench(dut, new_latches(link, 9, offsets_seed=109))
    await bench.start()

    # reset values as the package gives them
    package = read_defaults()
    codes = bench.codes()
    wrong_defaults = [name for name, got, want in (
        ("vga_code", codes.vga_code, package["VGA_START"]), ("att", codes.att, package["ATT_START"]),
        ("ctle_code", codes.ctle_code, package["CTLE_MIDDLE"])) if got != want]
    for address, value in package_registers(package).items():
        if await bench.read(address) != value:
            wrong_defaults.append(f"0x{address:02x}")

    # writes in consecutive word_clk cycles each land
    defaults = [(address, await bench.read(address)) for address, _ in NEW_VALUES]
    await bench.write(*NEW_VALUES)
    read_back = [await bench.read(address) for address, _ in NEW_VALUES]
    missed = [f"0x{address:02x}" for (address, value), got in zip(NEW_VALUES, read_back) if got != value]
    await bench.write(*defaults, (logic.REG_CONTROL, logic.CONTROL_RETRAIN))
    restored = [await bench.read(address) for address, _ in defaults]
    missed += [f"0x{address:02x}" for (address, value), got in zip(defaults, restored) if got != value]
    spent = await bench.run_until((READY, FAIL), TRAIN_LIMIT)
    figures = outcome(bench, spent)
    figures["missed_writes"] = missed

    # one retrain write, one retrain
    retrains = -1
    if figures["state"] == "READY":
        before = bench.entries["CAL"]
        await bench.write((logic.REG_CONTROL, logic.CONTROL_RETRAIN))
        left = await bench.run_until(NOT_READY, 64)
        again = await bench.run_until((READY, FAIL), TRAIN_LIMIT) if left is not None else None
        await bench.cycles(WATCH_CYCLES)
        retrains = bench.entries["CAL"] - before
        figures.update(state_after=bench.status()["state"], retrain_cycles=again if again is not None else -1)
    figures["retrains"] = retrains
    figures["wrong_defaults"] = wrong_defaults
    passed = not missed and not wrong_defaults and retrains == 1 and figures.get("state_after") == "READY"
    finish("registers", passed, figures)


# PRBS7 CHECKER ON A DEAD LANE
# PRBS7 never holds more than six zeros in a row, so a word of zeros is never clean.

async def checker_state(bench):
    status = await bench.read(logic.REG_STATUS)
    return int(bool(status & logic.STATUS_PRBS_LOCK)), await bench.read(logic.REG_PRBS_ERRORS)


@cocotb.test()
async def zeros_from_reset(dut):
    bench = Bench(dut, new_latches(link_for("long", 800), 12, offsets_seed=112))
    bench.zero_data = True
    await bench.start()
    await bench.cycles(ZERO_CYCLES)
    lock, errors = await checker_state(bench)
    figures = {"cycles": ZERO_CYCLES, "lock_cycles": bench.lock_cycles, "prbs_lock": lock, "prbs_errors": errors}
    passed = bench.lock_cycles == 0 and lock == 0
    finish("zeros_from_reset", passed, figures)


@cocotb.test()
async def signal_lost(dut):
    link, bench, spent = await train(dut, "long", 800, 13, offsets_seed=113)
    figures = outcome(bench, spent)
    passed = False
    if figures["state"] == "READY":
        await bench.cycles(WATCH_CYCLES)
        await bench.write((logic.REG_PRBS_ERRORS, 0))
        await bench.cycles(64)
        lock_before, errors_before = await checker_state(bench)
        rises = bench.lock_rises

        bench.zero_data = True
        await bench.cycles(ZERO_CYCLES)
        lock_after, errors_after = await checker_state(bench)
        figures.update(lock_before=lock_before, errors_before=errors_before, lock_after=lock_after,
                       errors_after=errors_after, relocks=bench.lock_rises - rises)
        passed = (lock_before == 1 and errors_before == 0 and lock_after == 0
                  and errors_after > errors_before and figures["relocks"] == 0)
    finish("signal_lost", passed, figures)


# A WORD THAT STARTS AT ANOTHER BIT OF THE SEQUENCE
# Same noise and offsets as long_800. The error bits still pair with word slots 6 and 7, which
# now carry other bits of the sequence.

@cocotb.test()
async def rotated_word(dut):
    await channel_case(dut, "rotated_word", "long", 800, 2, phase=ROTATION)


# ERROR BITS WHERE THE LANE DELIVERS THEM
# The transistor lane checks err_e and err_o against the data bits of two demux branches
# (error_pairs in lane/lane.tcl). rx_err lands each error bit beside q0 of the tree, and
# data[8j + b] is q_j of branch b, so the branch number is the word slot. This case takes the
# slots from there rather than from the model, with the rules of the channel cases and seeds
# of its own.

def error_slots_of_lane(path=LANE_BENCH):
    path = Path(path)
    if not path.is_file():
        raise logic.BenchError(f"{path}: missing")
    match = re.search(r"^set error_pairs err_e=(\d+),err_o=(\d+)$", path.read_text(), re.MULTILINE)
    if match is None:
        raise logic.BenchError(f"{path}: no 'set error_pairs err_e=N,err_o=N' line")
    return int(match.group(1)), int(match.group(2))


@cocotb.test()
async def lane_error_slots(dut):
    await channel_case(dut, "lane_error_slots", "long", 800, 10, error_slots=error_slots_of_lane())
