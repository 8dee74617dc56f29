import os

import cocotb

from assure_lock.plant import load_parameters
from loop import (BAND, CAL_FAIL, CTRL, DIV, ENABLE, FORCE_CODES, LOCK_LOST, PERIOD, PUMP, REF_LOST, STANDBY,
                  STATE_ACQUIRE, STATE_FAIL, STATE_SEARCH, STATUS, TRACK_EN, TRIM, TRIM_END, CALIBRATE, Extremes,
                  Loop, drift, lock_vctrl, nearest_bands, plant_band_frequencies)

PARAMS = os.environ["LOGIC_PARAMS"]
BIAS_SETTLE = 1.0e-6                # the bias settles within about 1 us of bias_pd falling
SETTLE_AFTER_BIAS = 400e-9
ACQUIRE_LIMIT = 256                 # reference cycles in acquire before a search or fail
PHASE_LIMIT = 4                     # reference cycles of phase_ok low in lock that make a loss


def steps(seconds):
    return int(round(seconds / PERIOD))


def state_of(status):
    return status >> 5


def rises(history, start=0):
    """Rises of locked in the history from index start on."""
    levels = [out.locked for _, out, _ in history[start:]]
    return sum(1 for a, b in zip(levels, levels[1:]) if b and not a)


def searched(history, start=0):
    return any(state_of(out.rdata) == STATE_SEARCH for _, out, _ in history[start:])


def flags_apart(loop):
    """locked and cal_fail never high together, read inside the logic so that register writes do not hide it."""
    if loop.out.locked and int(loop.dut.dut.cal_fail.value):
        loop.violations.append(f"{loop.time * 1e6:.3f} us: locked with cal_fail set")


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


async def drift_to_loss(loop, step_size=0.002, limit=400):
    """Ring slowed by step_size a microsecond until lock_lost rises; the trims seen and the step of the loss."""
    return await drift(loop, -step_size, lambda l: l.out.lock_lost, limit)


@cocotb.test()
async def trim_end(dut):
    """A drift the trim cannot follow: the trim steps up to 127, trim_end, then loss of lock by range_hi, and the
    search's mid trim on the edge of the loss."""
    loop = await new_loop(dut)
    await cold_start(loop, 0, track=True)
    trims, lost = await drift_to_loss(loop)
    assert lost is not None, f"no loss of lock down to scale {loop.plant.scale_frequency:.3f}"
    held = loop.history[-2][1].trim
    dut._log.info("lock lost at scale %.3f, trim %d, vctrl %.3f V", loop.plant.scale_frequency, held,
                  loop.step_result.vctrl)

    # the edge of the loss starts the search's settle, which loads trim 64, so the climb ends on the trim held
    climb = trims[:-1] + [held]
    assert all(b >= a for a, b in zip(climb, climb[1:])), "trim stepped down on a falling frequency"
    assert held == 127, f"lost lock at trim {held}"
    assert loop.out.trim == 64 and loop.out.settle, f"trim {loop.out.trim}, settle {loop.out.settle} after the loss"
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


@cocotb.test()
async def div_write_in_lock(dut):
    """DIV written from 16 to 31 in lock: a band search and lock at the new N, no loss flagged."""
    loop = await new_loop(dut)
    extremes = Extremes()
    loop.watchers.append(extremes)
    await cold_start(loop, 0)
    await loop.run(steps(2e-6))
    written = len(loop.history)
    loop.writes.append((DIV, 15))
    count = await loop.run_until(lambda l: l.out.locked and l.out.n_code == 15, steps(25e-6))
    assert count is not None, "no lock at N = 31 within 25 us of the DIV write"
    dut._log.info("locked at N = 31 %.2f us after the DIV write, band %d, longest acquisition %d cycles",
                  count * PERIOD * 1e6, loop.out.band, extremes.acquire_longest)
    assert searched(loop.history, written), "no band search after the DIV write"
    expected = nearest_bands(plant_band_frequencies(PARAMS, 15), 15)
    assert loop.out.band in expected, f"band {loop.out.band}, the plant's nearest {expected}"
    await loop.run(steps(2e-6))
    assert loop.out.locked and not loop.out.lock_lost, "a DIV write marked a loss of lock, or lock not held"
    assert extremes.acquire_longest < ACQUIRE_LIMIT
    assert not loop.violations, loop.violations


@cocotb.test()
async def forced_codes_out_of_reach(dut):
    """Forced band 15 at N = 31: acquire ends after its limit in fail with cal_fail, codes and loop left as forced."""
    loop = await new_loop(dut)
    loop.watchers.append(flags_apart)
    await loop.write(DIV, 15)
    await loop.write(CTRL, FORCE_CODES)
    await loop.write(BAND, 15)
    await loop.write(TRIM, 64)
    enabled = len(loop.history)
    await loop.write(CTRL, ENABLE | FORCE_CODES)
    count = await loop.run_until(lambda l: l.status & CAL_FAIL, steps(15e-6))
    assert count is not None, "cal_fail not set within 15 us of enable"
    window = loop.history[enabled:]
    acquired = sum(1 for _, out, _ in window if out.cp_en)
    dut._log.info("cal_fail %.2f us after enable, after %d cycles with the pump on", count * PERIOD * 1e6, acquired)
    assert not searched(loop.history, enabled), "band search with force_codes set"
    assert abs(acquired - ACQUIRE_LIMIT) <= 2, f"pump on for {acquired} cycles"
    await loop.run(steps(3e-6))
    out = loop.out
    assert state_of(out.rdata) == STATE_FAIL and loop.status & CAL_FAIL
    assert not out.cp_en and not out.pfd_en and not out.locked and out.preset_mid
    assert (out.band, out.trim) == (15, 64), "forced codes changed"
    assert not loop.violations, loop.violations


@cocotb.test()
async def trim_end_search(dut):
    """Trim driven to its end by drift: one loss, then a band search and one lock held for 30 us."""
    loop = await new_loop(dut)
    await cold_start(loop, 0, track=True)
    band = loop.out.band
    _, lost = await drift_to_loss(loop)
    assert lost is not None, f"no loss of lock down to scale {loop.plant.scale_frequency:.3f}"
    start = len(loop.history) - 1
    await loop.run(steps(30e-6))
    dut._log.info("after the loss: %d rises of locked in 30 us, band %d to %d, trim %d", rises(loop.history, start),
                  band, loop.out.band, loop.out.trim)
    assert searched(loop.history, start), "no band search after the loss at the trim end"
    assert rises(loop.history, start) == 1, f"locked rose {rises(loop.history, start)} times"
    assert loop.out.locked and loop.out.band < band, f"band {loop.out.band}, a faster band than {band} expected"
    expected = nearest_bands(plant_band_frequencies(PARAMS, 0, scale=loop.plant.scale_frequency), 0)
    assert loop.out.band in expected, f"band {loop.out.band}, the plant's nearest {expected}"
    assert not loop.violations, loop.violations


@cocotb.test()
async def cal_fail_on_enable(dut):
    """A failed search, then a new enable with forced codes: cal_fail clears on enable and never shows with locked."""
    loop = await new_loop(dut)
    loop.watchers.append(flags_apart)
    loop.plant.scale_frequency = 0.5
    await loop.write(DIV, 15)
    await loop.write(CTRL, ENABLE)
    count = await loop.run_until(lambda l: l.status & CAL_FAIL, steps(30e-6))
    assert count is not None, "cal_fail not set"
    await loop.write(CTRL, 0)
    assert loop.status & CAL_FAIL, "cal_fail cleared by the disable"

    loop.plant.scale_frequency = 1.0
    band = nearest_bands(plant_band_frequencies(PARAMS, 15), 15)[0]
    await loop.write(CTRL, FORCE_CODES)
    await loop.write(BAND, band)
    await loop.write(TRIM, 64)
    loop.writes.append((CTRL, ENABLE | FORCE_CODES))
    await loop.run(3)
    assert not loop.status & CAL_FAIL, "cal_fail still set after the new enable"
    count = await loop.run_until(lambda l: l.out.locked, steps(20e-6))
    assert count is not None, "no lock with the forced codes"
    await loop.run(steps(2e-6))
    assert loop.out.locked and not loop.status & CAL_FAIL
    assert not loop.violations, loop.violations


@cocotb.test()
async def calibrate_with_standby_exit(dut):
    """A calibrate written together with the standby exit: a band search before the relock."""
    loop = await new_loop(dut)
    await cold_start(loop, 15, track=True)
    await loop.run(steps(2e-6))
    await loop.write(CTRL, ENABLE | TRACK_EN | STANDBY)
    await loop.run(steps(1e-6))
    assert loop.out.pd and not loop.out.cp_en, "no standby"

    exit_at = len(loop.history)
    await loop.write(CTRL, ENABLE | TRACK_EN | CALIBRATE)
    count = await loop.run_until(lambda l: l.out.locked, steps(25e-6))
    assert count is not None, "no relock after the standby exit"
    dut._log.info("relocked %.2f us after the exit with calibrate", (count + 2) * PERIOD * 1e6)
    assert searched(loop.history, exit_at), "calibrate with the standby exit was dropped"
    expected = nearest_bands(plant_band_frequencies(PARAMS, 15), 15)
    assert loop.out.band in expected, f"band {loop.out.band}, the plant's nearest {expected}"
    assert not loop.violations, loop.violations


async def slip(loop, missing):
    """One reference edge dropped or added in lock; the cycles from it to locked falling, and to the relock."""
    band = loop.out.band
    await loop.write(STATUS, LOCK_LOST)
    assert loop.out.locked and not loop.status & LOCK_LOST
    if missing:
        loop.drop_reference_edge()
    else:
        loop.add_reference_edge()
    start = len(loop.history)
    fall = await loop.run_until(lambda l: not l.out.locked, 2 * PHASE_LIMIT + 8)
    assert fall is not None, f"locked still high {2 * PHASE_LIMIT + 8} cycles after the {('extra', 'missing')[missing]} edge"
    assert loop.status & LOCK_LOST, "no lock_lost"
    relock = await loop.run_until(lambda l: l.out.locked, steps(10e-6))
    assert relock is not None, "no relock"
    assert not searched(loop.history, start) and loop.out.band == band, "band search after a single edge"
    worst = max(abs(step.frequency / ((16 + out.n_code) / PERIOD) - 1) for _, out, step in loop.history[start:]
                if out.locked and step is not None)
    await loop.run(steps(2e-6))
    return fall, relock, worst


@cocotb.test()
async def reference_edge_slip(dut):
    """A single missing and a single extra reference edge in lock: phase_ok low ends the lock, then a relock."""
    loop = await new_loop(dut)
    await cold_start(loop, 0, track=True)
    await loop.run(steps(2e-6))
    for missing in (True, False):
        fall, relock, worst = await slip(loop, missing)
        dut._log.info("%s edge: locked fell after %d cycles, relock %d cycles later, worst error in lock %.2f %%",
                      ("extra", "missing")[missing], fall, relock, 100 * worst)
        assert fall <= PHASE_LIMIT + 4, f"locked fell {fall} cycles after the edge"
    assert loop.out.locked and not loop.violations, loop.violations


def loss_terms(loop):
    """The sequencer's loss terms for the coming reference edge: count, phase, trim end, reference."""
    sequencer = loop.dut.dut.sequencer
    return dict(count=not int(sequencer.balance_ok.value), phase=int(sequencer.phase_lost.value),
                trim=int(sequencer.trim_stuck.value), reference=int(sequencer.ref_lost.value),
                difference=sequencer.balance_next.value.to_signed())


@cocotb.test()
async def count_difference_loss(dut):
    """Two fdiv edges kept from the logic 4 us apart in lock: the running count ends the lock with phase_ok high."""
    loop = await new_loop(dut)
    terms = []
    loop.watchers.append(lambda l: terms.append(loss_terms(l)))
    await cold_start(loop, 0)
    await loop.run(steps(2e-6))
    start = len(loop.history)

    # the plant's detector still sees every edge, so only the count slips
    loop.hide_fdiv_edge()
    await loop.run(steps(4e-6))
    assert loop.out.locked and not loop.out.lock_lost, "lock lost on a count difference of one"
    difference = terms[-1]["difference"]

    loop.hide_fdiv_edge()
    fall = await loop.run_until(lambda l: not l.out.locked, 8)
    assert fall is not None, "locked still high 8 cycles after the second hidden edge"
    fired = terms[-2]
    dut._log.info("locked fell %d cycles after the second hidden edge, count difference %d then %d", fall,
                  difference, fired["difference"])
    assert loop.status & LOCK_LOST, "no lock_lost"
    assert state_of(loop.status) == STATE_ACQUIRE, f"state {state_of(loop.status)} after the loss, acquire expected"
    assert all(step.phase_ok for _, _, step in loop.history[start:]), "phase_ok low after the first hidden edge"
    assert fired["count"] and not (fired["phase"] or fired["trim"] or fired["reference"]), f"loss terms {fired}"
    assert abs(difference) == 1 and abs(fired["difference"]) == 2, f"count difference {difference}, then {fired}"
    assert not loop.violations, loop.violations


def band_past_range(side, margin=0.1):
    """The band and division code whose lock at trim 64 lies nearest to margin past the range_hi or range_lo
    threshold, on the far side; the band, the code and the lock vctrl."""
    threshold = load_parameters(PARAMS)["comparator"][side]
    sign = 1 if side == "range_hi" else -1
    found = []
    for n_code in range(16):
        for band in range(16):
            vctrl = lock_vctrl(PARAMS, band, n_code)
            if vctrl is not None and sign * (vctrl - threshold) >= margin:
                found.append((sign * (vctrl - threshold), n_code, band, vctrl))
    assert found, f"no band locks {margin} V past {side} at any N"
    _, n_code, band, vctrl = min(found)
    return band, n_code, vctrl


@cocotb.test()
async def forced_codes_range_lock(dut):
    """Forced bands that lock past range_lo and past range_hi: trim_end, lock_lost and fail, no search."""
    loop = await new_loop(dut)
    terms = []
    loop.watchers.append(flags_apart)
    loop.watchers.append(lambda l: terms.append(loss_terms(l)))
    await loop.write(CTRL, FORCE_CODES)

    for side in ("range_lo", "range_hi"):
        band, n_code, expected = band_past_range(side)
        await loop.write(DIV, n_code)
        await loop.write(BAND, band)
        await loop.write(TRIM, 64)
        await loop.write(STATUS, LOCK_LOST)
        assert not loop.status & (TRIM_END | LOCK_LOST), f"{side}: trim_end or lock_lost set before the enable"

        enabled = len(loop.history)
        await loop.write(CTRL, ENABLE | FORCE_CODES)
        count = await loop.run_until(lambda l: l.out.locked, steps(20e-6))
        assert count is not None, f"band {band}: no lock within 20 us of enable"
        step = loop.step_result
        dut._log.info("band %d at N = %d: locked with vctrl %.3f V (%.3f V on the plant's curve) at %.1f MHz, %s %d",
                      band, 16 + n_code, step.vctrl, expected, step.frequency / 1e6, side, getattr(step, side))
        assert getattr(step, side), f"band {band}: {side} not asserted in lock, vctrl {step.vctrl:.3f} V"
        fall = await loop.run_until(lambda l: not l.out.locked, 8)
        assert fall is not None, f"band {band}: locked still high 8 cycles after lock with {side} asserted"
        fired = terms[-2]
        dut._log.info("band %d: locked fell after %d cycles", band, fall)
        assert fired["trim"] and not (fired["count"] or fired["phase"] or fired["reference"]), f"loss terms {fired}"

        await loop.run(steps(2e-6))
        out = loop.out
        assert loop.status & TRIM_END, f"band {band}: trim_end not set"
        assert loop.status & LOCK_LOST, f"band {band}: no lock_lost"
        assert state_of(out.rdata) == STATE_FAIL and loop.status & CAL_FAIL, f"band {band}: not in fail with cal_fail"
        assert not out.cp_en and not out.pfd_en and not out.locked and out.preset_mid
        assert rises(loop.history, enabled) == 1, f"locked rose {rises(loop.history, enabled)} times"
        assert not searched(loop.history, enabled), "band search with force_codes set"
        assert (out.band, out.trim) == (band, 64), "forced codes changed"
        await loop.write(CTRL, FORCE_CODES)

    assert not loop.violations, loop.violations
