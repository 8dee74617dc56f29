"""Sign-off bench blocks: every leaf cell at one corner, and the loop model from their figures."""

from concurrent.futures import ThreadPoolExecutor

import numpy as np

from assure_lock.lockpoint import FREF, TEMPS, TRACKING, kvco_model, reached_dynamics, resting_points
from assure_lock.measure import MeasurementError, fom_db
from assure_lock.model import Loop, Transfer, bandwidth_and_peaking
from assure_lock.parameters import build, fit_release, read_columns, read_table, ring_fit
from assure_lock.plant import CODES, Controls, Plant, dump_parameters, load_parameters
from benches import bias, divider, oscillator, power, pump, window
from benches import noise as noise_bench
from benches.logic import model_rows
from benches.netlists import BIAS_FOR_PUMP, kit_cells

# the release run: pd falls at RELEASE_START, settle falls as long after it as the sequencer holds it
# (13 reference cycles), and the ring's frequency is compared RELEASE_SPAN after that
RELEASE_START = 200e-9
RELEASE_FALL = RELEASE_START + 13 / FREF
RELEASE_SPAN = 4e-6
RELEASE_BAND = 15

SLOPE_STEP = 0.01   # share of vdd either side of a lock point for the ring's measured slope


def filter_parts(sim):
    """R, C1 and C2 of the filter, and the capacitance that the blocks on vctrl add."""
    figures, _ = sim.run("filter_ac", sim.deck("filter_ac"))
    load, _ = sim.run("vctrl_load", sim.deck("vctrl_load"))
    c1 = figures["filter_ctotal_f"] - figures["filter_c2_f"]
    return figures["filter_r_ohm"], c1, figures["filter_c2_f"], load["vctrl_load_f"]


def filter_values(sim):
    """R, C1 and C2 of the filter, with C2 carrying what the blocks on vctrl add."""
    resistor, c1, c2, load = filter_parts(sim)
    return resistor, c1, c2 + load


def pump_current(sim):
    """Default pump current, up and down averaged at mid-rail, fed by the bias cell."""
    figures, _ = sim.run("cp_bias", sim.deck("cp_bias"), {"IREF": BIAS_FOR_PUMP})
    return 0.5 * (figures["cp_iup_code1_ua"] + figures["cp_idn_code1_ua"]) * 1e-6


def transfer_voltages(vdd):
    return np.array([1 / 3, 1 / 2, 2 / 3]) * vdd


def read_transfer(figures, vdd, code=None):
    """The cp_transfer deck's figures as a Transfer over its three control voltages, and the enable kick at
    each (C). With code given, the run must have held icp at that code."""
    if code is not None:
        if figures.get("transfer_code") != code:
            raise MeasurementError(f"cp_transfer: run at code {figures.get('transfer_code')}, not {code}")
        for bit in (0, 1):
            level = figures.get(f"transfer_icp{bit}_v")
            want = (code >> bit) & 1
            if level is None or not abs(level - want * vdd) < 0.1 * vdd:
                raise MeasurementError(f"cp_transfer: icp{bit} at {level} V at code {code:02b}")
    points = sorted(int(key.rsplit("_", 1)[1]) for key in figures if key.startswith("transfer_error_ps_"))
    if len(points) < 3:
        raise MeasurementError(f"cp_transfer: {len(points)} phase errors")
    sides = ("lo", "mid", "hi")
    errors = [figures[f"transfer_error_ps_{k}"] * 1e-12 for k in points]
    charges = [[figures[f"transfer_{side}_fc_{k}"] * 1e-15 for k in points] for side in sides]
    kicks = [figures[f"transfer_kick_{side}_fc"] * 1e-15 for side in sides]
    return Transfer(errors, charges, transfer_voltages(vdd)), np.array(kicks)


def pump_transfer(sim, code):
    """Charge per cycle against phase error of detector and pump at one icp code, and their enable kick
    (cp_transfer deck)."""
    figures, _ = sim.run(f"cp_transfer_code{code}", sim.deck("cp_transfer"), {"CODE": code})
    return read_transfer(figures, sim.vdd, code)


def code_currents(figures, icp):
    """Pump current of every code at mid-rail, up and down averaged, scaled from the bench sink of cp_dc to the
    bias cell's current at the default code (icp)."""
    sink = [0.5e-6 * (figures[f"cp_iup_code{code}_ua"] + figures[f"cp_idn_code{code}_ua"]) for code in CODES]
    return [icp / sink[pump.DEFAULT_CODE] * current for current in sink]


def slope_ratios(transfers, currents, vdd):
    """The transfer's slope at its zero over the code's current at vdd/3, vdd/2 and 2vdd/3, for every code."""
    ratios = {}
    for code in CODES:
        for side, vctrl in zip(("lo", "mid", "hi"), transfer_voltages(vdd)):
            ratios[f"pump_slope_ratio_code{code}_{side}"] = transfers[code].at(vctrl).slope() / currents[code]
    return ratios


def curve(f_table, band, temp):
    points = sorted((v, f) for (b, v, t), f in f_table.items() if b == band and t == temp)
    if len(points) < 3:
        raise ValueError(f"band {band} has {len(points)} control points at {temp} C")
    return np.array(points).T


def band_for(f_table, target, vmid, temp):
    """The band nearest the target at mid-rail, as the band search picks it."""
    bands = sorted({b for (b, _, t) in f_table if t == temp})
    return min(bands, key=lambda b: abs(np.interp(vmid, *curve(f_table, b, temp)) - target))


def kvco_at(f_table, band, temp, vctrl):
    v, f = curve(f_table, band, temp)
    fit = np.polyfit(v, f, 2)
    return float(np.polyval(np.polyder(fit), vctrl))


def loop_dynamics(sim, f_table, icp, resistor, c1, c2, transfer=None):
    """Bandwidth and peaking over N and the tracking window at trim 64, and Kvco / N at mid-rail; the loop gain
    is the transfer's slope at each lock point where a transfer is given."""
    vmid = sim.vdd / 2
    bandwidths, peaks, kvco_over_n = [], [], {}
    for ndiv in range(16, 32):
        band = band_for(f_table, ndiv * FREF, vmid, sim.temp)
        for share in TRACKING:
            kvco = kvco_at(f_table, band, sim.temp, share * sim.vdd)
            at = None if transfer is None else transfer.at(share * sim.vdd)
            loop = Loop(icp=icp, resistor=resistor, c1=c1, c2=c2, kvco=kvco, ndiv=ndiv, fref=FREF, transfer=at)
            bandwidth, peaking = bandwidth_and_peaking(loop)
            bandwidths.append(bandwidth)
            peaks.append(peaking)
            if share == 0.5:
                kvco_over_n[ndiv] = kvco / ndiv
    return min(bandwidths), max(bandwidths), max(peaks), kvco_over_n


def lock_voltage(f_table, band, temp, target):
    """vctrl where the band runs at target at trim 64, from a quadratic through its sweep, or None outside it."""
    v, f = curve(f_table, band, temp)
    fit = np.polyfit(v, f, 2)
    grid = np.linspace(v[0], v[-1], 2001)
    values = np.polyval(fit, grid)
    if not values[0] <= target <= values[-1] or np.any(np.diff(values) <= 0):
        return None
    return float(np.interp(target, values, grid))


def search_locks(sim, f_table):
    """{ndiv: (band, vctrl)} right after a band search at the corner's own temperature: the band nearest the
    target at mid-rail and trim 64, and the lock point on it; N whose lock point lies outside the sweep are left
    out and returned apart."""
    locks, outside = {}, []
    for ndiv in range(16, 32):
        band = band_for(f_table, ndiv * FREF, sim.vdd / 2, sim.temp)
        vctrl = lock_voltage(f_table, band, sim.temp, ndiv * FREF)
        if vctrl is None:
            outside.append(ndiv)
        else:
            locks[ndiv] = (band, vctrl)
    return locks, outside


def measured_slopes(sim, f_table, points):
    """Kvco on transistors at each (band, trim, vctrl) of points: the ring with vctrl held about SLOPE_STEP of vdd
    either side. The held voltages sit on the 0.001 vdd grid that names a ring run, so two points whose runs
    would share a name share the run itself."""
    jobs, ends = {}, {}
    for point in points:
        band, trim, vctrl = point
        guess = 1.15 * float(np.interp(vctrl, *curve(f_table, band, sim.temp)))
        ends[point] = [round((vctrl + side * SLOPE_STEP * sim.vdd) / sim.vdd, 3) for side in (-1, 1)]
        for fraction in ends[point]:
            jobs.setdefault((band, trim, fraction), (sim.temp, band, trim, fraction, guess, 1.3))
    runs = oscillator._run_all(sim, "slope", jobs)
    slopes = {}
    for (band, trim, vctrl), (low, high) in ends.items():
        rise = runs[(band, trim, high)][0] - runs[(band, trim, low)][0]
        slopes[(band, trim, vctrl)] = rise / ((high - low) * sim.vdd)
    return slopes


def resting_dynamics(sim, f_table, plant, icp, resistor, c1, c2, transfer):
    """Bandwidth and peaking at every lock point that the logic can rest in (resting_points), each with the
    ring's measured slope there and the pump's transfer at that vctrl, by state; and the plant's largest
    error on Kvco at the same points."""
    locks, outside = search_locks(sim, f_table)
    points = list(resting_points(plant, locks))
    slopes = measured_slopes(sim, f_table, sorted({(band, trim, round(v, 6)) for _, _, band, trim, v in points}))
    figures, kvco_error = {"after_search_outside": len(outside)}, 0.0
    for state in ("after_search", "reached"):
        results = []
        for kind, ndiv, band, trim, vctrl in points:
            if kind != state:
                continue
            kvco = slopes[(band, trim, round(vctrl, 6))]
            kvco_error = max(kvco_error, abs(kvco_model(plant, band, trim, vctrl) / kvco - 1))
            loop = Loop(icp=icp, resistor=resistor, c1=c1, c2=c2, kvco=kvco, ndiv=ndiv, fref=FREF,
                        transfer=transfer.at(vctrl))
            bandwidth, peaking = bandwidth_and_peaking(loop)
            results.append((bandwidth, peaking, ndiv, vctrl / sim.vdd, kvco))
        low = min(results)
        figures.update({
            f"bw_{state}_min_mhz": low[0] / 1e6, f"bw_{state}_max_mhz": max(results)[0] / 1e6,
            f"peaking_{state}_db": max(result[1] for result in results),
            f"bw_{state}_worst_n": low[2], f"bw_{state}_worst_vctrl_share": low[3],
            f"bw_{state}_worst_kvco_mhz_per_v": low[4] / 1e6,
            f"{state}_vctrl_share_min": min(result[3] for result in results),
            f"{state}_vctrl_share_max": max(result[3] for result in results)})
    figures["model_kvco_error_pct"] = 100 * kvco_error
    return figures


def starve_tables(sim):
    """V-to-I starve current against vctrl at trim 0 and 127 for each temperature, and the mirror corner."""
    base, top, corner = [], [], None
    for temp in TEMPS:
        figures, folder = sim.run(f"starve_table_{temp:g}C", sim.deck("starve_table"), temp=temp)
        vgrid, low = read_table(folder / "starve_code0.txt")
        vgrid_top, high = read_table(folder / "starve_code127.txt")
        if not np.allclose(vgrid, vgrid_top):
            raise ValueError("starve tables on different vctrl grids")
        base.append(low)
        top.append(high)
        if temp == sim.temp:
            corner = figures["mirror_corner_hz"]
    if corner is None:
        raise ValueError(f"the corner's own {sim.temp} C is not among {TEMPS}")
    return vgrid, np.array(base), np.array(top), corner


def release(sim):
    """The static path after a release of pd with the sequencer's settle time (v2i_release deck, extracted ring
    on its slowest band): the deck's figures, and the static current of the two lines as a share of its settled
    value, their mean, against the time from the release."""
    values = {"BAND": RELEASE_BAND, "TRIM": 64, "TSTEP": "50p", "START": RELEASE_START, "FALL": RELEASE_FALL,
              "TSTOP": RELEASE_FALL + RELEASE_SPAN + 50e-9}
    figures, folder = sim.run("v2i_release", sim.deck("v2i_release"), values)
    times, (line_n, line_p) = read_columns(folder / "release_probe.txt", 2)
    settled = [figures[f"release_probe_{side}_dc_ua"] * 1e-6 for side in ("n", "p")]
    if not all(current > 0 for current in settled):
        raise MeasurementError(f"v2i_release: settled probe currents {settled} A")
    share = 0.5 * (line_n / settled[0] + line_p / settled[1])
    return figures, times - RELEASE_START, share


def share_at(times, share, when, window=20e-9):
    """Mean share of the static current over window just before when."""
    inside = (times > when - window) & (times <= when)
    if not inside.any():
        raise MeasurementError(f"v2i_release: no point within {window * 1e9:.0f} ns before {when * 1e9:.1f} ns")
    return float(np.mean(share[inside]))


def model_release_drift(plant, band, trim, fall=RELEASE_FALL - RELEASE_START, span=RELEASE_SPAN, cycles=20,
                        step=1e-9):
    """The plant's ring frequency change from the fall of settle to span after it, each taken over cycles ring
    cycles as the v2i_release deck takes them, after a release of pd with settle held for fall (%)."""
    vdd = plant.params["vdd"]
    plant.bias = 1.0
    plant.vctrl = plant.vc1 = vdd / 2
    controls = Controls(band=band, trim=trim, pd=True, bias_pd=False, settle=True, preset_mid=True)
    plant.advance(10e-6, controls)
    controls.pd = False
    times, frequencies = [0.0], [0.0]
    for settle, duration in ((True, fall), (False, span)):
        controls.settle = settle
        for _ in range(int(round(duration / step))):
            frequencies.append(plant.advance(step, controls).frequency)
            times.append(times[-1] + step)
    times, frequencies = np.array(times), np.array(frequencies)

    def mean(start, stop):
        inside = (times > start) & (times <= stop)
        return float(np.mean(frequencies[inside]))

    early = mean(fall, fall + cycles / frequencies[times > fall][0])
    end = fall + span
    late = mean(end - cycles / frequencies[-1], end)
    return 100 * (late / early - 1)


def transfer_table(transfers, figures, vdd):
    """The plant's [transfer] table: per code the phase errors and the charge per cycle over vctrl, and the
    charge of the switch from the acquisition code to each other code over the same vctrl (C)."""
    voltages = transfer_voltages(vdd)
    table = {"vctrl": voltages.tolist()}
    for code, transfer in sorted(transfers.items()):
        if not np.allclose(transfer.voltages, voltages):
            raise MeasurementError(f"cp_transfer at code {code}: control voltages {transfer.voltages}")
        table[f"error_code{code}"] = transfer.errors.tolist()
        table[f"charge_code{code}"] = transfer.charges.tolist()
    for code in pump.SWITCHED_TO:
        table[f"switch_to{code}"] = [figures[f"cp_code_kick_to{code:02b}_{side}_fc"] * 1e-15
                                     for side in ("lo", "mid", "hi")]
    return table


def model_parameters(sim, ring, figures, icp, resistor, c1, c2, starved, lags, transfers):
    """starved: the starve tables and mirror corner; lags: the static path's time constants of the diodes, the
    bypass and the filter; transfers: the charge per cycle of detector and pump over the three control voltages
    at each code."""
    vgrid, base, top, _ = starved
    points = {}
    for (band, vctrl, temp), f in ring["f_table"].items():
        points.setdefault((temp, band), []).append((vctrl, f))
    law, fit_error = ring_fit(TEMPS, vgrid, base, top, points)
    # the pump deck's codes run on a bench sink; the bias cell's own current scales them
    scale = icp / (0.5e-6 * (figures["cp_iup_code1_ua"] + figures["cp_idn_code1_ua"]))
    blocks = {
        "pump_up": [scale * 1e-6 * figures[f"cp_iup_code{code}_ua"] for code in range(4)],
        "pump_down": [scale * 1e-6 * figures[f"cp_idn_code{code}_ua"] for code in range(4)],
        # pump off and preset released, both at 125 C, whatever the corner's own temperature
        "leakage": (figures["cp_leak_na"] + figures["window_preset_leak_hot_na"]) * 1e-9,
        "kick": figures["cp_kick_fc"] * 1e-15,
        "r": resistor, "c1": c1, "c2": c2,
        "reset": figures["pfd_reset_ps"] * 1e-12,
        "window": figures["pfd_ok_window_ns"] * 1e-9,
        **lags,
        "bias_startup": figures["bias_startup_us"] * 1e-6,
        "preset_settle": figures["window_preset_settle_ns"] * 1e-9,
        "hysteresis": figures["window_hysteresis_max_mv"] * 1e-3,
    }
    for name in ("range_lo", "track_lo", "track_hi", "range_hi"):
        blocks[f"trip_{name}_up"] = figures[f"window_trip_{name}_up_v"]
        blocks[f"trip_{name}_dn"] = figures[f"window_trip_{name}_dn_v"]
    params = build(sim.corner, sim.vdd, TEMPS, vgrid, base, top, law, blocks)
    params["transfer"] = transfer_table(transfers, figures, sim.vdd)
    return params, fit_error


def bench(sim):
    # The threads only queue runs and the simulator caps how many run at once. Every run that does not
    # need the ring's sweep is queued first, so that the long ones do not trail the sweep.
    with ThreadPoolExecutor(max_workers=14) as pool:
        pumps = pool.submit(pump.measure, sim)
        pump_locked = pool.submit(pump.locked, sim)
        pumped = pool.submit(pump_current, sim)
        transferred = {code: pool.submit(pump_transfer, sim, code) for code in CODES}
        code_kicked = pool.submit(pump.code_kick, sim)
        filtered = pool.submit(filter_parts, sim)
        starves = pool.submit(starve_tables, sim)
        released = pool.submit(release, sim)
        biases = pool.submit(bias.measure, sim)
        windows = pool.submit(window.measure, sim)
        ring = oscillator.measure(sim, temps=TEMPS)
        counted = divider.measure(sim, divider.MARGIN * ring["f_clamp_mhz"] * 1e6)
        figures = dict(pumps.result())
        figures.update({f"bias_{key}": value for key, value in biases.result().items()})
        figures.update({f"window_{key}": value for key, value in windows.result().items()})
        icp = pumped.result()
        resistor, c1, c2, vctrl_load = filtered.result()
        c2 += vctrl_load
        pump_locked = pump_locked.result()
        starved = starves.result()
        release_figures, release_times, release_share = released.result()
        transfers = {code: run.result()[0] for code, run in transferred.items()}
        figures.update(code_kicked.result())

    for key in ("f_lowest_mhz", "f_highest_mhz", "band_overlap_pct", "trim_step_pct", "f_band0_mid_mhz",
                "f_band15_mid_mhz", "f_band0_mid_min_mhz", "f_band15_mid_max_mhz", "f_clamp_mhz"):
        figures[key] = ring[key]
    for key in ("kv_min", "kv_max", "power_mw", "drift_pct"):
        figures[f"ring_{key}"] = ring[key]
    for band, kv in sorted(ring["kv_mid"].items()):
        figures[f"kv_band{band}_per_v"] = kv
    figures["divider_errors"] = counted["divider_errors"]
    figures["divider_test_mhz"] = divider.MARGIN * ring["f_clamp_mhz"]

    # PUMP TRANSFER AT EVERY CODE
    figures.update(slope_ratios(transfers, code_currents(figures, icp), sim.vdd))
    figures["pump_slope_ratio_worst_pct"] = 100 * max(abs(value - 1) for key, value in figures.items()
                                                      if key.startswith("pump_slope_ratio_code"))

    # LOOP VALUES AND KVCO / N AT TRIM 64
    # The small-signal loop gain is the slope of the pump's transfer at lock, not its DC current.
    transfer = transfers[pump.DEFAULT_CODE]
    middle = transfer.at(sim.vdd / 2)
    gain = middle.slope()
    figures.update(icp_ua=icp * 1e6, loop_r_kohm=resistor / 1e3, loop_c1_pf=c1 * 1e12, loop_c2_pf=c2 * 1e12,
                   pump_gain_ua=gain * 1e6, pump_transfer_zero_ps=middle.zero() * 1e12)
    bw_min, bw_max, peaking, kvco_over_n = loop_dynamics(sim, ring["f_table"], icp, resistor, c1, c2, transfer)
    figures.update(bw_mid_code_min_mhz=bw_min / 1e6, bw_mid_code_max_mhz=bw_max / 1e6,
                   peaking_mid_code_db=peaking)
    for ndiv, value in kvco_over_n.items():
        figures[f"kvco_over_n{ndiv}_mhz_per_v"] = value / 1e6
    values = np.array(list(kvco_over_n.values()))
    figures["kvco_over_n_spread_pct"] = 100 * (values.max() - values.min()) / values.mean()

    band = band_for(ring["f_table"], 31 * FREF, sim.vdd / 2, sim.temp)
    figures["spur_dbc"] = pump.spur(pump_locked["ripple_a1_v"], kvco_at(ring["f_table"], band, sim.temp, sim.vdd / 2))

    # STATIC PATH AFTER A RELEASE
    # the filter's time constant from the mirror corner, the diodes' and the bypass's from the release run
    figures.update(release_figures)
    lags = {"tau_filter": 1 / (2 * np.pi * starved[3])}
    lags["tau_source"], lags["tau_bypass"], release_error = fit_release(
        release_times, release_share, RELEASE_FALL - RELEASE_START, lags["tau_filter"])
    figures["release_share_at_fall_pct"] = 100 * share_at(release_times, release_share, RELEASE_FALL - RELEASE_START)
    figures.update(v2i_tau_source_ns=lags["tau_source"] * 1e9, v2i_tau_bypass_ns=lags["tau_bypass"] * 1e9,
                   v2i_tau_filter_us=lags["tau_filter"] * 1e6, model_release_fit_error_pct=100 * release_error)

    # MODEL OF THE CORNER
    params, fit_error = model_parameters(sim, ring, figures, icp, resistor, c1, c2, starved, lags, transfers)
    path = sim.workdir / "params.toml"
    dump_parameters(params, path, f"the blocks bench (benches/blocks.py) at corner {sim.corner}")
    plant = Plant(load_parameters(path), temp=sim.temp)
    figures["model_ring_fit_error_pct"] = 100 * fit_error
    figures["model_release_drift_pct"] = model_release_drift(Plant(load_parameters(path), temp=sim.temp),
                                                             RELEASE_BAND, 64)
    figures["model_trim_error_pct"] = 100 * max(
        abs(plant.frequency(band, code, vctrl) / f - 1) for (band, vctrl, code), f in ring["trim_table"].items())

    # JITTER ESTIMATE AND POWER BY BLOCK AT 992 MHZ, BESIDE THE MODEL'S ROWS
    point = noise_bench.operating_point(plant)
    locked = Loop(icp=icp, resistor=resistor, c1=c1, c2=c2, ndiv=noise_bench.NDIV, fref=FREF,
                  kvco=kvco_model(plant, point["band"], point["trim"], point["vctrl"]),
                  transfer=transfer.at(point["vctrl"]))
    with ThreadPoolExecutor(max_workers=3) as pool:
        jitter = pool.submit(noise_bench.estimate, sim, point, locked, BIAS_FOR_PUMP, figures["pfd_reset_ps"] * 1e-12,
                             vctrl_load, kit_cells(["sky130_fd_sc_hd__buf_2"], sim.workdir))
        powered = pool.submit(power.measure, sim, pump_locked, point["band"])

        # BANDWIDTH AND PEAKING AT EVERY RESTING LOCK POINT
        # the plant's own figures at the codes reached take the gain at mid-rail, where tracking holds the lock point
        rows = pool.submit(model_rows, path, sim.workdir / "model_rows")
        figures.update(resting_dynamics(sim, ring["f_table"], Plant(load_parameters(path), temp=sim.temp), icp,
                                        resistor, c1, c2, transfer))
        reached = reached_dynamics(plant, gain, resistor, c1, c2)
        rows = rows.result()
        figures.update(jitter.result())
        figures.update(powered.result())
    figures.update(jitter_point_band=point["band"], jitter_point_trim=point["trim"], jitter_point_vctrl_v=point["vctrl"])
    figures["fom_db"] = fom_db(noise_bench.F0, noise_bench.OFFSET, figures["oscillator_pn_1mhz_dbc"],
                               figures["power_v2i_ring_uw"] * 1e-3)
    figures.update(bw_model_min_mhz=reached["bw_min"] / 1e6, bw_model_max_mhz=reached["bw_max"] / 1e6,
                   peaking_model_db=reached["peaking"], reached_trim_min=reached["trim_min"],
                   reached_trim_max=reached["trim_max"], reached_outside_window=reached["outside"])
    states = ("after_search", "reached")
    figures.update(bw_min_mhz=min(figures[f"bw_{state}_min_mhz"] for state in states),
                   bw_max_mhz=max(figures[f"bw_{state}_max_mhz"] for state in states),
                   peaking_db=max(figures[f"peaking_{state}_db"] for state in states))

    # LOGIC AROUND THE MODEL
    figures.update(rows)
    return figures
