"""Jitter estimate at 992 MHz: the drawn ring's impulse sensitivity, .noise of every source, the loop's shaping."""

import argparse
import math
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from assure_lock import measure
from assure_lock import noise
from assure_lock.lockpoint import kvco_model, tracked_code
from assure_lock.model import Loop, jitter_transfer
from benches.netlists import BIAS_FOR_PUMP, subcircuits

F0 = 992e6
FREF = 32e6
NDIV = 31
BAND_LOW, BAND_HIGH = 10e3, 16e6
OFFSET = 1e6                 # phase noise and figure of merit offset
NODES = ("n1", "n2", "n3")
RING_PORTS = ("band0", "band1", "band2", "band3", "istarve_p", "istarve_n", "istatic_p", "istatic_n", "pd",
              "p1", "p2", "p3", "vdd", "vss")
LINES = {"p": "istarve_p", "n": "istarve_n", "static_p": "istatic_p", "static_n": "istatic_n"}
# A, drawn from a p line or pushed into an n line. The static lines' filters integrate the step, about
# 0.3 mV/ns for 2 uA, so their steps are smaller to keep the ramp within a few mV over a window.
LINE_STEPS = {"p": 2e-6, "n": 2e-6, "static_p": 0.25e-6, "static_n": 0.25e-6}
LINE_WINDOW = 80             # cycles a step window, of which the first half settles
PHASES = 24                  # single kicks, one at each 1/24 of a cycle
DOUBLED = (0, 6, 12, 18)     # phases of the kicks at twice the charge
GAP_LIMIT = 1.5 / PHASES     # cycles between neighbouring kick phases
KICK = 2e-15                 # C, about 1 % of a node's swing charge
KICK_WIDTH = 20e-12
WARM = 40                    # cycles before the first kick
SPACING = 8                  # cycles from kick to kick
POINTS = 200                 # steps a cycle
SLOW_MARGIN = 1.05           # run length over the nominal cycles, for a ring below F0
BIAS_POINTS = 24
SOURCES = ("ring", "v2i", "bias", "pump", "filter_resistor", "reference")


class NoiseBenchError(RuntimeError):
    pass


def probe_netlist(sim):
    """The ring as simulated, with its three stage nodes as extra ports, for kicks and forcing sources."""
    cells = subcircuits(sim.netlist.read_text())
    if "ring" not in cells:
        raise NoiseBenchError(f"no ring in {sim.netlist}")
    text = cells["ring"]
    head, _, body = text.partition("\n")
    if not re.match(r"(?i)^\.subckt\s+ring\s", head):
        raise NoiseBenchError(f"unexpected ring header {head!r}")
    ports = tuple(port.lower() for port in head.split()[2:])
    if ports != RING_PORTS:
        raise NoiseBenchError(f"ring ports {' '.join(ports)} in {sim.netlist}, not {' '.join(RING_PORTS)}")
    for node in NODES:
        if not re.search(rf"\s{node}\s", body):
            raise NoiseBenchError(f"node {node} not in the ring netlist")
    path = sim.workdir / "ring_probe.spice"
    path.write_text(re.sub(r"(?i)^\.subckt\s+ring\s", ".subckt ring_probe ", head) + " " + " ".join(NODES) + "\n" + body)
    return path


# IMPULSE SENSITIVITY

def kick_plan():
    """Cycle, phase and charge of every kick: single kicks over one cycle, then the doubled ones.

    The single kicks alternate in sign, so the delay that the ring gathers from the kicks before stays
    within about one kick's and each kick falls near its planned phase. Kicks of one sign gathered up to
    0.027 of a cycle on the extracted ring at tt, which opened the gap between the first and the last
    phase to 0.057 of a cycle. The doubled kicks are positive, as are the single kicks at their phases."""
    count = PHASES + len(DOUBLED)
    cycles = WARM + SPACING * np.arange(count)
    phases = np.r_[np.arange(PHASES), DOUBLED] / PHASES
    charges = np.r_[KICK * (-1.0) ** np.arange(PHASES), np.full(len(DOUBLED), 2 * KICK)]
    return cycles, phases, charges


def kick_schedule(edges):
    """Kick times on the ring's own rising edges of n1 from a run without kicks, and their charges."""
    cycles, phases, charges = kick_plan()
    return noise.kick_times(edges, cycles, phases), charges


def check_kick_phases(phases):
    """Largest gap between neighbouring kick phases in cycles; a gap over GAP_LIMIT leaves the impulse
    sensitivity unsampled there, and fails."""
    gap = noise.largest_phase_gap(np.mod(phases, 1.0))
    if gap > GAP_LIMIT:
        raise NoiseBenchError(f"the kicks leave {gap:.4f} of a cycle between neighbouring phases, "
                              f"more than {GAP_LIMIT:.4f}")
    return gap


def kick_source(times, charges):
    peak = 2 * charges / KICK_WIDTH
    points = ["0 0"]
    for t, i in zip(times, peak):
        points += [f"{t - KICK_WIDTH / 2:.6e} 0", f"{t:.6e} {i:.6e}", f"{t + KICK_WIDTH / 2:.6e} 0"]
    return " ".join(points)


def mid_swing(time, waves, start, stop):
    inside = (time > start) & (time < stop)
    return 0.5 * (min(w[inside].min() for w in waves) + max(w[inside].max() for w in waves))


def free_run(sim, probe, point):
    """The ring at the point with no kick, as long as a kick run: the n1 rising edges that the kicks are
    timed on, and the frequency over the kicks' span."""
    cycles, _, _ = kick_plan()
    period = 1 / F0
    stop = SLOW_MARGIN * (cycles[-1] + SPACING + 4) * period
    values = dict(PROBE=probe, BAND=point["band"], TRIM=point["trim"], VCTRL=f"{point['vctrl']:.5f}", NODE="n1",
                  KICKS=f"0 0 {stop:.6e} 0", TSTEP=f"{period / POINTS:.5e}", TSTOP=f"{stop:.5e}")
    _, folder = sim.run("ring_isf_free", sim.deck("ring_isf"), values)
    time, waves = measure.read_wrdata(folder / "nodes.txt", 3)
    level = mid_swing(time, waves, 0.5 * WARM * period, (WARM - 1) * period)
    edges = measure.crossings(time, waves[0], level, "rise")
    if edges.size < cycles[-1] + SPACING + 2:
        raise NoiseBenchError(f"ring_isf_free: {edges.size} rising edges of n1, {cycles[-1] + SPACING + 2} needed")
    first, last = edges[cycles[0]], edges[cycles[-1] + 1]
    return dict(edges=edges, values=values, frequency=(cycles[-1] + 1 - cycles[0]) / (last - first))


def isf_run(sim, probe, point, node, free):
    """One transient with every kick into node, each kick timed on the free run's own edges: phases of the
    kicks, delays and the node voltages."""
    times, charges = kick_schedule(free["edges"])
    values = dict(free["values"], NODE=node, KICKS=kick_source(times, charges))
    _, folder = sim.run(f"ring_isf_{node}", sim.deck("ring_isf"), values)
    time, waves = measure.read_wrdata(folder / "nodes.txt", 3)
    level = mid_swing(time, waves, times[0] / 2, times[0] - 1 / free["frequency"])
    reference = measure.crossings(time, waves[0], level, "rise")
    phases = noise.kick_phases(reference, times)
    try:
        gap = check_kick_phases(phases[:PHASES])
    except NoiseBenchError as error:
        raise NoiseBenchError(f"ring_isf_{node}: {error}") from error
    # every edge of the three nodes carries the delay; the median of the six trains drops a train whose
    # edge falls on the kick itself
    trains = [measure.crossings(time, w, level, edge) for w in waves for edge in ("rise", "fall")]
    shifts = np.median([noise.kick_shifts(train, times, 3, 2, 3) for train in trains], axis=0)
    return dict(time=time, waves=waves, reference=reference, kicks=times, phases=phases, gap=gap, delays=shifts,
                charges=charges)


def impulse_sensitivity(run):
    """s/C at the single kicks' phases, sorted, and the doubled kick's ratio to twice the single response."""
    single = slice(0, PHASES)
    phases, delays, charges = run["phases"][single], run["delays"][single], run["charges"][single]
    order = np.argsort(phases)
    phases, isf = phases[order], (delays / charges)[order]
    doubled = run["delays"][PHASES:] / run["charges"][PHASES:]
    expected = noise.periodic_interp(phases, isf, run["phases"][PHASES:])
    pick = int(np.argmax(np.abs(expected)))
    return phases, isf, doubled[pick] / expected[pick] - 1


def bias_points(run, count=BIAS_POINTS):
    """Node voltages at count phases of the last whole cycle before the first kick, from the n1 rising edge."""
    time, waves, reference = run["time"], run["waves"], run["reference"]
    first_kick = run["kicks"][0]
    start = reference[reference < first_kick - 1.2 / F0][-1]
    stop = reference[reference > start][0]
    at = start + (stop - start) * np.arange(count) / count
    return np.arange(count) / count, np.array([[np.interp(t, time, w) for w in waves] for t in at])


# LINE GAINS

def window_mean(time, value, start, stop):
    inside = (time >= start) & (time <= stop)
    t, v = time[inside], value[inside]
    if t.size < 10:
        raise NoiseBenchError(f"too few points from {start:.3g} to {stop:.3g} s")
    return float(np.sum(np.diff(t) * (v[1:] + v[:-1]) / 2) / (t[-1] - t[0]))


def step_source(start, stop, current):
    return f"0 0 {start:.5e} 0 {start + 1e-9:.5e} {current:.3e} {stop:.5e} {current:.3e} {stop + 1e-9:.5e} 0"


def line_gains(sim, point):
    """Hz per volt of each starve line, from a small current step on each in turn."""
    period = 1 / F0
    starts = [(k + 1) * LINE_WINDOW * period for k in range(len(LINES) + 1)]
    stop = starts[-1]
    values = dict(PROBE=sim.workdir / "ring_probe.spice", BAND=point["band"], TRIM=point["trim"],
                  VCTRL=f"{point['vctrl']:.5f}", TSTEP=f"{period / 50:.5e}", TSTOP=f"{stop:.5e}")
    for k, name in enumerate(LINES):
        values[f"STEP_{name.upper()}"] = step_source(starts[k], starts[k + 1], LINE_STEPS[name])
    _, folder = sim.run("ring_line_gain", sim.deck("ring_line_gain"), values)
    time, (ring, *lines) = measure.read_wrdata(folder / "lines.txt", 1 + len(LINES))
    level = 0.5 * (ring.min() + ring.max())
    edges = measure.crossings(time, ring, level, "rise")
    states = []
    for start, end in zip([0.0] + starts[:-1], starts):
        inside = edges[(edges >= start + LINE_WINDOW * period / 2) & (edges <= end - period)]
        if inside.size < 10:
            raise NoiseBenchError(f"ring_line_gain: {inside.size} edges from {start:.3g} s")
        first, last = inside[0], inside[-1]
        states.append([(inside.size - 1) / (last - first)] + [window_mean(time, line, first, last) for line in lines])
    try:
        gains = noise.line_gains(states)
    except noise.NoiseError as error:
        raise NoiseBenchError(f"ring_line_gain: {error}") from error
    return dict(zip(LINES, map(float, gains)), f_ring=float(states[0][0]))


# RING DEVICE NOISE AT THE BIAS POINTS

def ring_noise(sim, probe, point, voltages):
    """Flicker and white density of every ring device into each held node at each bias point."""
    lines = []
    for k, levels in enumerate(voltages):
        lines += [f"alter vhold{j + 1} dc = {v:.6f}" for j, v in enumerate(levels)]
        for j, node in enumerate(NODES):
            lines += [f"noise v(sense{j + 1}) vdd dec 1 1e5 1e9 1", "setplot noise1",
                      f"write ring_noise_{k}_{node}.raw", "destroy all"]
    values = dict(PROBE=probe, BAND=point["band"], TRIM=point["trim"], VCTRL=f"{point['vctrl']:.5f}",
                  ANALYSES="\n".join(lines))
    _, folder = sim.run("ring_noise", sim.deck("ring_noise"), values)
    result = {}
    for k in range(len(voltages)):
        for node in NODES:
            vectors = noise.read_raw(folder / f"ring_noise_{k}_{node}.raw")
            frequency = vectors["frequency"]
            if not np.allclose(frequency, [1e5, 1e6, 1e7, 1e8, 1e9], rtol=1e-6):
                raise NoiseBenchError(f"ring_noise: unexpected frequencies {frequency}")
            devices = {name: value for name, value in noise.device_noise(vectors).items() if ".xring." in name}
            if not devices:
                raise NoiseBenchError(f"ring_noise: no ring device at point {k}, node {node}")
            result[(k, node)] = devices
    return result


def ring_rate_psd(offsets, isfs, phases, device_noise):
    """Timing-rate PSD of the ring's own devices through each node's impulse sensitivity."""
    rate = np.zeros_like(offsets)
    count = len(phases)
    for node in NODES:
        isf = noise.periodic_interp(*isfs[node], phases)
        names = sorted(set().union(*(device_noise[(k, node)] for k in range(count))))
        flicker = np.zeros((len(names), count))
        white = np.zeros((len(names), count))
        slope = np.ones(len(names))
        for d, name in enumerate(names):
            low = np.zeros(count)
            high = np.zeros(count)
            for k in range(count):
                if name not in device_noise[(k, node)]:
                    continue
                flicker_power, white_power = device_noise[(k, node)][name]
                flicker[d, k] = math.sqrt(flicker_power[0])
                white[d, k] = white_power[-1]
                low[k], high[k] = flicker_power[0], flicker_power[1]
            strongest = int(np.argmax(low))
            if low[strongest] > 0 and high[strongest] > 0:
                slope[d] = math.log10(low[strongest] / high[strongest])
        rate += noise.cyclostationary_rate_psd(offsets, isf, flicker, slope, white, 1e5)
    return rate


# V-TO-I AND BIAS

V2I_GROUPS = (
    ("v2i_fast", re.compile(r"\.xv2i\.x?(mpfd|mpfc|mnfd|mnfm|mnfs)\.")),
    ("v2i_input", re.compile(r"\.xv2i\.x?(mni|rd\d*|mnl|mnx|mnxs\d+|rx\d+|mnxl)\.")),
    ("v2i_static", re.compile(r"\.xv2i\.")),
    ("bias", re.compile(r"\.xbias\.")),
)


def group_of(name, groups):
    for group, pattern in groups:
        if pattern.search(name):
            return group
    return None


def v2i_noise(sim, point, gains):
    """Frequency noise (Hz^2/Hz) of each V-to-I group and of the bias, on the .noise sweep's frequencies."""
    values = dict(BAND=point["band"], TRIM=point["trim"], VCTRL=f"{point['vctrl']:.5f}", KP=f"{gains['p']:.6e}",
                  KN=f"{gains['n']:.6e}", KSP=f"{gains['static_p']:.6e}", KSN=f"{gains['static_n']:.6e}")
    _, folder = sim.run("v2i_noise", sim.deck("v2i_noise"), values)
    vectors = noise.read_raw(folder / "v2i_noise.raw")
    frequency = vectors["frequency"]
    groups = {group: np.zeros_like(frequency) for group, _ in V2I_GROUPS}
    counts = dict.fromkeys(groups, 0)
    for name, (flicker, white) in noise.device_noise(vectors).items():
        group = group_of(name, V2I_GROUPS)
        if group is not None:
            groups[group] += flicker + white
            counts[group] += 1
    for group, psd in groups.items():
        if counts[group] == 0:
            raise NoiseBenchError(f"v2i_noise: no device in group {group}")
        if not np.all(psd > 0):
            raise NoiseBenchError(f"v2i_noise: no noise in group {group}")
    return frequency, groups


# PUMP, FILTER RESISTOR AND REFERENCE

def spectrum_sum(vectors, select=lambda name: True):
    flicker = white = 0.0
    for name, (f_power, w_power) in noise.device_noise(vectors).items():
        if select(name):
            flicker = flicker + f_power
            white = white + w_power
    return flicker, white


def pump_noise(sim, iref_lines):
    """Output current noise of the pump with both switches on: frequency, flicker and white, A^2/Hz."""
    figures, folder = sim.run("cp_noise", sim.deck("cp_noise"), {"IREF": iref_lines})
    vectors = noise.read_raw(folder / "cp_noise.raw")
    flicker, white = spectrum_sum(vectors)
    return vectors["frequency"], flicker, white


def filter_noise(sim, load):
    """vctrl noise of the filter with the pump off, V^2/Hz."""
    _, folder = sim.run("filter_noise", sim.deck("filter_noise"), {"CLOAD": f"{load:.5e}"})
    vectors = noise.read_raw(folder / "filter_noise.raw")
    return vectors["frequency"], vectors["onoise_spectrum"] ** 2


def reference_noise(sim, kit_cells):
    """Timing PSD of the reference edges that the driver adds, on the .noise sweep's frequencies.

    Below half the reference the driver's input-referred noise moves its switching point, so it is read
    against the edge rate at its input. Its output noise above that folds onto the edge samples as white
    timing noise, read against the output's edge rate. Both are taken at the frozen switching point, which
    the edge passes through in a fraction of a nanosecond, so the folded part is an upper estimate."""
    figures, folder = sim.run("ref_noise", sim.deck("ref_noise"), {"KITCELLS": kit_cells})
    for key in ("ref_slope_v_per_s", "ref_input_slope_v_per_s", "ref_bias_v"):
        if key not in figures:
            raise NoiseBenchError(f"ref_noise: no {key}")
    if abs(figures["ref_bias_v"] - sim.vdd / 2) > 0.1 * sim.vdd:
        raise NoiseBenchError(f"ref_noise: driver held at {figures['ref_bias_v']:.3f} V, not at its switching point")
    vectors = noise.read_raw(folder / "ref_noise.raw")
    frequency = vectors["frequency"]
    output, source = vectors["onoise_spectrum"] ** 2, vectors["inoise_spectrum"] ** 2
    slope, input_slope = figures["ref_slope_v_per_s"], figures["ref_input_slope_v_per_s"]
    above, below = frequency >= FREF / 2, frequency <= FREF / 2

    def area(f, psd):
        return float(np.sum(np.diff(f) * (psd[1:] + psd[:-1]) / 2))

    folded = area(frequency[above], output[above]) / slope ** 2
    slow = source / input_slope ** 2
    timing = slow + noise.sampled_edge_psd(math.sqrt(folded), FREF)
    sigma = math.sqrt(area(frequency[below], slow[below]) + folded)
    return frequency, timing, sigma, slope


# ESTIMATE

def operating_point(plant):
    """Band, trim and vctrl of the lock at 992 MHz: the band that the search picks at mid-rail, and the trim
    code that tracking settles on at the corner's own temperature."""
    band = min(range(16), key=lambda b: abs(plant.frequency(b, 64, plant.vdd / 2) - F0))
    trim, vctrl = tracked_code(plant, band, 64, F0)
    if vctrl is None:
        raise NoiseBenchError(f"no lock point for {F0 / 1e6:g} MHz on band {band}")
    return dict(band=band, trim=trim, vctrl=vctrl)


def on_grid(grid, frequency, psd):
    return np.exp(np.interp(np.log(grid), np.log(frequency), np.log(psd)))


def estimate(sim, point, loop, icp_lines, pump_on, load, kit_cells):
    """Every source's output timing PSD at 992 MHz in lock, the integrated jitter and the ring's figures.

    point: band, trim, vctrl of the lock; loop: the model's Loop at that point; pump_on: seconds that the
    pump conducts in a locked cycle (the detector's reset pulse)."""
    probe = probe_netlist(sim)
    with ThreadPoolExecutor(max_workers=8) as pool:
        freed = pool.submit(free_run, sim, probe, point)
        gained = pool.submit(line_gains, sim, point)
        pumped = pool.submit(pump_noise, sim, icp_lines)
        filtered = pool.submit(filter_noise, sim, load)
        referenced = pool.submit(reference_noise, sim, kit_cells)
        free = freed.result()
        kicked = {node: pool.submit(isf_run, sim, probe, point, node, free) for node in NODES}
        runs = {node: future.result() for node, future in kicked.items()}
        gains = gained.result()
        bias_phases, voltages = bias_points(runs["n1"])
        devices = pool.submit(ring_noise, sim, probe, point, voltages)
        v2i = pool.submit(v2i_noise, sim, point, gains)
        device_noise = devices.result()
        v2i_frequency, v2i_groups = v2i.result()
        pump_frequency, pump_flicker, pump_white = pumped.result()
        filter_frequency, filter_psd = filtered.result()
        reference_frequency, reference_psd, reference_sigma, reference_slope = referenced.result()

    figures = {}
    isfs, linearity = {}, []
    for node, run in runs.items():
        phases, isf, error = impulse_sensitivity(run)
        isfs[node] = (phases, isf)
        linearity.append(error)
    figures["isf_max_ps_per_fc"] = max(np.abs(isf).max() for _, isf in isfs.values()) * 1e-3
    figures["isf_linearity_pct"] = 100 * max(linearity, key=abs)
    figures.update({f"line_gain_{name}_mhz_per_v": gains[name] / 1e6 for name in LINES})
    figures.update(isf_ring_mhz=free["frequency"] / 1e6,
                   isf_largest_gap_cycles=max(run["gap"] for run in runs.values()))

    # OPEN-LOOP TIMING PSD OF EACH SOURCE
    grid = np.unique(np.r_[np.geomspace(1e3, 1e8, 301), OFFSET])
    open_loop = {"ring": noise.timing_from_rate(grid, ring_rate_psd(grid, isfs, bias_phases, device_noise))}
    v2i_parts = {group: noise.timing_from_frequency(grid, on_grid(grid, v2i_frequency, psd), F0)
                 for group, psd in v2i_groups.items()}
    open_loop["v2i"] = sum(psd for group, psd in v2i_parts.items() if group != "bias")
    open_loop["bias"] = v2i_parts["bias"]
    open_loop["filter_resistor"] = noise.timing_from_frequency(
        grid, loop.kvco ** 2 * on_grid(grid, filter_frequency, filter_psd), F0)
    duty = pump_on * FREF
    pump_current = noise.switched_current_psd(on_grid(grid, pump_frequency, pump_white),
                                              on_grid(grid, pump_frequency, pump_flicker), duty)
    # a noise charge moves the lock point by itself over the transfer's slope, not over the DC current
    open_loop["pump"] = pump_current * (loop.period / loop.gain) ** 2
    open_loop["reference"] = on_grid(grid, reference_frequency, reference_psd)

    # THE LOOP'S SHAPING
    transfer = jitter_transfer(loop, grid)
    low_pass = np.abs(transfer) ** 2
    high_pass = np.abs(1 - transfer) ** 2
    shaped = {name: psd * (low_pass if name in ("pump", "reference") else high_pass) for name, psd in open_loop.items()}
    total = sum(shaped.values())
    for name in SOURCES:
        figures[f"jitter_{name}_ps"] = noise.integrated_rms(grid, shaped[name], BAND_LOW, BAND_HIGH) * 1e12
    for group, psd in v2i_parts.items():
        if group != "bias":
            figures[f"jitter_{group}_ps"] = noise.integrated_rms(grid, psd * high_pass, BAND_LOW, BAND_HIGH) * 1e12
    figures["jitter_ps"] = noise.integrated_rms(grid, total, BAND_LOW, BAND_HIGH) * 1e12

    # FREE-RUNNING RING
    at = int(np.argmin(np.abs(grid - OFFSET)))
    free = open_loop["ring"] + open_loop["v2i"] + open_loop["bias"]
    figures["ring_pn_1mhz_dbc"] = float(noise.phase_noise_dbc(open_loop["ring"][at], F0))
    figures["oscillator_pn_1mhz_dbc"] = float(noise.phase_noise_dbc(free[at], F0))
    figures.update(pump_duty_pct=100 * duty, reference_edge_jitter_fs=reference_sigma * 1e15,
                   reference_slope_v_per_ns=reference_slope * 1e-9)

    columns = [noise.phase_noise_dbc(shaped[name], F0) for name in SOURCES]
    columns += [noise.phase_noise_dbc(total, F0), noise.phase_noise_dbc(free, F0)]
    table = np.column_stack([grid] + columns)
    header = "frequency_hz " + " ".join(SOURCES) + " total free_running"
    np.savetxt(sim.workdir / "jitter_spectrum.txt", table, fmt="%.6e", header=header)
    return figures


def main(argv=None):
    """The jitter estimate at one corner on the development headers, around a parameter set of the model."""
    from assure_lock.plant import Plant, load_parameters
    from benches.dev import CORNERS, simulator
    from benches.netlists import kit_cells
    from benches.pump import DEFAULT_CODE

    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt", choices=sorted(CORNERS))
    parser.add_argument("--params", required=True, help="the corner's params.toml from a blocks run")
    parser.add_argument("--load", type=float, default=0.9e-12, help="capacitance of the blocks on vctrl, F")
    parser.add_argument("--ring", default="build/extracted/ring.spice",
                        help="ring netlist, the extracted ring unless given (build/cells/ring.spice for the schematic)")
    parser.add_argument("--workers", type=int, default=3, help="ngspice runs at once")
    parser.add_argument("--point", nargs=3, type=float, metavar=("BAND", "TRIM", "VCTRL"),
                        help="lock point in place of the parameter set's, for a ring that it does not describe")
    parser.add_argument("--kvco", type=float, help="Kvco at the point in Hz/V, in place of the parameter set's")
    args = parser.parse_args(argv)
    root = Path(__file__).resolve().parent.parent
    ring = Path(args.ring) if Path(args.ring).is_absolute() else root / args.ring
    if not ring.exists():
        raise NoiseBenchError(f"{ring} missing")
    folder = root / "build" / "noise" / args.corner
    sim = simulator(args.corner, folder, ring, workers=args.workers)
    params = load_parameters(args.params)
    plant = Plant(params, temp=sim.temp)
    if args.point:
        point = dict(band=int(args.point[0]), trim=int(args.point[1]), vctrl=args.point[2])
    else:
        point = operating_point(plant)
    kvco = args.kvco or kvco_model(plant, point["band"], point["trim"], point["vctrl"])
    icp = 0.5 * (params["pump"]["up"][DEFAULT_CODE] + params["pump"]["down"][DEFAULT_CODE])
    loop = Loop(icp=icp, resistor=params["filter"]["r"], c1=params["filter"]["c1"], c2=params["filter"]["c2"],
                kvco=kvco, ndiv=NDIV, fref=FREF,
                transfer=plant.pump_transfer(DEFAULT_CODE).at(point["vctrl"]) if plant.measured else None)
    figures = estimate(sim, point, loop, BIAS_FOR_PUMP, params["detector"]["reset"], args.load,
                       kit_cells(["sky130_fd_sc_hd__buf_2"], folder))
    for key, value in {**point, "kvco_mhz_per_v": kvco / 1e6, **figures}.items():
        print(f"{key} = {float(value):.6g}")


if __name__ == "__main__":
    main()
