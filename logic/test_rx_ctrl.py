import cocotb

import logic
from logic import FAIL, READY, STATES, Bench, link_for, new_latches, record
from model.decide import first_postcursor, h1_code_for, summer_gain

CASES = (
    "long_200", "long_800", "long_1000", "short_200", "short_1000",
    "h1_from_both_gains", "retrain", "cal_fail", "registers",
)
TRAIN_LIMIT = 70000  # cycles; rx_ctrl's own time-outs end sooner
SETTLE_CYCLES = 2000  # more cycles watched after READY, so a late change shows
VGA_LOW, VGA_HIGH = 4, 60


# TRAINING

async def train(dut, channel, swing, seed, offsets_seed=None, offsets_mv=None, writes=()):
    link = link_for(channel, swing)
    bench = Bench(dut, new_latches(link, seed, offsets_seed, offsets_mv))
    await bench.start()

    # rx_ctrl calibrates from reset; settings written later take hold through a retrain
    if writes:
        await bench.write(*writes, (logic.REG_CONTROL, logic.CONTROL_RETRAIN))
    spent = await bench.run_until((READY, FAIL), TRAIN_LIMIT)
    return link, bench, spent


def trained(link, bench):
    """Final codes and what the model says about them."""
    codes = bench.codes()
    best = link.best_codes(dlev_code=codes.dlev_code)
    postcursor, main = first_postcursor(link, codes)
    return codes, best, h1_code_for(link, postcursor), main


def to_signed(value, bits=16):
    return value - (1 << bits) if value >> (bits - 1) else value


def outcome(bench, spent):
    status = bench.status()
    return {"state": status["state"], "status": status["status"], "cycles": spent if spent is not None else -1}


def finish(name, passed, figures):
    record({"case": name, "passed": bool(passed), "figures": figures})
    assert passed, f"{name}: {figures}"


# CHANNEL AND SWING CASES

async def channel_case(dut, name, channel, swing, seed):
    link, bench, spent = await train(dut, channel, swing, seed, offsets_seed=100 + seed)
    figures = outcome(bench, spent)
    passed = False
    if figures["state"] == "READY":
        await bench.cycles(SETTLE_CYCLES)
        codes, best, h1_model, main = trained(link, bench)
        await bench.write((logic.REG_PRBS_ERRORS, 0))
        await bench.cycles(SETTLE_CYCLES)
        figures.update(
            prbs_errors=await bench.read(logic.REG_PRBS_ERRORS),
            run_gain=to_signed(await bench.read(logic.REG_RUN_GAIN)),
            iso_gain=to_signed(await bench.read(logic.REG_ISO_GAIN)),
            vga=codes.vga_code, att=codes.att, ctle=codes.ctle_code, ctle_model=best["ctle"],
            h1=codes.h1_code, h1_model=h1_model, dlev=codes.dlev_code, main_mv=round(1e3 * main, 1),
            railed_cycles=bench.railed_cycles, state_after=bench.status()["state"],
        )
        passed = (figures["state_after"] == "READY" and bench.railed_cycles == 0
                  and abs(codes.ctle_code - best["ctle"]) <= 1 and abs(codes.h1_code - h1_model) <= 2)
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
            await bench.cycles(SETTLE_CYCLES)
            codes = bench.codes()
            figures[f"{label}_vga"] = codes.vga_code
            figures[f"{label}_att"] = codes.att
            figures[f"{label}_h1"] = codes.h1_code
            finals.append(codes.h1_code)
        bench.stop()
    passed = len(finals) == 2 and abs(finals[0] - finals[1]) <= 2
    finish("h1_from_both_gains", passed, figures)


# RETRAIN WITH DATA RUNNING

TRIMS = ("trim_de", "trim_do", "trim_ee", "trim_eo")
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
        figures.update(
            left_ready=left is not None, state_after=bench.status()["state"],
            first=[first[name] for name in TRIMS], second=[second[name] for name in TRIMS],
            retrain_cycles=again if again is not None else -1,
        )
        passed = (figures["state_after"] == "READY"
                  and all(abs(first[name] - second[name]) <= 1 for name in TRIMS))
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


@cocotb.test()
async def registers(dut):
    link = link_for("short", 800)
    bench = Bench(dut, new_latches(link, 9, offsets_seed=109))
    await bench.start()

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
        await bench.cycles(SETTLE_CYCLES)
        retrains = bench.entries["CAL"] - before
        figures.update(state_after=bench.status()["state"], retrain_cycles=again if again is not None else -1)
    figures["retrains"] = retrains
    passed = not missed and retrains == 1 and figures.get("state_after") == "READY"
    finish("registers", passed, figures)
