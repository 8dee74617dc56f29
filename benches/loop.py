"""Closed loop at N = 31: pump off for 100 ns, then a 1 ns reference step, compared with the model."""

import resource

import numpy as np

from assure_lock import measure
from assure_lock.model import Loop, phase_step
from benches.netlists import divider_netlist, kit_cells, with_stand_ins

FREF = 32e6
PERIOD = 1 / FREF
PUMP_OFF = 100e-9
STEP = 1e-9
LOCK_WINDOW = 0.5e-6
LOCK_ERROR = 100e-12
BUFFER = "sky130_fd_sc_hd__buf_2"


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
    codes.update(icp0=icp & 1, icp1=(icp >> 1) & 1, bias_pd=0, settle=0, preset_mid=0)
    return codes


def _cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


class LoopRun:
    def __init__(self, sim, band, trim, vctrl, ndiv=31, behavioural=(), stop=3e-6, step=20e-12):
        self.sim = sim
        self.band, self.trim, self.vctrl, self.ndiv = band, trim, vctrl, ndiv
        self.behavioural = tuple(behavioural)
        self.stop, self.step = stop, step
        tag = "_".join(self.behavioural) or "transistors"
        self.name = f"loop_{tag}"

    def _values(self, folder, ref_delay, pump_start, stop):
        netlist = self.sim.netlist
        if self.behavioural:
            netlist = with_stand_ins(netlist, self.behavioural, folder)
        return dict(
            NETLIST=netlist,
            DIVIDER=divider_netlist(self.behavioural),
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
        folder = self.sim.workdir / f"{self.name}_{suffix}"
        folder.mkdir(parents=True, exist_ok=True)
        values = self._values(folder, ref_delay, pump_start, stop)
        _, folder = self.sim.run(f"{self.name}_{suffix}", self.sim.deck("loop"), values)
        time, (ref, fdiv, vctrl, current) = measure.read_wrdata(folder / "loop.txt", 4)
        return time, ref, fdiv, vctrl, -current

    def run(self):
        vdd = self.sim.vdd

        # ring alone: fdiv edges with the pump off fix the start frequency and the step's timing
        time, ref, fdiv, _, _ = self._simulate("free", 0.0, 1.0, PUMP_OFF)
        free_edges = measure.crossings(time, fdiv, vdd / 2)
        free_edges = free_edges[free_edges > 10e-9]
        if free_edges.size < 2:
            raise measure.MeasurementError(f"only {free_edges.size} fdiv edges in the first {PUMP_OFF * 1e9:.0f} ns")
        fdiv_period = np.mean(np.diff(free_edges))
        self.start_frequency = self.ndiv / fdiv_period
        next_edge = free_edges[-1] + fdiv_period
        while next_edge < PUMP_OFF:
            next_edge += fdiv_period
        pump_start = next_edge - 5e-9
        ref_edges = measure.crossings(time, ref, vdd / 2)
        if ref_edges.size < 1:
            raise measure.MeasurementError("no reference edge in the free run")
        # the driver's own delay is kept: shift the source so the node's edge lands 1 ns late
        ref_delay = (next_edge + STEP - ref_edges[0]) % PERIOD

        cpu = _cpu()
        time, ref, fdiv, vctrl, current = self._simulate("step", ref_delay, pump_start, self.stop)
        self.cpu_seconds = _cpu() - cpu
        self.time, self.vctrl_wave = time, vctrl

        ref_edges = measure.crossings(time, ref, vdd / 2)
        fdiv_edges = measure.crossings(time, fdiv, vdd / 2)
        fdiv_edges = fdiv_edges[fdiv_edges > pump_start]
        self.errors = measure.phase_errors(ref_edges, fdiv_edges)
        self.first_error = self.errors[0]

        window = ref_edges[ref_edges >= self.stop - LOCK_WINDOW]
        counts = measure.counts_between(fdiv_edges, window)
        last = fdiv_edges >= window[0]
        self.locked = int(bool(np.all(counts == 1)) and bool(np.all(np.abs(self.errors[last]) < LOCK_ERROR)))
        self.static_phase_error = float(np.mean(self.errors[-16:]))
        self.power = measure.mean_power(time, current, vdd, self.stop - LOCK_WINDOW, self.stop)
        return self

    def agreement_pct(self, loop):
        """Largest difference of transistor and model phase errors, as a share of the 1 ns step."""
        model = phase_step(loop, self.first_error, len(self.errors), self.start_frequency)
        return float(np.max(np.abs(model - self.errors)) / STEP * 100.0)

    def figures(self):
        return {
            "locked": self.locked,
            "static_phase_error_ps": abs(self.static_phase_error) * 1e12,
            "power_mw": self.power * 1e3,
            "cpu_seconds": self.cpu_seconds,
            "start_frequency_mhz": self.start_frequency / 1e6,
            "first_error_ps": self.first_error * 1e12,
        }
