"""Cases of the calibration logic bench"""

import copy
import json
import os
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import ClockCycles, FallingEdge, ReadOnly, RisingEdge, Timer
from cocotb.types import Logic
from cocotb.utils import get_sim_time

from .model import (BOTTOM_CODE, CLOCKS_TO_DONE, MIDSCALE, TOP_CODE, Comparator, ConstantComparator, ForcedComparator,
                    full_range_mv, load_params, physics_error, reference_search, residual_mv, tolerance_mv)

PERIOD_NS = 2
OUTPUT_BITS = [f"code[{bit}]" for bit in range(6)] + ["swap", "cal_done"]
REGISTERS = ("cal_en_last", "step", "code_stored", "pass_a", "swap", "cal_done")


def params():
    return load_params(os.environ["CALBENCH_PARAMS"])


def seed(number):
    return int(os.environ.get("CALBENCH_SEED", "1")) * 1000 + number


def unknown_bits(dut):
    """Names of the output bits that are not 0 or 1."""
    levels = str(dut.code.value)[::-1] + str(dut.swap.value) + str(dut.cal_done.value)
    return [name for name, level in zip(OUTPUT_BITS, levels) if level not in "01"]


class Bench:
    def __init__(self, dut):
        self.dut = dut
        self.comparator = None

    async def start(self):
        self.dut.rst_n.value = 0
        self.dut.cal_en.value = 0
        self.dut.comp.value = Logic("X")
        Clock(self.dut.clk, PERIOD_NS, unit="ns").start()
        cocotb.start_soon(self.drive_comparator())
        await Timer(PERIOD_NS / 4, unit="ns")

    async def drive_comparator(self):
        # Decide while clk is low, from the code set at the last rising edge
        while True:
            await FallingEdge(self.dut.clk)
            if self.comparator is None or unknown_bits(self.dut):
                self.dut.comp.value = Logic("X")
                continue
            code = self.dut.code.value.to_unsigned()
            swap = int(self.dut.swap.value)
            self.dut.comp.value = int(self.comparator.decide(code, swap))

    def outputs(self):
        unknown = unknown_bits(self.dut)
        assert not unknown, f"unknown outputs {unknown} at {get_sim_time('ns'):.1f} ns"
        return self.dut.code.value.to_unsigned(), int(self.dut.swap.value), int(self.dut.cal_done.value)

    async def reset(self, clocks=3):
        self.dut.rst_n.value = 0
        self.dut.cal_en.value = 0
        await ClockCycles(self.dut.clk, clocks)
        await FallingEdge(self.dut.clk)
        self.dut.rst_n.value = 1

    async def hold(self, clocks):
        """Outputs after each of the next rising edges."""
        seen = []
        for _ in range(clocks):
            await RisingEdge(self.dut.clk)
            await ReadOnly()
            seen.append(self.outputs())
        await FallingEdge(self.dut.clk)
        return seen

    async def search(self, comparator, clocks=CLOCKS_TO_DONE + 10, stop_after=None, lower=True):
        """Raise cal_en now and follow the search until cal_done, or until stop_after clocks, where cal_en falls
        unless lower is false.

        Returns the outputs after each rising edge from the one that samples cal_en, and the reference
        search from the comparator's state at that edge.
        """
        self.comparator = comparator
        self.dut.cal_en.value = 1
        await RisingEdge(self.dut.clk)
        expected, passes = reference_search(copy.deepcopy(comparator))
        observed = []
        while len(observed) < clocks:
            await ReadOnly()
            observed.append(self.outputs())
            if observed[-1][2] or len(observed) == stop_after:
                break
            await RisingEdge(self.dut.clk)
        await FallingEdge(self.dut.clk)
        if stop_after is not None and lower:
            self.dut.cal_en.value = 0
        return observed, expected, passes

    async def finish(self, clocks=2):
        """Lower cal_en for a few clocks after a search."""
        self.dut.cal_en.value = 0
        await ClockCycles(self.dut.clk, clocks, rising=False)


def clocks_to_done(observed):
    return next((index + 1 for index, (_, _, done) in enumerate(observed) if done), None)


def check_search(observed, expected, label):
    clocks = clocks_to_done(observed)
    assert clocks == CLOCKS_TO_DONE, f"{label}: cal_done came {clocks} clocks after enable, not {CLOCKS_TO_DONE}"
    wrong = [f"clock {index + 1}: (code, swap, cal_done) {seen}, reference {wanted}"
             for index, (seen, wanted) in enumerate(zip(observed, expected)) if seen != wanted]
    assert not wrong, f"{label}: the search left the reference at " + "; ".join(wrong[:4])
    return observed[-1][0]


def check_physics(model, offset_mv, code, label):
    error = physics_error(model, offset_mv, code)
    assert error is None, f"{label}: {error}"


async def calibrate(bench, model, offset_mv, number, label):
    comparator = Comparator(model, offset_mv, seed(number))
    observed, expected, _ = await bench.search(comparator)
    code = check_search(observed, expected, label)
    check_physics(model, offset_mv, code, label)
    bench.dut._log.info("%s: code %d leaves %+.2f mV", label, code, residual_mv(model, offset_mv, code))
    await bench.finish()
    return code


# Reset

@cocotb.test()
async def reset_leaves_no_unknown_output(dut):
    """Every output bit known during reset, after it, and through a search, with comp unknown until release."""
    model = params()
    bench = Bench(dut)
    unknown = set()

    def look():
        unknown.update(unknown_bits(dut))

    try:
        # look during reset
        await bench.start()
        look()
        for _ in range(4):
            await RisingEdge(dut.clk)
            await ReadOnly()
            look()
            await FallingEdge(dut.clk)
            look()

        # release with comp still unknown
        dut.rst_n.value = 1
        for _ in range(4):
            await RisingEdge(dut.clk)
            await ReadOnly()
            look()
        await FallingEdge(dut.clk)

        # look through a search and after it
        bench.comparator = Comparator(model, model["offset_mv"], seed(1))
        dut.cal_en.value = 1
        for _ in range(CLOCKS_TO_DONE + 4):
            await RisingEdge(dut.clk)
            await ReadOnly()
            look()
    finally:
        report = Path(os.environ["CALBENCH_REPORT"])
        report.write_text(json.dumps({"unknown_outputs": len(unknown), "bits": sorted(unknown)}) + "\n")

    assert not unknown, f"outputs unknown during or after reset: {sorted(unknown)}"


@cocotb.test()
async def reset_holds_every_register_at_zero(dut):
    bench = Bench(dut)
    await bench.start()
    for _ in range(3):
        await RisingEdge(dut.clk)
        await ReadOnly()
        levels = {name: str(getattr(dut, name).value) for name in REGISTERS}
        nonzero = {name: level for name, level in levels.items() if set(level) != {"0"}}
        assert not nonzero, f"registers not 0 under reset: {nonzero}"
        assert bench.outputs() == (MIDSCALE, 0, 0), f"reset outputs {bench.outputs()}, not code 32, swap low, cal_done low"


@cocotb.test()
async def cal_en_at_any_clock_phase_starts_from_code_32(dut):
    model = params()
    bench = Bench(dut)
    await bench.start()
    for number, phase in enumerate((0.1, 0.25, 0.5, 0.75, 0.95)):
        label = f"cal_en raised {phase:.2f} of a clock after the edge"
        await bench.reset()

        # hold the reset state before the first search
        for outputs in await bench.hold(3):
            assert outputs == (MIDSCALE, 0, 0), f"{label}: {outputs} before the first search"

        await RisingEdge(dut.clk)
        await Timer(phase * PERIOD_NS, unit="ns")
        observed, expected, _ = await bench.search(Comparator(model, model["offset_mv"], seed(10 + number)))
        assert observed[0] == (MIDSCALE, 0, 0), f"{label}: first clock gave {observed[0]}"
        check_search(observed, expected, label)
        await bench.finish()


# Offsets of either sign

def offsets_within(model):
    """Offsets up to the span, the last at its nominal end, where one pass can saturate."""
    full = full_range_mv(model)
    assert full > 0, f"the comparator offset of {model['comparator_offset_mv']} mV leaves the DAC no range"
    return [fraction * full for fraction in (0.3, 0.6, 0.9)] + [model["dac_span_mv"]]


def offsets_beyond(model):
    reach = max(model["dac_span_mv"], MIDSCALE * model["dac_step_mv"]) + tolerance_mv(model)
    return [1.25 * reach, 2 * reach]


@cocotb.test()
async def positive_offsets_end_below_32(dut):
    model = params()
    bench = Bench(dut)
    await bench.start()
    await bench.reset()
    for number, offset in enumerate(offsets_within(model)):
        code = await calibrate(bench, model, offset, 20 + number, f"offset {offset:+.1f} mV")
        assert code < MIDSCALE, f"offset {offset:+.1f} mV ended at code {code}, not below 32"


@cocotb.test()
async def negative_offsets_end_above_32(dut):
    model = params()
    bench = Bench(dut)
    await bench.start()
    await bench.reset()
    for number, offset in enumerate(offsets_within(model)):
        code = await calibrate(bench, model, -offset, 30 + number, f"offset {-offset:+.1f} mV")
        assert code > MIDSCALE, f"offset {-offset:+.1f} mV ended at code {code}, not above 32"


@cocotb.test()
async def fitted_offset_is_nulled(dut):
    model = params()
    bench = Bench(dut)
    await bench.start()
    await bench.reset()
    await calibrate(bench, model, model["offset_mv"], 40, f"fitted offset {model['offset_mv']:+.1f} mV")


@cocotb.test()
async def positive_offset_beyond_span_saturates_at_1(dut):
    model = params()
    bench = Bench(dut)
    await bench.start()
    await bench.reset()
    for number, offset in enumerate(offsets_beyond(model)):
        code = await calibrate(bench, model, offset, 50 + number, f"offset {offset:+.1f} mV")
        assert code == BOTTOM_CODE, f"offset {offset:+.1f} mV ended at code {code}, not {BOTTOM_CODE}"


@cocotb.test()
async def negative_offset_beyond_span_saturates_at_63(dut):
    model = params()
    bench = Bench(dut)
    await bench.start()
    await bench.reset()
    for number, offset in enumerate(offsets_beyond(model)):
        code = await calibrate(bench, model, -offset, 60 + number, f"offset {-offset:+.1f} mV")
        assert code == TOP_CODE, f"offset {-offset:+.1f} mV ended at code {code}, not 63"


# Keep rule of both passes

KEPT_ON_LOW = [(32, 0, 0), (48, 0, 0), (48, 0, 0), (56, 0, 0), (56, 0, 0), (60, 0, 0), (60, 0, 0), (62, 0, 0),
               (62, 0, 0), (32, 1, 0), (32, 1, 0), (16, 1, 0), (16, 1, 0), (8, 1, 0), (8, 1, 0), (4, 1, 0),
               (4, 1, 0), (2, 1, 0), (2, 1, 0), (32, 0, 1)]
KEPT_ON_HIGH = [(32, 0, 0), (16, 0, 0), (16, 0, 0), (8, 0, 0), (8, 0, 0), (4, 0, 0), (4, 0, 0), (2, 0, 0),
                (2, 0, 0), (32, 1, 0), (32, 1, 0), (48, 1, 0), (48, 1, 0), (56, 1, 0), (56, 1, 0), (60, 1, 0),
                (60, 1, 0), (62, 1, 0), (62, 1, 0), (32, 0, 1)]


@cocotb.test()
async def comp_low_keeps_every_bit_of_pass_a_and_none_of_pass_b(dut):
    bench = Bench(dut)
    await bench.start()
    await bench.reset()
    observed, expected, passes = await bench.search(ConstantComparator(0))
    assert expected == KEPT_ON_LOW and passes == (63, 1), "the reference search disagrees with the keep rule"
    check_search(observed, KEPT_ON_LOW, "comp always low")


@cocotb.test()
async def comp_high_keeps_no_bit_of_pass_a_and_every_bit_of_pass_b(dut):
    bench = Bench(dut)
    await bench.start()
    await bench.reset()
    observed, expected, passes = await bench.search(ConstantComparator(1))
    assert expected == KEPT_ON_HIGH and passes == (1, 63), "the reference search disagrees with the keep rule"
    check_search(observed, KEPT_ON_HIGH, "comp always high")


# Rounded mean of two odd pass results

async def check_mean(dut, pass_a, pass_b, mean):
    bench = Bench(dut)
    await bench.start()
    await bench.reset()
    label = f"passes A {pass_a} and B {pass_b}"
    observed, expected, passes = await bench.search(ForcedComparator(pass_a, pass_b))
    assert passes == (pass_a, pass_b), f"{label}: forced decisions gave passes {passes}"
    assert str(dut.pass_a.value) == f"{pass_a:06b}", f"{label}: pass_a register holds {dut.pass_a.value}"
    code = check_search(observed, expected, label)
    assert code == mean, f"{label}: code {code}, not {mean}"


@cocotb.test()
async def mean_of_63_and_63_is_63(dut):
    await check_mean(dut, 63, 63, 63)


@cocotb.test()
async def mean_of_1_and_1_is_1(dut):
    await check_mean(dut, 1, 1, 1)


@cocotb.test()
async def mean_of_41_and_43_is_42(dut):
    await check_mean(dut, 41, 43, 42)


@cocotb.test()
async def mean_of_1_and_63_is_32(dut):
    await check_mean(dut, 1, 63, 32)


# Lowering and raising cal_en

@cocotb.test()
async def cal_en_low_after_done_holds_code(dut):
    model = params()
    bench = Bench(dut)
    await bench.start()
    await bench.reset()
    offset = 0.5 * model["dac_span_mv"]
    observed, expected, _ = await bench.search(Comparator(model, offset, seed(70)))
    code = check_search(observed, expected, "search before cal_en falls")

    # lower cal_en one clock after cal_done
    await RisingEdge(dut.clk)
    await FallingEdge(dut.clk)
    dut.cal_en.value = 0
    for clock, outputs in enumerate(await bench.hold(12)):
        assert outputs == (code, 0, 1), f"clock {clock + 1} after cal_en fell: {outputs}, not code {code} held with cal_done"


@cocotb.test()
async def cal_en_low_during_search_abandons_it(dut):
    model = params()
    bench = Bench(dut)
    await bench.start()
    await bench.reset()
    offset = -0.4 * model["dac_span_mv"]
    await calibrate(bench, model, offset, 80, "search before the abandoned ones")

    # lower cal_en in pass A, then in pass B
    for number, stop_after in enumerate((5, 14)):
        label = f"cal_en lowered after clock {stop_after}"
        observed, expected, _ = await bench.search(Comparator(model, offset, seed(81 + number)), stop_after=stop_after)
        assert observed == expected[:stop_after], f"{label}: search gave {observed}, reference {expected[:stop_after]}"
        partial = observed[-1][0]
        for clock, outputs in enumerate(await bench.hold(12)):
            assert outputs == (partial, 0, 0), \
                f"{label}: {outputs} {clock + 1} clocks later, not the partial code {partial} with swap and cal_done low"


@cocotb.test()
async def cal_en_raised_again_searches_from_32(dut):
    model = params()
    bench = Bench(dut)
    await bench.start()
    await bench.reset()
    offset = 0.5 * model["dac_span_mv"]
    first = await calibrate(bench, model, offset, 90, "first search")
    observed, expected, _ = await bench.search(Comparator(model, -offset, seed(91)))
    assert observed[0] == (MIDSCALE, 0, 0), f"second search began at {observed[0]}, not code 32 with cal_done low"
    second = check_search(observed, expected, "second search")
    check_physics(model, -offset, second, "second search")
    assert first < MIDSCALE < second, f"searches of opposite offsets gave codes {first} and {second}"


@cocotb.test()
async def cal_done_comes_20_clocks_after_enable(dut):
    model = params()
    bench = Bench(dut)
    await bench.start()
    await bench.reset()
    observed, _, _ = await bench.search(Comparator(model, model["offset_mv"], seed(100)))
    assert [done for _, _, done in observed] == [0] * (CLOCKS_TO_DONE - 1) + [1], \
        f"cal_done over the clocks after enable: {[done for _, _, done in observed]}"


# Reset during a search

async def reset_mid_search(bench, model):
    await bench.search(Comparator(model, model["offset_mv"], seed(110)), stop_after=7, lower=False)
    await Timer(PERIOD_NS / 4, unit="ns")
    bench.dut.rst_n.value = 0
    await Timer(PERIOD_NS / 10, unit="ns")
    assert bench.outputs() == (MIDSCALE, 0, 0), f"outputs {bench.outputs()} just after rst_n fell mid-search"
    for outputs in await bench.hold(3):
        assert outputs == (MIDSCALE, 0, 0), f"outputs {outputs} while rst_n is low"


@cocotb.test()
async def reset_during_search_returns_to_code_32(dut):
    model = params()
    bench = Bench(dut)
    await bench.start()
    await bench.reset()
    await reset_mid_search(bench, model)

    # release with cal_en low, then search again
    dut.cal_en.value = 0
    dut.rst_n.value = 1
    for outputs in await bench.hold(4):
        assert outputs == (MIDSCALE, 0, 0), f"outputs {outputs} after release with cal_en low"
    await calibrate(bench, model, model["offset_mv"], 111, "search after the reset")


@cocotb.test()
async def cal_en_held_through_reset_searches_after_release(dut):
    model = params()
    bench = Bench(dut)
    await bench.start()
    await bench.reset()
    await reset_mid_search(bench, model)

    # release with cal_en still high
    comparator = Comparator(model, model["offset_mv"], seed(112))
    bench.comparator = comparator
    dut.rst_n.value = 1
    observed, expected, _ = await bench.search(comparator)
    check_search(observed, expected, "search after release")


# Decisions at the comparator's threshold

@cocotb.test()
async def decisions_at_threshold_stay_within_tolerance(dut):
    model = params()
    bench = Bench(dut)
    await bench.start()
    await bench.reset()

    # put the first decision of pass A, then of pass B, on the threshold
    for name, offset, clock in (("A", model["comparator_offset_mv"], 2), ("B", -model["comparator_offset_mv"], 12)):
        decisions = set()
        for number in range(16):
            label = f"pass {name} at threshold, search {number + 1}"
            comparator = Comparator(model, offset, seed(120 + number + (20 if name == "B" else 0)))
            observed, expected, _ = await bench.search(comparator)
            code = check_search(observed, expected, label)
            check_physics(model, offset, code, label)
            decisions.add(observed[clock - 1][0])
            await bench.finish()
        if model["comparator_noise_mv"] > 0:
            assert decisions == {16, 48}, f"pass {name}: the noise never changed the first decision ({decisions})"
        dut._log.info("pass %s at threshold: first trial went to codes %s", name, sorted(decisions))
