"""Sign-off bench blocks: every leaf cell at one corner, and the loop model from their figures."""

from concurrent.futures import ThreadPoolExecutor

import numpy as np

from assure_lock.model import Loop, bandwidth_and_peaking
from benches import bias, divider, oscillator, pump, window

FREF = 32e6
DIVIDER_MARGIN = 1.2


def filter_values(sim):
    """R, C1 and C2 of the filter, with C2 carrying what the blocks on vctrl add."""
    figures, _ = sim.run("filter_ac", sim.deck("filter_ac"))
    load, _ = sim.run("vctrl_load", sim.deck("vctrl_load"))
    c1 = figures["filter_ctotal_f"] - figures["filter_c2_f"]
    return figures["filter_r_ohm"], c1, figures["filter_c2_f"] + load["vctrl_load_f"]


BIAS_FOR_PUMP = """xbias 0 iref iref_v2i iref_track iref_range vdd 0 bias
xv2i_load iref_v2i iref_v2i vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xtrack_load iref_track iref_track vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
xrange_load iref_range iref_range vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1"""


def pump_current(sim):
    """Default pump current, up and down averaged at mid-rail, fed by the bias cell."""
    figures, _ = sim.run("cp_dc_bias", sim.deck("cp_dc"), {"IREF": BIAS_FOR_PUMP})
    return 0.5 * (figures["cp_iup_code1_ua"] + figures["cp_idn_code1_ua"]) * 1e-6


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


def loop_dynamics(sim, f_table, icp, resistor, c1, c2):
    """Bandwidth and peaking over N and the tracking window, and Kvco / N at mid-rail."""
    vmid = sim.vdd / 2
    bandwidths, peaks, kvco_over_n = [], [], {}
    for ndiv in range(16, 32):
        band = band_for(f_table, ndiv * FREF, vmid, sim.temp)
        for share in (0.45, 0.5, 0.55):
            kvco = kvco_at(f_table, band, sim.temp, share * sim.vdd)
            loop = Loop(icp=icp, resistor=resistor, c1=c1, c2=c2, kvco=kvco, ndiv=ndiv, fref=FREF)
            bandwidth, peaking = bandwidth_and_peaking(loop)
            bandwidths.append(bandwidth)
            peaks.append(peaking)
            if share == 0.5:
                kvco_over_n[ndiv] = kvco / ndiv
    return min(bandwidths), max(bandwidths), max(peaks), kvco_over_n


def side_blocks(sim):
    """Every leaf cell but the oscillator and the divider, with the loop filter as loaded in the loop."""
    figures = {}
    figures.update(pump.measure(sim))
    figures.update({f"bias_{key}": value for key, value in bias.measure(sim).items()})
    figures.update({f"window_{key}": value for key, value in window.measure(sim).items()})
    return figures


def bench(sim):
    with ThreadPoolExecutor(max_workers=1) as pool:
        side = pool.submit(side_blocks, sim)
        ring = oscillator.measure(sim)
        counted = divider.measure(sim, DIVIDER_MARGIN * ring["f_clamp_mhz"] * 1e6)
        figures = side.result()

    for key in ("f_lowest_mhz", "f_highest_mhz", "band_overlap_pct", "trim_step_pct", "f_band0_mid_mhz",
                "f_band15_mid_mhz", "f_band0_mid_min_mhz", "f_band15_mid_max_mhz", "f_clamp_mhz"):
        figures[key] = ring[key]
    # the sweep runs at the corner's own temperature alone, so it gives no drift over temperature
    for key in ("kv_min", "kv_max", "power_mw"):
        figures[f"ring_{key}"] = ring[key]
    for band, kv in sorted(ring["kv_mid"].items()):
        figures[f"kv_band{band}_per_v"] = kv
    figures["divider_errors"] = counted["divider_errors"]
    figures["divider_test_mhz"] = DIVIDER_MARGIN * ring["f_clamp_mhz"]

    # LOOP DYNAMICS IN THE MODEL
    icp = pump_current(sim)
    resistor, c1, c2 = filter_values(sim)
    figures.update(icp_ua=icp * 1e6, loop_r_kohm=resistor / 1e3, loop_c1_pf=c1 * 1e12, loop_c2_pf=c2 * 1e12)
    bw_min, bw_max, peaking, kvco_over_n = loop_dynamics(sim, ring["f_table"], icp, resistor, c1, c2)
    figures.update(bw_min_mhz=bw_min / 1e6, bw_max_mhz=bw_max / 1e6, peaking_db=peaking)
    for ndiv, value in kvco_over_n.items():
        figures[f"kvco_over_n{ndiv}_mhz_per_v"] = value / 1e6
    values = np.array(list(kvco_over_n.values()))
    figures["kvco_over_n_spread_pct"] = 100 * (values.max() - values.min()) / values.mean()

    band = band_for(ring["f_table"], 31 * FREF, sim.vdd / 2, sim.temp)
    figures["spur_dbc"] = pump.spur(sim, kvco_at(ring["f_table"], band, sim.temp, sim.vdd / 2))
    return figures
