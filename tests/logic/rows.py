import json
import os
from pathlib import Path

import cocotb

from loop import (CAL_FAIL, CTRL, DIV, ENABLE, FORCE_CODES, PERIOD, STANDBY, TRACK_EN, TRIM, Extremes, Loop,
                  LossCounter)

PARAMS = os.environ["LOGIC_PARAMS"]
FIGURES = Path(os.environ["LOGIC_ROWS"])
LOCK_LIMIT = 100e-6
STANDBY_TIME = 10e-3
RAMP_TIME = 1e-3
TEMPS = (-40.0, 125.0)
WINDOW = (0.45, 0.55)
WINDOW_MARGIN = 0.01               # V inside the tracking window


def steps(seconds):
    return int(round(seconds / PERIOD))


def record(name, value):
    figures = json.loads(FIGURES.read_text()) if FIGURES.exists() else {}
    figures[name] = value
    FIGURES.write_text(json.dumps(figures, indent=1, sort_keys=True))


def record_extremes(name, extremes):
    """Longest acquisition and longest phase_ok-low run in lock of one row, in reference cycles."""
    record(f"{name}_acquire_cycles", extremes.acquire_longest)
    record(f"{name}_phase_low_cycles", extremes.phase_low_longest)


async def lock_time(loop, limit=LOCK_LIMIT):
    """Seconds from the edge that took the last write to locked."""
    start = loop.time
    count = await loop.run_until(lambda l: l.out.locked, steps(limit))
    assert count is not None, f"no lock within {limit * 1e6:.0f} us"
    return loop.time - start


async def cold_start(dut, n_code, temp=27.0, track=False, history=False):
    loop = Loop(dut, PARAMS, temp=temp, history=history)
    loop.extremes = Extremes()
    loop.watchers.append(loop.extremes)
    await loop.start()
    await loop.write(DIV, n_code)
    loop.writes.append((CTRL, ENABLE | (TRACK_EN if track else 0)))
    await loop.step()
    return loop, await lock_time(loop)


async def cold_start_row(dut, n_code):
    loop, seconds = await cold_start(dut, n_code)
    await loop.run(steps(2e-6))
    dut._log.info("cold start N = %d: %.2f us", 16 + n_code, seconds * 1e6)
    record(f"cold_start_n{16 + n_code}_us", seconds * 1e6)
    record_extremes(f"cold_start_n{16 + n_code}", loop.extremes)


async def settled_vctrl(loop, trim):
    """vctrl in lock at a forced trim, or where the lock ended past a range threshold."""
    await loop.write(TRIM, trim)

    # a forced-code lock past a range threshold ends in fail, and a new enable relocks on the new trim
    if loop.status & CAL_FAIL:
        await loop.write(CTRL, FORCE_CODES)
        await loop.write(CTRL, ENABLE | FORCE_CODES)

    failed = await loop.run_until(lambda l: l.status & CAL_FAIL, steps(3e-6))
    if failed is None:
        count = await loop.run_until(lambda l: l.out.locked, steps(20e-6))
        assert count is not None, f"lost lock at forced trim {trim}"
        await loop.run_until(lambda l: l.status & CAL_FAIL, steps(1e-6))
    return loop.step_result.vctrl


async def relock_row(dut, n_code, edge):
    """Lock with a forced trim that holds vctrl just inside one tracking threshold, 10 ms of standby, exit."""
    loop, _ = await cold_start(dut, n_code)
    target = WINDOW[edge] * loop.vdd + (WINDOW_MARGIN if edge == 0 else -WINDOW_MARGIN)
    await loop.write(CTRL, ENABLE | FORCE_CODES)

    # vctrl falls as the trim rises
    low, high = 0, 127
    while high - low > 1:
        middle = (low + high) // 2
        if await settled_vctrl(loop, middle) > target:
            low = middle
        else:
            high = middle
    trim = low if edge == 0 else high
    vctrl = await settled_vctrl(loop, trim)
    assert abs(vctrl - WINDOW[edge] * loop.vdd) < 0.05 * loop.vdd, f"vctrl {vctrl:.3f} V at trim {trim}"

    await loop.write(CTRL, ENABLE | FORCE_CODES | STANDBY)
    await loop.run(4)
    assert loop.out.pd and not loop.out.cp_en
    loop.plant.advance(STANDBY_TIME, loop.controls, 0.0)
    loop.writes.append((CTRL, ENABLE | FORCE_CODES))
    loop.extremes.__init__()
    await loop.step()
    seconds = await lock_time(loop)
    await loop.run(steps(2e-6))
    name = f"relock_n{16 + n_code}_{('low', 'high')[edge]}"
    dut._log.info("%s: trim %d, vctrl %.3f V before standby, %.2f us", name, trim, vctrl, seconds * 1e6)
    record(f"{name}_us", seconds * 1e6)
    record_extremes(name, loop.extremes)


async def ramp_row(dut, n_code, start):
    """Calibrated at one end of the temperature range, ramped to the other in 1 ms and back, tracking on."""
    first, last = (TEMPS[0], TEMPS[1]) if start == 0 else (TEMPS[1], TEMPS[0])
    loop, _ = await cold_start(dut, n_code, temp=first, track=True)
    await loop.run(steps(2e-6))
    counter = LossCounter()
    counter.update(loop.out.locked)
    trims = {loop.out.trim}
    vctrl = [loop.step_result.vctrl] * 2
    total = steps(2 * RAMP_TIME)
    for index in range(total):
        share = index / steps(RAMP_TIME)
        share = share if share <= 1 else 2 - share
        loop.plant.temp = first + (last - first) * share
        await loop.step()
        counter.update(loop.out.locked)
        trims.add(loop.out.trim)
        vctrl = [min(vctrl[0], loop.step_result.vctrl), max(vctrl[1], loop.step_result.vctrl)]
    losses = counter.losses
    name = f"ramp_n{16 + n_code}_{('cold', 'hot')[start]}"
    dut._log.info("%s: %d losses, trim %d to %d, vctrl %.3f to %.3f V, trim %d at the end", name, losses,
                  min(trims), max(trims), vctrl[0], vctrl[1], loop.out.trim)
    record(f"{name}_losses", losses)
    record_extremes(name, loop.extremes)


@cocotb.test()
async def cold_start_n16(dut):
    await cold_start_row(dut, 0)


@cocotb.test()
async def cold_start_n31(dut):
    await cold_start_row(dut, 15)


@cocotb.test()
async def relock_n16_low(dut):
    await relock_row(dut, 0, 0)


@cocotb.test()
async def relock_n16_high(dut):
    await relock_row(dut, 0, 1)


@cocotb.test()
async def relock_n31_low(dut):
    await relock_row(dut, 15, 0)


@cocotb.test()
async def relock_n31_high(dut):
    await relock_row(dut, 15, 1)


@cocotb.test()
async def ramp_n16_cold(dut):
    await ramp_row(dut, 0, 0)


@cocotb.test()
async def ramp_n16_hot(dut):
    await ramp_row(dut, 0, 1)


@cocotb.test()
async def ramp_n31_cold(dut):
    await ramp_row(dut, 15, 0)


@cocotb.test()
async def ramp_n31_hot(dut):
    await ramp_row(dut, 15, 1)
