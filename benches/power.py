"""Supply power of every block at 992 MHz (N = 31), each from its own deck at its operating point."""

from concurrent.futures import ThreadPoolExecutor

from benches import pump
from benches.oscillator import _first_guess

TARGET_HZ = 992e6
NDIV = 31
TRIM = 64
BANDS = range(16)
CYCLES = 17         # simulated ring cycles, at 0.9 of the expected frequency
TOLERANCE = 2e-3    # of the target, for the control voltage search
VCTRL_LIMITS = (1 / 3, 2 / 3)


def need(figures, name, deck):
    if name not in figures:
        raise RuntimeError(f"{deck}: figure {name} missing")
    return figures[name]


# OSCILLATOR

def oscillator_run(sim, band, vctrl, guess, window=2.0):
    """(frequency, v2i and ring power in uW) at one band and control voltage; guess in Hz."""
    name = f"power_v2i_ring_b{band}_v{1000 * vctrl:.1f}"
    values = dict(BAND=band, TRIM=TRIM, VCTRL=f"{vctrl:.5f}", FMAX=f"{guess:.5g}",
                  TSTOP=f"{window * CYCLES / (0.9 * guess):.5g}")
    figures, _ = sim.run(name, sim.deck("power_v2i_ring"), values)
    return need(figures, "freq", name), need(figures, "power_uw", name)


def nearest_band(sim, vctrl):
    """The band nearest the target at vctrl, by bisection, since the frequency falls as the band rises."""
    found = {}

    def frequency(band):
        if band not in found:
            found[band] = oscillator_run(sim, band, vctrl, _first_guess(band))[0]
        return found[band]

    # the ends are run only when the search comes to them
    low, high = BANDS[0], BANDS[-1]
    while high - low > 1:
        middle = (low + high) // 2
        if frequency(middle) > TARGET_HZ:
            low = middle
        else:
            high = middle
    band = min((low, high), key=lambda b: abs(frequency(b) - TARGET_HZ))
    return band, found


def lock_vctrl(sim, band, start, f_start):
    """(vctrl, frequency, power) on band where the ring runs at the target, by the secant method."""
    bottom, top = (limit * sim.vdd for limit in VCTRL_LIMITS)
    v_old, f_old = start, f_start
    v_new = start + (0.05 if f_start < TARGET_HZ else -0.05) * sim.vdd
    for _ in range(5):
        v_new = min(max(v_new, bottom), top)
        if v_new == v_old:
            break
        f_new, power = oscillator_run(sim, band, v_new, 1.15 * f_old, 1.3)
        if abs(f_new / TARGET_HZ - 1) < TOLERANCE:
            return v_new, f_new, power
        if f_new == f_old:
            break
        v_old, f_old, v_new = v_new, f_new, v_new + (TARGET_HZ - f_new) * (v_new - v_old) / (f_new - f_old)
    raise RuntimeError(f"power: band {band} did not reach {TARGET_HZ / 1e6:g} MHz inside the control window")


def oscillator(sim, band=None, vctrl=None):
    """V2I and ring at band and vctrl (V); a band or vctrl not given is found for the target at trim 64."""
    start = sim.vdd / 2 if vctrl is None else vctrl
    if band is None:
        band, found = nearest_band(sim, start)
        f_start = found[band]
    else:
        f_start = oscillator_run(sim, band, start, _first_guess(band))[0]
    if vctrl is None:
        vctrl, frequency, power = lock_vctrl(sim, band, start, f_start)
    else:
        frequency, power = oscillator_run(sim, band, vctrl, 1.15 * f_start, 1.3)
    return {"power_v2i_ring_uw": power, "v2i_ring_band": band, "v2i_ring_vctrl_v": vctrl,
            "v2i_ring_mhz": frequency / 1e6}


# OTHER BLOCKS

def bias(sim):
    figures, _ = sim.run("power_bias_dc", sim.deck("bias_dc"))
    return {"power_bias_uw": need(figures, "power_uw", "bias_dc")}


def window(sim):
    """Both window comparators and the control_ref ladder, with vctrl at mid-rail and preset released."""
    figures, _ = sim.run("power_window_comparators", sim.deck("power_window_comparators"), {"VCTRL": 0.5})
    if not need(figures, "out_max_v", "power_window_comparators") < 0.1 * sim.vdd:
        raise RuntimeError("power_window_comparators: a comparator output is high at mid-rail")
    return {"power_window_comparators_uw": need(figures, "power_uw", "power_window_comparators"),
            "power_control_ref_uw": need(figures, "power_ladder_uw", "power_window_comparators")}


def divider(sim):
    code = NDIV - 16
    values = {"FIN": f"{TARGET_HZ:.6e}", "CYCLES": 24 + 4 * NDIV, "PERIODS_PLUS_ONE": 4}
    values.update({f"NCODE{bit}": (code >> bit) & 1 for bit in range(4)})
    figures, _ = sim.run("power_divider", sim.deck("divider_count"), values)
    for period in (1, 2, 3):
        cycles = need(figures, f"cycles_{period}", "divider_count")
        if abs(cycles - NDIV) > 0.1:
            raise RuntimeError(f"divider_count: {cycles:.2f} input cycles in fdiv period {period}, not {NDIV}")
    return {"power_divider_uw": 1e3 * need(figures, "power_mw", "divider_count")}


def out_buffer(sim):
    figures, _ = sim.run("power_out_buffer", sim.deck("out_buffer_duty"))
    return {"power_out_buffer_uw": 1e3 * need(figures, "power_mw", "out_buffer_duty")}


def measure(sim, pump_locked, band=None, vctrl=None):
    """pump_locked: the figures of the locked spur run (benches.pump.locked), which hold the detector and pump's
    power with the pump's reference current."""
    with ThreadPoolExecutor(max_workers=4) as pool:
        jobs = [pool.submit(job, sim) for job in (divider, out_buffer, window, bias)]
        figures = oscillator(sim, band, vctrl)
        for job in jobs:
            figures.update(job.result())
    figures["power_pfd_pump_uw"] = need(pump_locked, "power_uw", "spur")
    blocks = [key for key in figures if key.startswith("power_")]
    figures["power_total_uw"] = sum(figures[key] for key in blocks)
    return figures


if __name__ == "__main__":
    import argparse
    import time
    from pathlib import Path

    from benches.dev import CORNERS, ROOT, simulator

    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt", choices=sorted(CORNERS))
    parser.add_argument("--ring", default=str(ROOT / "build" / "extracted" / "ring.spice"))
    parser.add_argument("--workers", type=int, default=2)
    args = parser.parse_args()
    folder = ROOT / "build" / "power" / args.corner
    sim = simulator(args.corner, folder, args.ring, workers=args.workers)
    start = time.time()
    for key, value in measure(sim, pump.locked(sim)).items():
        print(f"{key} = {value:.6g}")
    # runs of this call only, as the folder keeps older ones
    cpu = sum(float(path.read_text().split("=")[1]) for path in Path(folder).glob("*/cpu.txt")
              if path.stat().st_mtime >= start)
    print(f"# {cpu:.0f} s of ngspice CPU, {time.time() - start:.0f} s of wall time")
