from concurrent.futures import ThreadPoolExecutor

from assure_lock.spice import SimulationError
from benches import oscillator

RATIOS = range(16, 32)
MARGIN = 1.2       # test frequency over the clamped ring maximum
PERIODS = 3        # fdiv periods that the deck measures
TOLERANCE = 0.1    # input cycles


def count(sim, fin_hz, ratio, temp=None):
    """Input cycles in the fdiv period furthest from ratio, or 0 when fdiv stalls."""
    code = ratio - 16
    values = {"FIN": f"{fin_hz:.6e}", "CYCLES": 24 + (PERIODS + 1) * ratio, "PERIODS_PLUS_ONE": PERIODS + 1}
    values.update({f"NCODE{bit}": (code >> bit) & 1 for bit in range(4)})
    name = f"divider_{fin_hz / 1e6:.0f}mhz_n{ratio}"
    try:
        figures, _ = sim.run(name, sim.deck("divider_count"), values, temp=temp)
    except SimulationError:
        # too few fdiv edges fail a measure, and a run that stops early is no pass either
        return 0
    cycles = [figures.get(f"cycles_{k}") for k in range(1, PERIODS + 1)]
    if None in cycles:
        return 0
    worst = max(cycles, key=lambda value: abs(value - ratio))
    return ratio if abs(worst - ratio) < TOLERANCE else round(worst, 2)


def measure(sim, fin_hz, temp=None, workers=8):
    with ThreadPoolExecutor(max_workers=workers) as pool:
        jobs = {ratio: pool.submit(count, sim, fin_hz, ratio, temp) for ratio in RATIOS}
        counts = {ratio: job.result() for ratio, job in jobs.items()}
    errors = sum(1 for ratio, counted in counts.items() if counted != ratio)
    return {"divider_errors": errors, "divider_counts": counts}


def counts_right(sim, fin_hz, temp=None, workers=8):
    """True when every ratio counts right. Stops at the first miscount."""
    with ThreadPoolExecutor(max_workers=workers) as pool:
        jobs = [(ratio, pool.submit(count, sim, fin_hz, ratio, temp)) for ratio in reversed(RATIOS)]
        for position, (ratio, job) in enumerate(jobs):
            if job.result() != ratio:
                for _, pending in jobs[position + 1:]:
                    pending.cancel()
                return False
    return True


def fmax(sim, low_hz=1e9, high_hz=6e9, steps=6, temp=None, workers=8):
    """Highest input frequency found by bisection at which every ratio counts right."""
    if not counts_right(sim, low_hz, temp, workers):
        raise RuntimeError(f"divider miscounts already at {low_hz / 1e9:g} GHz")
    for _ in range(steps):
        middle = (low_hz + high_hz) / 2
        if counts_right(sim, middle, temp, workers):
            low_hz = middle
        else:
            high_hz = middle
    return low_hz


def bench(sim):
    """Every ratio at MARGIN times the ring's clamped maximum over temperature, measured on the same ring."""
    clamped = oscillator.clamp(sim)
    test_hz = MARGIN * max(clamped.values())
    counted = measure(sim, test_hz)
    figures = {"divider_errors": counted["divider_errors"], "divider_test_mhz": test_hz / 1e6}
    for ratio, cycles in counted["divider_counts"].items():
        figures[f"divider_count_n{ratio}"] = cycles
    return figures
