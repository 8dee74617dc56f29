import cocotb

from cases import PARAMS, cold_start, flags_apart, new_loop, searched, state_of, steps
from loop import (CALIBRATE, CTRL, DIV, ENABLE, PERIOD, STATE_SEARCH, TRACK_EN, drift, nearest_bands,
                  plant_band_frequencies)

# N = 31 at the top of the range, and N = 27, where the slow corner's bands still reach the target after the ring
# has slowed to 0.81 of its frequency; a DIV write goes one lower
N_CODES = {31: 15, 27: 11}
# One trim step moves the ring by about 0.27 % and tracking takes a step every 64 cycles (2 us). A drift of
# 0.1 % a microsecond stays within what tracking follows.
DRIFT_RATE = 0.001
DRIFT_LIMIT = 600                   # microseconds of drift
TRIMS = {"high": 110, "top": 127, "bottom": 0}
OFF_CYCLES = 160
HOLD = 2e-6
TRACK_SETTLE = 6e-6                 # three tracking steps
# A restart runs the search of a cold start, so it is held to the cold start's 30 us of the datasheet.
RESTART_LIMIT = 30e-6
COUNT_START = 4                     # cycles of a trial before its count
# The counter's own resolution. A cold start's search counts within 0.2 edges of the settled ring at tt.
COUNT_ERROR = 1.0


class RestartWatch:
    """Whether a band search ran and whether cal_fail rose, from the logic's own state after a restart."""

    def __init__(self):
        self.searched = False
        self.failed = False

    def __call__(self, loop):
        if state_of(loop.out.rdata) == STATE_SEARCH:
            self.searched = True
        if int(loop.dut.dut.cal_fail.value):
            self.failed = True


async def settle_tracking(loop, limit=40e-6):
    """Runs until the trim has stayed put for three tracking steps, since tracking moves it after a cold start."""
    held, trim = 0, loop.out.trim
    for _ in range(steps(limit)):
        await loop.step()
        held = held + 1 if loop.out.trim == trim else 0
        trim = loop.out.trim
        if held >= steps(TRACK_SETTLE):
            return
    raise AssertionError(f"trim still moving {limit * 1e6:.0f} us after the cold start, at {trim}")


async def drift_to_trim(loop, trim):
    """Ring drifted slowly in lock until tracking has moved the trim to the given code; the scale reached."""
    slower = trim > loop.out.trim

    def ended(l):
        there = l.out.trim >= trim if slower else l.out.trim <= trim
        return there or not l.out.locked or l.out.lock_lost

    start = len(loop.history)
    trims, held = await drift(loop, -DRIFT_RATE if slower else DRIFT_RATE, ended, DRIFT_LIMIT)
    scale = loop.plant.scale_frequency
    assert held is not None, f"trim {loop.out.trim} after {DRIFT_LIMIT} us of drift to scale {scale:.3f}"
    await loop.run(steps(HOLD))

    assert all(out.locked for _, out, _ in loop.history[start:]) and not loop.out.lock_lost, \
        f"lock lost on the drift to trim {trim}, at trim {loop.out.trim} and scale {scale:.3f}"
    steps_taken = [b - a for a, b in zip(trims, trims[1:])]
    assert all(step >= 0 if slower else step <= 0 for step in steps_taken), \
        f"trim stepped against the drift: {trims}"
    return scale


def search_trials(history, start):
    """Band and ring frequency of every step of each trial of the first search from history index start on.
    A step runs on the outputs sampled at the end of the step before it."""
    trials = []
    for (_, out, _), (_, _, step) in zip(history[start:], history[start + 1:]):
        if state_of(out.rdata) != STATE_SEARCH:
            if trials:
                break
            continue
        if not trials or trials[-1][0] != out.band:
            trials.append((out.band, []))
        trials[-1][1].append(step.frequency)
    return trials


def count_errors(trials, settled, n_code):
    """Each trial's band and its count less the count of the settled ring at mid trim, in fdiv edges."""
    errors = []
    for band, frequencies in trials:
        counted = frequencies[COUNT_START:]
        assert counted, f"a trial of {len(frequencies)} cycles on band {band}"
        mean = sum(counted) / len(counted)
        errors.append((band, (mean - settled[band]) * 64 * PERIOD / (16 + n_code)))
    return errors


async def restart(loop, path, n_code):
    if path == "enable":
        loop.writes.append((CTRL, TRACK_EN))
        await loop.run(OFF_CYCLES)
        loop.writes.append((CTRL, ENABLE | TRACK_EN))
    elif path == "calibrate":
        loop.writes.append((CTRL, ENABLE | TRACK_EN | CALIBRATE))
    else:
        loop.writes.append((DIV, n_code - 1))
    return n_code - 1 if path == "div_write" else n_code


async def check_restart(dut, target, path, ndiv=31):
    """Cold start at ndiv with tracking and a drift to the target trim, then a restart by the path. The search
    must count the ring as it runs settled at mid trim and lock on the plant's nearest band, without cal_fail."""
    loop = await new_loop(dut)
    loop.watchers.append(flags_apart)
    await cold_start(loop, N_CODES[ndiv], track=True)
    await settle_tracking(loop)
    tracked = loop.out.trim
    scale = await drift_to_trim(loop, TRIMS[target])
    trim = loop.out.trim
    dut._log.info("trim %d from %d after tracking settled, reached at scale %.4f", trim, tracked, scale)

    # restart
    watch = RestartWatch()
    loop.watchers.append(watch)
    started = len(loop.history)
    n_code = await restart(loop, path, N_CODES[ndiv])
    start = loop.time
    count = await loop.run_until(lambda l: watch.failed or watch.searched and l.out.locked and l.out.n_code == n_code,
                                 steps(RESTART_LIMIT))
    elapsed = (loop.time - start) * 1e6
    band = loop.out.band
    settled = plant_band_frequencies(PARAMS, n_code, scale=scale)
    expected = nearest_bands(settled, n_code)
    outcome = "cal_fail" if watch.failed else "locked" if count is not None else "no lock"
    dut._log.info("%s from trim %d at scale %.4f: %s after %.2f us on band %d, the plant's nearest %s", path, trim,
                  scale, outcome, elapsed, band, expected)
    errors = count_errors(search_trials(loop.history, started), settled, n_code)
    dut._log.info("count less the settled ring's by trial: %s",
                  ", ".join(f"band {trial} {error:+.2f}" for trial, error in errors))

    assert searched(loop.history, started), f"no band search after the {path}"
    assert not watch.failed, \
        f"cal_fail {elapsed:.2f} us after the {path} on band {band}, the plant's nearest {expected}"
    assert count is not None, \
        f"no lock within {RESTART_LIMIT * 1e6:.0f} us of the {path}, band {band}, the plant's nearest {expected}"
    assert band in expected, f"band {band} locked {elapsed:.2f} us after the {path}, the plant's nearest {expected}"

    # hold
    locked_at = len(loop.history)
    await loop.run(steps(HOLD))
    assert all(out.locked for _, out, _ in loop.history[locked_at:]), "lock not held for 2 us"
    assert not loop.out.lock_lost, f"lock_lost set after the {path}"
    assert not loop.violations, loop.violations

    # counts
    assert len(errors) == 5, f"{len(errors)} trials in the search"
    trial, worst = max(errors, key=lambda item: abs(item[1]))
    assert abs(worst) <= COUNT_ERROR, \
        f"the search counted band {trial} {worst:+.2f} edges off the ring settled at mid trim, in 64 cycles"


# ENABLE CLEARED FOR 160 CYCLES
@cocotb.test()
async def enable_after_drift_to_high_trim(dut):
    await check_restart(dut, "high", "enable")


@cocotb.test()
async def enable_after_drift_to_top_trim(dut):
    await check_restart(dut, "top", "enable")


@cocotb.test()
async def enable_after_drift_to_bottom_trim(dut):
    await check_restart(dut, "bottom", "enable")


# CALIBRATE WRITTEN
@cocotb.test()
async def calibrate_after_drift_to_high_trim(dut):
    await check_restart(dut, "high", "calibrate")


@cocotb.test()
async def calibrate_after_drift_to_top_trim(dut):
    await check_restart(dut, "top", "calibrate")


@cocotb.test()
async def calibrate_after_drift_to_bottom_trim(dut):
    await check_restart(dut, "bottom", "calibrate")


# DIV WRITTEN FROM N = 31 TO 30
@cocotb.test()
async def div_write_after_drift_to_high_trim(dut):
    await check_restart(dut, "high", "div_write")


@cocotb.test()
async def div_write_after_drift_to_top_trim(dut):
    await check_restart(dut, "top", "div_write")


@cocotb.test()
async def div_write_after_drift_to_bottom_trim(dut):
    await check_restart(dut, "bottom", "div_write")


# AT N = 27
@cocotb.test()
async def enable_after_drift_to_high_trim_at_n27(dut):
    await check_restart(dut, "high", "enable", 27)


@cocotb.test()
async def enable_after_drift_to_top_trim_at_n27(dut):
    await check_restart(dut, "top", "enable", 27)


@cocotb.test()
async def calibrate_after_drift_to_high_trim_at_n27(dut):
    await check_restart(dut, "high", "calibrate", 27)


@cocotb.test()
async def calibrate_after_drift_to_top_trim_at_n27(dut):
    await check_restart(dut, "top", "calibrate", 27)


@cocotb.test()
async def div_write_after_drift_to_high_trim_at_n27(dut):
    await check_restart(dut, "high", "div_write", 27)


@cocotb.test()
async def div_write_after_drift_to_top_trim_at_n27(dut):
    await check_restart(dut, "top", "div_write", 27)
