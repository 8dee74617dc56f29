import os

import cocotb

from loop import (BAND, CAL_FAIL, CTRL, DIV, ENABLE, FORCE_CODES, LOCK_LOST, PERIOD, PUMP, REF_LOST, STANDBY,
                  STATE_SEARCH, STATUS, TRACK_EN, TRIM, TRIM_END, CALIBRATE, Loop, nearest_bands,
                  plant_band_frequencies)

PARAMS = os.environ["LOGIC_PARAMS"]
BIAS_SETTLE = 1.0e-6                # the bias settles within about 1 us of bias_pd falling
SETTLE_AFTER_BIAS = 400e-9


def steps(seconds):
    return int(round(seconds / PERIOD))


def state_of(status):
    return status >> 5


async def new_loop(dut, temp=27.0):
    loop = Loop(dut, PARAMS, temp=temp)
    await loop.start()
    return loop


async def cold_start(loop, n_code, track=False, limit=40e-6):
    await loop.write(DIV, n_code)
    await loop.write(CTRL, ENABLE | (TRACK_EN if track else 0))
    start = loop.time
    count = await loop.run_until(lambda l: l.out.locked, steps(limit))
    assert count is not None, f"no lock within {limit * 1e6:.0f} us of enable at N = {16 + n_code}"
    return loop.time - start


def check_start_up(loop, enabled_at):
    """Bias first, then settle and preset held for 400 ns past the bias, with no fdiv edge before the count."""
    bias_on = settle_off = None
    for time, out, step in loop.history:
        if time < enabled_at:
            continue
        if bias_on is None and not out.bias_pd:
            bias_on = time
        if bias_on is not None and settle_off is None:
            if out.settle:
                assert out.preset_mid, f"{time * 1e6:.3f} us: settle without the preset"
                assert out.pd or not out.div_rst_n or not step.fdiv_edges, \
                    f"{time * 1e6:.3f} us: fdiv counted during settle"
            else:
                settle_off = time
    assert bias_on is not None and bias_on - enabled_at < 3 * PERIOD, "bias_pd did not fall on enable"
    assert settle_off is not None, "settle never released"
    held = settle_off - bias_on
    assert held >= BIAS_SETTLE + SETTLE_AFTER_BIAS, f"settle held {held * 1e9:.0f} ns from the bias start"


async def check_cold_start(dut, n_code):
    loop = await new_loop(dut)
    enabled_at = loop.time + 2 * PERIOD
    lock_time = await cold_start(loop, n_code)
    dut._log.info("N = %d: locked %.2f us after enable, band %d", 16 + n_code, lock_time * 1e6, loop.out.band)
    check_start_up(loop, enabled_at)
    expected = nearest_bands(plant_band_frequencies(PARAMS, n_code), n_code)
    assert loop.out.band in expected, f"band {loop.out.band}, the plant's nearest {expected}"
    await loop.run(steps(2e-6))
    assert loop.out.locked and not loop.out.lock_lost, "lock not held for 2 us"
    assert not loop.violations, loop.violations


@cocotb.test()
async def registers(dut):
    """Write and read back every register; forced codes, self-clearing calibrate."""
    loop = await new_loop(dut)
    await loop.write(DIV, 0x0B)
    await loop.write(PUMP, 0x02)
    await loop.write(CTRL, TRACK_EN | STANDBY)
    assert await loop.read(DIV) == 0x0B
    assert await loop.read(PUMP) == 0x02
    assert await loop.read(CTRL) == TRACK_EN | STANDBY
    assert loop.out.n_code == 0x0B and loop.out.icp == 2

    band, trim = await loop.read(BAND), await loop.read(TRIM)
    await loop.write(BAND, band ^ 0x5)
    await loop.write(TRIM, trim ^ 0x2A)
    assert await loop.read(BAND) == band and await loop.read(TRIM) == trim, "codes written without force_codes"

    await loop.write(CTRL, FORCE_CODES)
    await loop.write(BAND, 0x0D)
    await loop.write(TRIM, 0x33)
    assert await loop.read(BAND) == 0x0D and loop.out.band == 0x0D
    assert await loop.read(TRIM) == 0x33 and loop.out.trim == 0x33

    await loop.write(CTRL, FORCE_CODES | CALIBRATE)
    assert await loop.read(CTRL) == FORCE_CODES, "calibrate did not clear itself"
    assert state_of(await loop.read(STATUS)) == 0, "calibrate acted while disabled"
    assert await loop.read(7) == 0
    assert loop.out.bias_pd and loop.out.pd and not loop.out.cp_en


@cocotb.test()
async def cold_start_n16(dut):
    """Cold start at N = 16: lock with the plant's nearest band."""
    await check_cold_start(dut, 0)


@cocotb.test()
async def cold_start_n31(dut):
    """Cold start at N = 31: lock with the plant's nearest band."""
    await check_cold_start(dut, 15)


@cocotb.test()
async def search_fails(dut):
    """A ring too slow for every band: cal_fail, the loop left open at the best band."""
    scale = 0.5
    loop = await new_loop(dut)
    loop.plant.scale_frequency = scale
    await loop.write(DIV, 15)
    await loop.write(CTRL, ENABLE)
    count = await loop.run_until(lambda l: l.status & CAL_FAIL, steps(30e-6))
    assert count is not None, "cal_fail not set"
    dut._log.info("cal_fail at band %d", loop.out.band)
    expected = nearest_bands(plant_band_frequencies(PARAMS, 15, scale=scale), 15)
    searched = [out for _, out, _ in loop.history if state_of(out.rdata) == STATE_SEARCH]
    assert searched, "no band search"
    await loop.run(steps(3e-6))
    assert loop.out.band in expected, f"band {loop.out.band}, best {expected}"
    assert not loop.out.cp_en and not loop.out.pfd_en, "pump or detector on after a failed search"
    assert not loop.out.locked
    assert loop.status & CAL_FAIL
    assert not loop.violations, loop.violations


@cocotb.test()
async def trim_end(dut):
    """A drift the trim cannot follow: the trim steps up to 127, trim_end, then loss of lock by range_hi."""
    loop = await new_loop(dut)
    await cold_start(loop, 0, track=True)
    trims = [loop.out.trim]
    step_size = 0.002
    lost = None
    for _ in range(400):
        loop.plant.scale_frequency *= 1 - step_size
        await loop.run(steps(1e-6))
        trims.append(loop.out.trim)
        if loop.out.lock_lost:
            lost = loop
            break
    assert lost is not None, f"no loss of lock down to scale {loop.plant.scale_frequency:.3f}"
    dut._log.info("lock lost at scale %.3f, trim %d, vctrl %.3f V", loop.plant.scale_frequency, loop.out.trim,
                  loop.step_result.vctrl)
    assert all(b >= a for a, b in zip(trims, trims[1:])), "trim stepped down on a falling frequency"
    assert loop.out.trim == 127, f"lost lock at trim {loop.out.trim}"
    assert loop.status & TRIM_END, "trim_end not set"
    assert loop.step_result.range_hi or loop.history[-2][2].range_hi, "loss without range_hi"
    assert not loop.violations, loop.violations


@cocotb.test()
async def reference_loss(dut):
    """Reference stopped in lock: ref_lost in 8 fdiv cycles, pump off, codes frozen; relock on return."""
    loop = await new_loop(dut)
    await cold_start(loop, 0, track=True)
    await loop.run(steps(2e-6))
    band, trim = loop.out.band, loop.out.trim

    loop.stop_reference()
    count = await loop.run_until(lambda l: l.status & REF_LOST or not l.out.cp_en, steps(1e-6))
    assert count is not None, "ref_lost not set"
    await loop.step()
    after = int(dut.lost_after.value)
    dut._log.info("ref_lost after %d fdiv cycles", after)
    assert 0 < after <= 8, f"ref_lost after {after} fdiv cycles"
    assert not loop.out.cp_en and not loop.out.pfd_en and not loop.out.locked
    await loop.run(steps(3e-6))
    assert (loop.out.band, loop.out.trim) == (band, trim), "codes moved without a reference"
    assert not loop.out.cp_en and not loop.out.locked

    loop.start_reference()
    returned = len(loop.history)
    count = await loop.run_until(lambda l: l.out.locked, steps(20e-6))
    assert count is not None, "no relock after the reference returned"
    assert not loop.status & REF_LOST
    assert all(state_of(out.rdata) != STATE_SEARCH for _, out, _ in loop.history[returned:]), "band search on return"
    assert loop.out.band == band
    assert loop.status & LOCK_LOST, "the loss of the reference did not mark a loss of lock"
    await loop.write(STATUS, LOCK_LOST)
    await loop.run(4)
    assert not loop.status & LOCK_LOST, "lock_lost did not clear on a write of 1"
    assert loop.out.locked
    assert not loop.violations, loop.violations


@cocotb.test()
async def standby(dut):
    """Standby entry and exit: codes held, bias on, preset and settle on exit, relock without a search."""
    loop = await new_loop(dut)
    await cold_start(loop, 15, track=True)
    await loop.run(steps(2e-6))
    loop.writes.append((CTRL, ENABLE | TRACK_EN | STANDBY))
    count = await loop.run_until(lambda l: l.out.pd, 8)
    assert count is not None, "no standby"
    band, trim = loop.out.band, loop.out.trim
    await loop.run(steps(2e-6))
    out = loop.out
    assert out.pd and not out.cp_en and not out.pfd_en and not out.bias_pd and not out.locked
    assert (out.band, out.trim) == (band, trim), "codes moved in standby"

    exit_at = len(loop.history)
    await loop.write(CTRL, ENABLE | TRACK_EN)
    count = await loop.run_until(lambda l: l.out.locked, steps(10e-6))
    assert count is not None, "no relock after standby"
    dut._log.info("relocked %.2f us after the standby exit", (count + 1) * PERIOD * 1e6)
    window = [out for _, out, _ in loop.history[exit_at:]]
    assert all(state_of(out.rdata) != STATE_SEARCH for out in window), "band search on exit"
    settled = [out for out in window if not out.pd and not out.cp_en]
    assert sum(out.settle and out.preset_mid for out in settled) * PERIOD >= SETTLE_AFTER_BIAS, \
        "settle and preset shorter than 400 ns on exit"
    assert (loop.out.band, loop.out.trim) == (band, trim)
    assert not loop.violations, loop.violations
