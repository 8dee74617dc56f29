"""Closed loop at N = 31: pump off for 100 ns, then a reference step, compared with the model."""

import argparse
import resource
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from assure_lock import measure
from assure_lock.model import Loop, phase_step
from assure_lock.spice import with_includes
from benches import kvco, oscillator
from benches.blocks import filter_values, pump_current, pump_transfer, transfer_voltages
from benches.netlists import divider_netlist, fitted_current_ring, fitted_divider, kit_cells, with_stand_ins
from benches.pump import DEFAULT_CODE

FREF = 32e6
PERIOD = 1 / FREF
PUMP_OFF = 100e-9
STEP = 1e-9
LOCK_WINDOW = 0.5e-6
LOCK_ERROR = 100e-12
BUFFER = "sky130_fd_sc_hd__buf_2"
SETTLED = 10e-9
DIVIDER_RELEASE = 6e-9      # the loop deck releases the divider's reset at 6 ns
PUMP_LEAD = 20e-9           # the pump is on and settled before the first edge of the step
# Nothing analog switches at the ring's rate in the settling run. With the v2i on transistors at tt, 250 ps
# steps gave 11.70 ps of static error against 11.85 ps with 100 ps steps, each cycle within 2.7 ps, in three
# quarters of the time.
SETTLING_STEP = 250e-12
CYCLES = 10                  # reference cycles on transistors
CYCLES_STEP = -200e-12       # reference 200 ps late at their start
# Both ten-cycle runs end 10.75 periods after the pump's start. The tenth reference edge comes PUMP_LEAD plus
# nine periods after it (9.64 periods), and its fdiv edge within half a period of that.
CYCLES_SPAN = 10.75
NEAR_LOCK = 0.02             # share of vdd either side of the lock point (34 to 38 mV); the settling run moves vctrl by 27 mV at most


def agreement(measured, modelled, step):
    """Largest difference of two phase-error sequences, cycle by cycle, in percent of the step."""
    measured = np.asarray(measured, dtype=float)
    modelled = np.asarray(modelled, dtype=float)
    if measured.ndim != 1 or measured.shape != modelled.shape or measured.size < 1:
        raise measure.MeasurementError("the two sequences must be equal and not empty")
    if not (np.all(np.isfinite(measured)) and np.all(np.isfinite(modelled)) and step != 0):
        raise measure.MeasurementError("a phase error or the step is not a finite number")
    return float(np.max(np.abs(modelled - measured)) / abs(step) * 100.0)


def code_lines(codes):
    lines = []
    for name, bit in codes.items():
        level = "{vdd}" if bit else "0"
        lines.append(f"v{name}source {name}source 0 {level}")
        lines.append(f"x{name}driver {name}source 0 0 bench bench {name} {BUFFER}")
    return "\n".join(lines)


def codes_for(band, trim, ndiv, icp=1):
    n_code = ndiv - 16
    codes = {f"band{k}": (band >> k) & 1 for k in range(4)}
    codes.update({f"trim{k}": (trim >> k) & 1 for k in range(7)})
    codes.update({f"n{k}": (n_code >> k) & 1 for k in range(4)})
    codes.update(icp0=icp & 1, icp1=(icp >> 1) & 1, pd=0, bias_pd=0, settle=0, preset_mid=0)
    return codes


def _cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


class LoopRun:
    """One closed-loop transient: a free run to time the step, then the step itself.

    step_error is the phase error that the step starts with (fdiv minus ref, so a late reference is negative).
    """

    def __init__(self, sim, band, trim, vctrl, ndiv=31, behavioural=(), fitted=None, stop=3e-6,
                 step=20e-12, step_error=-STEP, name="loop"):
        self.sim = sim
        self.band, self.trim, self.vctrl, self.ndiv = band, trim, vctrl, ndiv
        self.behavioural = tuple(behavioural)
        self.fitted = fitted or {}
        self.stop, self.step, self.step_error = stop, step, step_error
        self.name = name
        self.timed = False
        # a fitted ring leaves p1 digital, so its edges are not probed
        self.probes = "v(ref) v(fdiv) v(vctrl) i(vdd)" + ("" if "ring" in self.fitted else " v(xpll.p1)")

    def _values(self, folder, ref_delay, pump_start, stop):
        netlist = self.sim.netlist
        if self.behavioural:
            netlist = with_stand_ins(netlist, self.behavioural, folder, self.fitted)
        divider = divider_netlist(self.behavioural)
        if "ring" in self.fitted:
            divider = fitted_divider(folder, self.sim.vdd)
        return dict(
            NETLIST=netlist,
            DIVIDER=divider,
            PROBES=self.probes,
            KITCELLS=kit_cells([BUFFER], folder),
            NDIV=self.ndiv,
            REF_DELAY=f"{ref_delay:.6e}",
            REF_HIGH=f"{PERIOD / 2 - 100e-12:.6e}",
            REF_PERIOD=f"{PERIOD:.6e}",
            CODES=code_lines(codes_for(self.band, self.trim, self.ndiv)),
            PUMP_START=f"{pump_start:.6e}",
            PUMP_RISE=f"{pump_start + 100e-12:.6e}",
            VCTRL=f"{self.vctrl:.4f}",
            STEP=f"{self.step:.3e}",
            STOP=f"{stop:.6e}",
        )

    def _simulate(self, suffix, ref_delay, pump_start, stop):
        name = f"{self.name}_{suffix}"
        folder = self.sim.workdir / name
        folder.mkdir(parents=True, exist_ok=True)
        values = self._values(folder, ref_delay, pump_start, stop)
        _, folder = self.sim.run(name, self.sim.deck("loop"), values)
        columns = len(self.probes.split())
        time, waves = measure.read_wrdata(folder / "loop.txt", columns)
        ring = waves[4] if columns == 5 else None
        return time, waves[0], waves[1], waves[2], -waves[3], ring

    def _free_run(self):
        """fdiv edges with the pump off fix the start frequency and the step's timing."""
        vdd = self.sim.vdd
        time, ref, fdiv, _, _, _ = self._simulate("free", 0.0, 1.0, PUMP_OFF)
        free_edges = measure.crossings(time, fdiv, vdd / 2)
        self.free_edges = free_edges[free_edges > SETTLED]
        if self.free_edges.size < 2:
            raise measure.MeasurementError(f"only {self.free_edges.size} fdiv edges in the first {PUMP_OFF * 1e9:.0f} ns")
        self.start_frequency = self.ndiv / np.mean(np.diff(self.free_edges))
        ref_edges = measure.crossings(time, ref, vdd / 2)
        if ref_edges.size < 1:
            raise measure.MeasurementError("no reference edge in the free run")
        self.ref_first = ref_edges[0]
        self._place(self.free_edges, self.ref_first)

    def _place(self, edges, ref_first):
        """Pump start PUMP_LEAD before the first fdiv edge after PUMP_OFF, and the reference delay that puts
        the step on that edge; the driver's own delay is kept, the source moves."""
        fdiv_period = np.mean(np.diff(edges))
        next_edge = edges[-1] + fdiv_period
        while next_edge < PUMP_OFF:
            next_edge += fdiv_period
        self.pump_start = next_edge - PUMP_LEAD
        self.ref_delay = (next_edge - self.step_error - ref_first) % PERIOD
        self.timed = True

    def time_from(self, trial, frequency):
        """The step's timing from a free run at another control voltage: its fdiv edges, counted from the
        divider's release, scaled to the frequency that this run starts at. The first error is measured, so
        an error of the prediction moves only the size of the step."""
        scale = trial.start_frequency / frequency
        self._place(DIVIDER_RELEASE + (trial.free_edges - DIVIDER_RELEASE) * scale, trial.ref_first)
        return self

    def free_drift(self, cycles):
        """The ring's own phase over the step's window: a run with the pump held off, on the step's timing.
        Its fdiv edges from the first after the pump's start, less a reference period each, from the first."""
        if not self.timed:
            raise RuntimeError("the step's timing is not set")
        time, _, fdiv, _, _, _ = self._simulate("free_window", 0.0, 1.0, self.stop)
        edges = measure.crossings(time, fdiv, self.sim.vdd / 2)
        before = edges[(edges > SETTLED) & (edges < self.pump_start)]
        if before.size < 2:
            raise measure.MeasurementError(f"only {before.size} fdiv edges before the pump's start in the free run")
        self.start_frequency = self.ndiv / np.mean(np.diff(before))
        edges = edges[edges > self.pump_start][:cycles]
        if edges.size < cycles:
            raise measure.MeasurementError(f"only {edges.size} fdiv edges after the pump's start in the free run")
        return edges - edges[0] - np.arange(cycles) * PERIOD

    def free_frequency(self):
        self._free_run()
        return self.start_frequency

    def run(self):
        vdd = self.sim.vdd
        if not self.timed:
            self._free_run()

        # STEP
        cpu = _cpu()
        time, ref, fdiv, vctrl, current, ring = self._simulate("step", self.ref_delay, self.pump_start, self.stop)
        self.cpu_seconds = _cpu() - cpu
        self.time, self.vctrl_wave, self.current = time, vctrl, current
        self.ref_edges = measure.crossings(time, ref, vdd / 2)
        fdiv_edges = measure.crossings(time, fdiv, vdd / 2)
        self.ring_edges = None if ring is None else measure.crossings(time, ring, vdd / 2)
        self.fdiv_edges = fdiv_edges[fdiv_edges > self.pump_start]
        self.errors = measure.phase_errors(self.ref_edges, self.fdiv_edges)
        self.first_error = self.errors[0]
        # the pump's kick enters the model this long before the first pair of edges
        self.enabled = min(self.fdiv_edges[0], self.ref_edges[self.ref_edges > self.pump_start][0]) - self.pump_start
        return self

    def lock_figures(self):
        """Lock over the last 0.5 us, static phase error of the last 16 cycles, power over the same window."""
        window = self.ref_edges[(self.ref_edges >= self.stop - LOCK_WINDOW) & (self.ref_edges <= self.stop - PERIOD / 2)]
        counts = measure.counts_around(self.fdiv_edges, window, PERIOD / 2)
        last = self.fdiv_edges >= window[0] - PERIOD / 2
        locked = bool(np.all(counts == 1)) and bool(np.all(np.abs(self.errors[last]) < LOCK_ERROR))
        return {
            "locked": int(locked),
            "static_phase_error_ps": abs(float(np.mean(self.errors[-16:]))) * 1e12,
            "power_mw": measure.mean_power(self.time, self.current, self.sim.vdd,
                                           self.stop - LOCK_WINDOW, self.stop) * 1e3,
        }

    def cycle_figures(self, cycles, loop, free_drift):
        """Counts, the sign of the correction and the model, cycle by cycle, over the first cycles after the step.

        free_drift is the ring's own phase over the same cycles with the pump off, the model's disturbance."""
        window = self.ref_edges[self.ref_edges > self.pump_start][:cycles]
        if window.size < cycles:
            raise measure.MeasurementError(f"only {window.size} reference edges after the pump starts")
        if self.ring_edges is None:
            raise measure.MeasurementError("the ring was not probed in this run")
        fdiv_counts = measure.counts_around(self.fdiv_edges, window, PERIOD / 2)
        inside = self.fdiv_edges[(self.fdiv_edges >= window[0] - PERIOD / 2) & (self.fdiv_edges <= window[-1] + PERIOD / 2)]
        ring_counts = measure.counts_between(self.ring_edges, inside)
        errors = self.errors[: len(inside)]
        start = np.interp(self.pump_start, self.time, self.vctrl_wave)
        end = np.interp(inside[-1], self.time, self.vctrl_wave)
        # fdiv late on average must pull vctrl up, early pull it down
        right_sign = np.sign(end - start) == np.sign(np.mean(errors)) and abs(np.mean(errors)) > 50e-12
        modelled = phase_step(loop, self.first_error, cycles, free_drift=free_drift, enabled=self.enabled)
        # the same model with the ring at its measured start frequency instead of its free phase
        constant = phase_step(loop, self.first_error, cycles, start_frequency=self.start_frequency,
                              enabled=self.enabled)
        return {
            "cycles_agreement_pct": agreement(self.errors[:cycles], modelled, self.step_error),
            "cycles_agreement_constant_pct": agreement(self.errors[:cycles], constant, self.step_error),
            "cycles_fdiv_count_ok": int(bool(np.all(fdiv_counts == 1))),
            "cycles_ring_count_ok": int(ring_counts.size >= cycles - 1 and bool(np.all(ring_counts == self.ndiv))),
            "cycles_correction_ok": int(bool(right_sign)),
            "cycles_mean_error_ps": float(np.mean(errors)) * 1e12,
            "cycles_vctrl_change_mv": (end - start) * 1e3,
            "cycles_power_mw": measure.mean_power(self.time, self.current, self.sim.vdd, window[0], window[-1]) * 1e3,
        }

    def agreement_pct(self, loop):
        """Largest difference of loop and model phase errors over the run, as a share of the step."""
        return agreement(self.errors, phase_step(loop, self.first_error, len(self.errors), self.start_frequency,
                                                 enabled=self.enabled), self.step_error)


def ring_curve(sim, target):
    """The band that the search picks for target at mid-rail, and its tuning curve, at the corner's own temperature."""
    mid = {}

    def at_mid(band):
        if band not in mid:
            mid[band], _ = oscillator._job(sim, "search", sim.temp, band, 64, oscillator.MID,
                                           oscillator._first_guess(band), 2)
        return mid[band]

    # the bands follow f ~ 1 / (1 + 0.23 band) from about 1.4 GHz on band 0
    band = int(np.clip(round((1.4e9 / target - 1) / 0.23), 0, 15))
    while band > 0 and at_mid(band) < target:
        band -= 1
    while band < 15 and at_mid(band + 1) >= target:
        band += 1
    if band < 15 and abs(at_mid(band + 1) - target) < abs(at_mid(band) - target):
        band += 1

    points = []
    for fraction in oscillator.WINDOW:
        frequency, _ = oscillator._job(sim, "curve", sim.temp, band, 64, fraction, 1.15 * at_mid(band), 1.3)
        points.append((fraction * sim.vdd, frequency))
    v, f = np.array(points).T
    if not f.min() <= target <= f.max():
        raise ValueError(f"band {band} does not reach {target / 1e6:.0f} MHz")
    order = np.argsort(f)
    return band, v, f, float(np.interp(target, f[order], v[order]))


def model_for(sim, band, vctrl, stepped=None):
    """The model at the lock point, with the pump's measured charge per cycle and its enable kick, and Kvco
    from a pump pulse into the filter on the transistor v2i and ring.

    stepped, where given, is a future of the 5 mV step's gain, which is printed beside it."""
    icp = pump_current(sim)
    resistor, c1, c2 = filter_values(sim)
    offsets = pump_offsets(sim)
    offset = pump_offset(sim, vctrl, offsets)
    transfer, enable_kick = pump_transfer(sim, DEFAULT_CODE)
    transfer = transfer.at(vctrl)
    enable_kick = float(np.interp(vctrl, transfer_voltages(sim.vdd), enable_kick))
    kick = kvco.measure_kick(sim, band, 64, vctrl, icp)
    step = stepped.result() if stepped is not None else kvco.measure_kvco(sim, band, 64, vctrl)
    model = Loop(icp=icp, resistor=resistor, c1=c1, c2=c2, kvco=kick["kvco"], ndiv=31, fref=FREF, offset=offset,
                 transfer=transfer, kick=enable_kick)
    figures = dict(model_icp_ua=icp * 1e6, model_c2_pf=c2 * 1e12, model_pump_offset_ps=offset * 1e12,
                   pump_offset_lo_ps=offsets[0] * 1e12, pump_offset_mid_ps=offsets[1] * 1e12,
                   pump_offset_hi_ps=offsets[2] * 1e12,
                   model_transfer_zero_ps=transfer.zero() * 1e12, model_transfer_gain_ua=transfer.slope() * 1e6,
                   model_enable_kick_fc=enable_kick * 1e15,
                   model_kvco_mhz_per_v=kick["kvco"] / 1e6, kick_kvco_up_mhz_per_v=kick["kvco_up"] / 1e6,
                   kick_kvco_down_mhz_per_v=kick["kvco_down"] / 1e6, step_kvco_mhz_per_v=step["kvco"] / 1e6,
                   step_kvco_up_mhz_per_v=step["kvco_up"] / 1e6, step_kvco_down_mhz_per_v=step["kvco_down"] / 1e6)
    return model, figures


def transistors(sim):
    """The whole loop on transistors, 3 us with trap and a 20 ps step, against the model."""
    cpu = _cpu()
    band, v, f, vctrl = ring_curve(sim, 31 * FREF)
    figures = dict(band=band, start_vctrl_v=vctrl)
    model, model_figures = model_for(sim, band, vctrl)
    figures.update(model_figures)
    figures["dc_kvco_mhz_per_v"] = float(np.polyval(np.polyder(np.polyfit(v, f, 2)), vctrl)) / 1e6
    report(sim, "transistors", figures)

    whole = LoopRun(sim, band, 64, vctrl, name="transistors").run()
    figures.update(whole.lock_figures())
    figures.update(start_frequency_mhz=whole.start_frequency / 1e6, first_error_ps=whole.first_error * 1e12,
                   loop_cpu_seconds=whole.cpu_seconds)
    report(sim, "transistors", figures)
    figures["agreement_pct"] = whole.agreement_pct(model)
    figures["cpu_seconds"] = _cpu() - cpu
    report(sim, "transistors", figures)
    return figures


def report(sim, name, figures):
    lines = [f"{key} = {float(value):.6g}" for key, value in figures.items()]
    (sim.workdir / f"{name}.txt").write_text("\n".join(lines) + "\n")


def pump_offsets(sim):
    """Static phase offsets of detector and pump from the locked pump deck at vdd/3, vdd/2 and 2vdd/3, in
    seconds."""
    deck = with_includes((sim.root / "benches" / "pump.spice").read_text())
    figures, _ = sim.run("pump_locked", deck)
    return [figures[f"phase_offset_{name}_ps"] * 1e-12 for name in ("lo", "mid", "hi")]


def pump_offset(sim, vctrl, offsets):
    """The offset at vctrl, linear between the pump deck's three locks."""
    return float(np.interp(vctrl, transfer_voltages(sim.vdd), offsets))


def near_lock(sim, band, v, f, vctrl):
    """The ring curve with two more points NEAR_LOCK of vdd either side of the lock point.

    The settling run's stand-in is piecewise linear between its points, so with the window's three alone its
    gain at the lock point is the chord from vdd/3, well above the ring's own gain there."""
    fractions = [vctrl / sim.vdd - NEAR_LOCK, vctrl / sim.vdd + NEAR_LOCK]
    with ThreadPoolExecutor(max_workers=2) as pool:
        runs = [pool.submit(oscillator._job, sim, "near", sim.temp, band, 64, fraction,
                            1.15 * float(np.interp(fraction * sim.vdd, v, f)), 1.3) for fraction in fractions]
        points = list(zip(v, f)) + [(fraction * sim.vdd, run.result()[0]) for fraction, run in zip(fractions, runs)]
    v_all, f_all = np.array(sorted(points)).T
    if np.any(np.diff(v_all) <= 0) or np.any(np.diff(f_all) <= 0):
        raise measure.MeasurementError("the ring curve near the lock point does not rise with vctrl")
    return v_all, f_all


def settling_ring(sim, band, controls, frequencies):
    """Ring stand-in run by the v2i current into an equal load, fitted to the ring curve at this corner."""
    _, folder = sim.run("v2i_load", sim.deck("loop_v2i_load"), {"TRIM": 64})
    sweep, (current,) = measure.read_wrdata(folder / "v2i_load.txt", 1)
    currents = [current[0]] + list(np.interp(controls, sweep, current)) + [current[-1]]
    return fitted_current_ring(band, currents, frequencies)


def ten_cycles(sim, band, vctrl, stepped):
    """Ten reference cycles on transistors from N x Fref with the reference 200 ps late, and the ring's own
    phase over the same cycles with the pump held off, which the model takes as its disturbance."""
    target = 31 * FREF
    # The ring in the loop runs a little off its bench curve, so free runs move vctrl onto N x Fref. The 5 mV
    # step's gain reads a few percent off the gain over a larger move, so a second run corrects along the secant.
    trial = LoopRun(sim, band, 64, vctrl, stop=PUMP_OFF, name="cycles_trial")
    trial_frequency = trial.free_frequency()
    vsecond = vctrl + (target - trial_frequency) / stepped.result()["kvco"]
    second = LoopRun(sim, band, 64, vsecond, stop=PUMP_OFF, name="cycles_second")
    second_frequency = second.free_frequency()
    if second_frequency == trial_frequency:
        raise measure.MeasurementError("the two free runs before the ten cycles read the same frequency")
    slope = (second_frequency - trial_frequency) / (vsecond - vctrl)
    vlock = vsecond + (target - second_frequency) / slope
    cycles = LoopRun(sim, band, 64, vlock, step_error=CYCLES_STEP, name="cycles").time_from(second, target)
    cycles.stop = cycles.pump_start + CYCLES_SPAN * PERIOD
    with ThreadPoolExecutor(max_workers=1) as pool:
        drift = pool.submit(cycles.free_drift, CYCLES)
        cycles.run()
        drift = drift.result()
    figures = dict(cycles_trial_frequency_mhz=trial_frequency / 1e6, cycles_second_frequency_mhz=second_frequency / 1e6,
                   secant_kvco_mhz_per_v=slope / 1e6, lock_vctrl_v=vlock,
                   cycles_free_drift_ps=drift[-1] * 1e12)
    return cycles, drift, figures


def bench(sim):
    """The settling run, with the ring and divider fitted at this corner and every other block on transistors,
    and ten reference cycles with every block on transistors, started on N x Fref; the model's measurements and
    the ten cycles run beside the settling run."""
    target = 31 * FREF
    band, v, f, vctrl = ring_curve(sim, target)

    # The CPU figure counts every run of the bench.
    cpu = _cpu()
    with ThreadPoolExecutor(max_workers=3) as pool:
        stepped = pool.submit(kvco.measure_kvco, sim, band, 64, vctrl)
        measured = pool.submit(model_for, sim, band, vctrl, stepped)
        timed = pool.submit(ten_cycles, sim, band, vctrl, stepped)
        settling = LoopRun(sim, band, 64, vctrl, behavioural=("ring", "divider"), step=SETTLING_STEP,
                           fitted={"ring": settling_ring(sim, band, *near_lock(sim, band, v, f, vctrl))},
                           name="settling").run()
        model, figures = measured.result()
        cycles, drift, cycle_figures = timed.result()
    figures["cpu_seconds"] = _cpu() - cpu

    # SETTLING RUN
    figures["dc_kvco_mhz_per_v"] = float(np.polyval(np.polyder(np.polyfit(v, f, 2)), vctrl)) / 1e6
    figures.update({f"settling_{key}": value for key, value in settling.lock_figures().items()})
    figures["settling_start_frequency_mhz"] = settling.start_frequency / 1e6
    figures["settling_agreement_pct"] = settling.agreement_pct(model)
    # The loop rests anywhere in the window, so the detector and pump's offset at its ends counts as well.
    figures["static_phase_error_ps"] = max(figures["settling_static_phase_error_ps"],
                                           *(abs(figures[f"pump_offset_{end}_ps"]) for end in ("lo", "mid", "hi")))

    # TEN CYCLES ON TRANSISTORS
    figures.update(cycle_figures)
    figures["cycles_start_frequency_mhz"] = cycles.start_frequency / 1e6
    figures["cycles_first_error_ps"] = cycles.first_error * 1e12
    figures.update(cycles.cycle_figures(CYCLES, model, drift))
    figures["power_mw"] = figures["cycles_power_mw"]

    figures["agreement_pct"] = max(figures["settling_agreement_pct"], figures["cycles_agreement_pct"])
    checks = ("settling_locked", "cycles_fdiv_count_ok", "cycles_ring_count_ok", "cycles_correction_ok")
    figures["locked"] = int(all(figures[key] == 1 for key in checks))
    figures.update(start_band=band, start_vctrl_v=vctrl)
    return figures

def main(argv=None):
    """make loop-transistors: the whole transistor loop at one corner, on the development headers."""
    from benches.dev import CORNERS, simulator

    parser = argparse.ArgumentParser()
    parser.add_argument("run", choices=["transistors"])
    parser.add_argument("--corner", default="tt", choices=sorted(CORNERS))
    parser.add_argument("--drawn", nargs="*", default=[],
                        help="netlists of drawn cells in place of their schematics, for example build/extracted/ring.spice")
    args = parser.parse_args(argv)

    sim = simulator(args.corner, Path(__file__).resolve().parent.parent / "build" / "loop" / args.corner, *args.drawn)
    figures = transistors(sim)
    for key, value in figures.items():
        print(f"{key} = {float(value):.6g}")

if __name__ == "__main__":
    main()
