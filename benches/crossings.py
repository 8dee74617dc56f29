"""Each leaf block's shortest bench at the corner crossings: python3 -m benches.crossings [--blocks ...] [--points ...]."""

import argparse
import datetime
import json
import re
import shlex
import subprocess
import sys
import threading
from concurrent.futures import Future, ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from assure_lock.spice import Simulator, with_includes
from benches import bias, blocks, divider, oscillator, pump, window
from benches.netlists import BIAS_FOR_PUMP, development_netlist

ROOT = Path(__file__).resolve().parent.parent
HEADERS = ROOT / "build" / "dev"
RING = ROOT / "build" / "extracted" / "ring.spice"
OUT = ROOT / "build" / "crossings"
WORKERS = 2

# POINTS
# name: (transistor corner, corner whose resistors and capacitors are taken, vdd, temperature)
# The passives crossings keep the supply and temperature of their transistor corner, so that they differ
# from that corner in the resistors and capacitors alone.
CROSSINGS = {
    "ss_cold": ("ss", "ss", 1.71, -40.0),
    "ff_hot_low": ("ff", "ff", 1.71, 125.0),
    "ss_passives_low": ("ss", "ff", 1.71, 125.0),
    "ff_passives_high": ("ff", "ss", 1.89, -40.0),
}
CORNERS = {
    "tt": ("tt", "tt", 1.8, 27.0),
    "ss": ("ss", "ss", 1.71, 125.0),
    "ff": ("ff", "ff", 1.89, -40.0),
}
POINTS = {**CROSSINGS, **CORNERS}

BLOCKS = ("bias", "v2i", "ring", "div23", "out_buffer", "pfd", "charge_pump", "loop_filter", "control_ref",
          "window_comparator", "loop")
# the loop model takes the whole blocks bench, about 50 minutes of CPU a point, so it runs only when named
DEFAULT_BLOCKS = BLOCKS[:-1]
ALIASES = {"pump": "charge_pump", "divider": "div23", "window": "window_comparator"}


# HEADERS
class HeaderError(ValueError):
    pass


TRANSISTOR_LINES = (
    re.compile(r"^\.include \S*/continuous/parameters_fet_([a-z]+)\.spice$"),
    re.compile(r"^\.include \S*/corners/([a-z]+)\.spice$"),
    re.compile(r"^\.include \S*/corners/([a-z]+)/specialized_cells\.spice$"),
)
PASSIVE_LINES = (
    re.compile(r"^\.include \S*/continuous/parameters_res_[a-z]+\.spice$"),
    re.compile(r"^\.include \S*/continuous/parameters_cap_[a-z]+\.spice$"),
    re.compile(r"^\.include \S*/rescap/res_[a-z]+__cap_[a-z]+\.spice$"),
    re.compile(r"^\.include \S*/rescap/res_[a-z]+__cap_[a-z]+__lin\.spice$"),
)
TEMP_LINE = re.compile(r"^\.temp\s+\S+$")
VDD_LINE = re.compile(r"^\.param\s+vdd\s*=\s*\S+$")


def only_line(lines, pattern, what):
    """Index of the one line that matches pattern; none or several is an error."""
    found = [k for k, line in enumerate(lines) if pattern.match(line)]
    if len(found) != 1:
        raise HeaderError(f"{what}: {len(found)} lines match {pattern.pattern}, expected exactly one")
    return found[0]


def crossing_header(transistors, passives, process, name, vdd, temp):
    """Header text for one point: the transistor corner's header (process names its fets) with the resistor
    and capacitor lines of the passives corner's header, and the point's own temperature and supply."""
    lines = transistors.splitlines()
    source = passives.splitlines()
    for pattern in TRANSISTOR_LINES:
        found = pattern.match(lines[only_line(lines, pattern, "transistor header")]).group(1)
        if found != process:
            raise HeaderError(f"transistor header names process {found}, expected {process}")
    for pattern in PASSIVE_LINES:
        lines[only_line(lines, pattern, "transistor header")] = source[only_line(source, pattern, "passives header")]
    lines[only_line(lines, TEMP_LINE, "transistor header")] = f".temp {temp:g}"
    lines[only_line(lines, VDD_LINE, "transistor header")] = f".param vdd={vdd:g}"
    return "\n".join([f"* {name}"] + lines) + "\n"


def write_header(point, folder):
    process, passives, vdd, temp = POINTS[point]
    paths = [HEADERS / f"header_{corner}.spice" for corner in (process, passives)]
    for path in paths:
        if not path.exists():
            raise FileNotFoundError(f"{path} missing: run make dev")
    header = folder / "header.spice"
    header.write_text(crossing_header(paths[0].read_text(), paths[1].read_text(), process, point, vdd, temp))
    return header


# LIMITS
# where a limit comes from
BLOCKS_TABLE = "architecture, Blocks"
PLAN_TABLE = "architecture, Frequency plan and loop budget"
BUDGETS = "architecture, Budgets"


@dataclass
class Limit:
    low: float = None
    high: float = None
    source: str = BLOCKS_TABLE

    def holds(self, value):
        return (self.low is None or value >= self.low) and (self.high is None or value <= self.high)

    def text(self, unit):
        unit = f" {unit}" if unit else ""
        if self.low is not None and self.high is not None:
            if self.low == -self.high:
                bound = f"within +-{self.high:g}{unit}"
            else:
                bound = f"{self.low:g} to {self.high:g}{unit}"
        elif self.low is not None:
            bound = f"at least {self.low:g}{unit}"
        else:
            bound = f"at most {self.high:g}{unit}"
        return f"{bound} ({self.source})"


def at_most(value, source=BLOCKS_TABLE):
    return Limit(high=value, source=source)


def at_least(value, source=BLOCKS_TABLE):
    return Limit(low=value, source=source)


def between(low, high, source=BLOCKS_TABLE):
    return Limit(low=low, high=high, source=source)


def spec(row):
    return f"spec row {row}"


class Rows:
    def __init__(self):
        self.rows = []

    def add(self, figure, value, unit="", limit=None, magnitude=False):
        """magnitude judges abs(value) against the limit."""
        value = float(value)
        if limit is None:
            verdict, bound = "-", ""
        else:
            verdict = "pass" if limit.holds(abs(value) if magnitude else value) else "miss"
            bound = limit.text(unit)
        self.rows.append([figure, value, unit, bound, verdict])

    def fail(self, figure, error):
        self.rows.append([figure, float("nan"), "", first_line(error), "fail"])

    def guard(self, figure, function, *args):
        """function's result, or None with a failed row when it raises."""
        try:
            return function(*args)
        except Exception as error:
            self.fail(figure, error)
            return None


def first_line(error):
    text = str(error).strip()
    return (text.splitlines() or [type(error).__name__])[0]


def need(figures, name, run):
    if name not in figures:
        raise RuntimeError(f"{run}: figure {name} missing")
    return figures[name]


# SHARED MEASUREMENTS
class Point:
    """One point's simulator and the measurements that several blocks read, each made once."""

    def __init__(self, name, sim):
        self.name = name
        self.sim = sim
        self.lock = threading.Lock()
        self.futures = {}

    def shared(self, key, function, *args):
        with self.lock:
            future = self.futures.get(key)
            owner = future is None
            if owner:
                future = self.futures[key] = Future()
        if owner:
            try:
                future.set_result(function(*args))
            except Exception as error:
                future.set_exception(error)
        return future.result()

    def run(self, name, deck, values=None, temp=None):
        figures, _ = self.sim.run(name, deck, values, temp=temp)
        return figures

    def ring(self):
        return self.shared("ring", ring_runs, self.sim)

    def cp_dc(self):
        return self.shared("cp_dc", self.run, "cp_dc", self.sim.deck("cp_dc"), {"IREF": pump.IREF_SINK})

    def window(self):
        return self.shared("window", window.measure, self.sim)


def ring_runs(sim):
    """Range ends and mid-rail at the point's own temperature, then the clamped maximum."""
    t = sim.temp
    jobs = {
        "top": (t, 0, 64, oscillator.WINDOW[-1], oscillator._first_guess(0), 2),
        "bottom": (t, 15, 64, oscillator.WINDOW[0], oscillator._first_guess(15), 2),
        "band0": (t, 0, 64, oscillator.MID, oscillator._first_guess(0), 2),
        "band15": (t, 15, 64, oscillator.MID, oscillator._first_guess(15), 2),
    }
    runs = oscillator._run_all(sim, "range", jobs)
    figures = {key: value[0] / 1e6 for key, value in runs.items()}
    figures["power_band0_mw"] = runs["band0"][1] * 1e3
    figures["clamp"] = oscillator.clamp(sim, (t,))[t] / 1e6
    return figures


# kv = (df/dV)/f from vctrl 0.05 vdd either side, as the ring sweep takes it at mid-rail
KV_POINTS = {"vdd/3": 1 / 3, "mid-rail": oscillator.MID, "2vdd/3": 2 / 3}
KV_SPAN = 0.05


def ring_kv(sim, ring):
    """kv of band 0 and band 15 at both range thresholds and at mid-rail: {(band, where): per volt}."""
    known = {(0, 2 / 3): ring["top"], (15, 1 / 3): ring["bottom"], (0, oscillator.MID): ring["band0"],
             (15, oscillator.MID): ring["band15"]}
    fractions = sorted({x + d for x in KV_POINTS.values() for d in (-KV_SPAN, 0, KV_SPAN)})
    jobs = {(band, x): (sim.temp, band, 64, x, oscillator._first_guess(band), 2)
            for band in (0, 15) for x in fractions if (band, x) not in known}
    runs = {key: value[0] / 1e6 for key, value in oscillator._run_all(sim, "kv", jobs).items()}
    runs.update(known)
    return {(band, where): (runs[(band, x + KV_SPAN)] - runs[(band, x - KV_SPAN)]) / (2 * KV_SPAN * sim.vdd)
            / runs[(band, x)] for band in (0, 15) for where, x in KV_POINTS.items()}


# BLOCKS
def bias_rows(point):
    rows = Rows()
    result = bias.measure(point.sim)
    for port in bias.PORTS:
        rows.add(f"iref_{port}", result[f"iref_{port}_ua"], "uA")
    rows.add("start-up from 0 V", result["startup_us"], "us", at_most(1))
    rows.add("restart after pd", result["restart_us"], "us")
    rows.add("output with pd = 1", result["off_na"], "nA")
    rows.add("compliance, 0.5 V to vdd - 0.3 V", result["compliance_pct"], "%")
    rows.add("iref_v2i spread over -40 to 125 C", result["temp_spread_pct"], "%")
    rows.add("power", result["power_uw"], "uW")
    rows.add("iref_v2i noise at 10 kHz", result["noise_v2i_10khz_pa"], "pA/rtHz")
    return rows


def v2i_rows(point):
    rows = Rows()
    figures = point.run("v2i_dc", point.sim.deck("v2i_dc"), {"TRIM": 64})
    rows.add("gm Rd at vdd/3", need(figures, "gm_rd", "v2i_dc"), "", at_least(4))
    rows.add("output current at vdd/2", need(figures, "i_mid_ua", "v2i_dc"), "uA")
    rows.add("(dI/dV)/I over 0.45 to 0.55 vdd", need(figures, "gain", "v2i_dc"), "/V")
    rows.add("clamped current over vdd/2 current", need(figures, "clamp_ratio", "v2i_dc"), "")
    rows.add("input capacitance", need(figures, "c_in_pf", "v2i_dc"), "pF")
    figures = point.run("v2i_settle_bypass", point.sim.deck("v2i_settle"),
                        {"SETTLE": 1, "TSTOP": "1.6u", "TFINAL": "1.2u"})
    rows.add("settling to 1 %, settle = 1", need(figures, "settle_ns", "v2i_settle"), "ns")
    rows.add("supply current in pd", need(figures, "i_pd_ua", "v2i_settle"), "uA")
    figures, times, share = blocks.release(point.sim)
    fall = blocks.RELEASE_FALL - blocks.RELEASE_START
    rows.add("static share at the fall of settle", 100 * blocks.share_at(times, share, fall), "%")
    rows.add("ring's change from the fall of settle to 4 us after it", need(figures, "release_drift_pct", "v2i_release"),
             "%")
    return rows


def ring_rows(point):
    rows = Rows()
    ring = point.ring()
    rows.add("band 0 at 2vdd/3", ring["top"], "MHz", at_least(992, spec("range_high")))
    rows.add("band 15 at vdd/3", ring["bottom"], "MHz", at_most(512, spec("range_low")))
    rows.add("band 0 at mid-rail", ring["band0"], "MHz", at_least(1040, PLAN_TABLE))
    rows.add("band 15 at mid-rail", ring["band15"], "MHz", at_most(465, PLAN_TABLE))
    rows.add("clamped maximum, band 0, trim 127, vdd", ring["clamp"], "MHz")
    rows.add("ring and V-to-I power, band 0 at mid-rail", ring["power_band0_mw"], "mW")

    # KV AT THE RANGE THRESHOLDS AND MID-RAIL
    kv = rows.guard("kv runs", ring_kv, point.sim, ring)
    if kv is not None:
        for (band, where), value in kv.items():
            limit = between(0.4, 0.6, PLAN_TABLE) if where == "mid-rail" else None
            rows.add(f"kv, band {band} at {where}", value, "/V", limit)
        for band in (0, 15):
            for where in ("vdd/3", "2vdd/3"):
                rows.add(f"kv at {where} over kv at mid-rail, band {band}", kv[(band, where)] / kv[(band, "mid-rail")])
    return rows


def divider_rows(point):
    rows = Rows()
    test_mhz = divider.MARGIN * point.ring()["clamp"]
    counted = divider.measure(point.sim, test_mhz * 1e6)
    rows.add("test frequency, 1.2 x clamped maximum", test_mhz, "MHz")
    rows.add("ratios 16 to 31 miscounted", counted["divider_errors"], "", at_most(0, spec("divider_count")))
    for ratio, cycles in sorted(counted["divider_counts"].items()):
        if cycles != ratio:
            rows.add(f"N = {ratio} counted", cycles, "cycles")
    return rows


def out_buffer_rows(point):
    rows = Rows()
    figures = point.run("out_buffer_duty", point.sim.deck("out_buffer_duty"))
    rows.add("duty at out", need(figures, "duty_out_pct", "out_buffer_duty"), "%", between(45, 55))
    rows.add("duty at in", need(figures, "duty_in_pct", "out_buffer_duty"), "%")
    rows.add("output rise", need(figures, "rise_out_ps", "out_buffer_duty"), "ps")
    rows.add("output fall", need(figures, "fall_out_ps", "out_buffer_duty"), "ps")
    rows.add("power at 992 MHz", need(figures, "power_mw", "out_buffer_duty"), "mW")
    rows.add("out with pd = 1", need(figures, "out_pd_mv", "out_buffer_duty"), "mV")
    return rows


def pfd_rows(point):
    rows = Rows()
    currents = point.cp_dc()
    icp = 0.5e-6 * (need(currents, "cp_iup_code1_ua", "cp_dc") + need(currents, "cp_idn_code1_ua", "cp_dc"))
    figures = pump.detector(point.sim, icp)
    # Each pump half's dQ/dw is within 5 % of its current from about 300 ps at ff (the pump's width sweep),
    # and every picosecond of reset turns the up and dn mismatch into offset: at 720 ps and more at ss
    # the mismatch row was missed.
    rows.add("reset pulse", figures["pfd_reset_ps"], "ps", between(350, 700))
    rows.add("dead zone", figures["pfd_dead_zone_ps"], "ps", at_most(5))
    rows.add("path skew, charge-based", figures["pfd_path_skew_ps"], "ps", at_most(10))
    rows.add("phase window", figures["pfd_ok_window_ns"], "ns")
    rows.add("phase_ok verdicts right", figures["pfd_ok_verdicts"], "", at_least(1))
    rows.add("release after en right", figures["pfd_release_ok"], "", at_least(1))
    rows.add("first pulse after en, excess", figures["pfd_release_excess_ps"], "ps")
    return rows


def pump_deck_rows(point):
    rows = Rows()
    deck = with_includes((ROOT / "benches" / "pump.spice").read_text())
    figures = point.run("pump_locked", deck)
    offset = need(figures, "phase_offset_ps", "pump")
    rows.add("static phase offset, no mismatch", offset, "ps", between(-120, 120, spec("static_phase_error_mismatch")))
    rows.add("static phase offset, no mismatch", offset, "ps", at_most(40, BUDGETS), magnitude=True)
    rows.add("detector and pump power", need(figures, "power_uw", "pump"), "uW")
    return rows


def pump_code_deck(text, code):
    """cp_dc at one pump code: only the two code sources change, and its window sweep follows them."""
    lines = {"vicp0 icp0 0 {vdd}": f"vicp0 icp0 0 {{vdd*{code & 1}}}",
             "vicp1 icp1 0 0": f"vicp1 icp1 0 {{vdd*{code >> 1}}}"}
    for old, new in lines.items():
        if text.count(old + "\n") != 1:
            raise RuntimeError(f"cp_dc: line '{old}' not found exactly once")
        text = text.replace(old + "\n", new + "\n")
    return text


def pump_matches(point, iref, tag):
    """Worst up and dn mismatch over vdd/3 to 2vdd/3 at every code, and up and dn at 2vdd/3 where the
    deck gives them: {code: {"match": pct, "up": uA, "down": uA}}."""
    deck = point.sim.deck("cp_dc")
    name = f"cp_dc {tag}"

    # a cp_dc that sweeps every code itself prints the match of each
    if "cp_match_code0_pct" in deck:
        if iref == pump.IREF_SINK:
            figures = point.cp_dc()
        else:
            figures = point.run(f"cp_dc_{tag}", deck, {"IREF": iref})
        result = {code: {"match": need(figures, f"cp_match_code{code}_pct", name)} for code in range(4)}
        result[1].update(up=need(figures, "cp_iup_hi_ua", name), down=need(figures, "cp_idn_hi_ua", name))
        result[3].update(up=need(figures, "cp_iup_code3_hi_ua", name), down=need(figures, "cp_idn_code3_hi_ua", name))
        return result

    # otherwise the window sweep runs at the code of the two sources, one run a code
    def one(code):
        figures = point.run(f"cp_dc_{tag}_code{code}", pump_code_deck(deck, code), {"IREF": iref})
        return {"match": need(figures, "cp_match_pct", f"{name} code {code}"),
                "up": need(figures, "cp_iup_hi_ua", f"{name} code {code}"),
                "down": need(figures, "cp_idn_hi_ua", f"{name} code {code}")}
    with ThreadPoolExecutor(max_workers=4) as pool:
        futures = {code: pool.submit(one, code) for code in range(4)}
        return {code: future.result() for code, future in futures.items()}


def charge_pump_rows(point):
    rows = Rows()

    # CURRENTS AT MID-RAIL
    currents = rows.guard("cp_dc", point.cp_dc)
    if currents is not None:
        for code in range(4):
            for side in ("up", "dn"):
                name = f"cp_i{side}_code{code}_ua"
                rows.add(f"{side} at code {code}, vdd/2", need(currents, name, "cp_dc"), "uA")

    # MATCH OVER THE WINDOW AT EVERY CODE
    # once from the bench's reference sink, as the blocks bench runs it, and once fed by the bias cell,
    # whose current follows the resistors
    for iref, tag, source in ((pump.IREF_SINK, "sink", "bench iref sink"), (BIAS_FOR_PUMP, "bias", "bias cell")):
        matches = rows.guard(f"cp_dc, {source}", pump_matches, point, iref, tag)
        if matches is None:
            continue
        for code, match in matches.items():
            rows.add(f"up and dn mismatch over vdd/3 to 2vdd/3, code {code}, {source}", match["match"], "%",
                     at_most(5))
        for code, match in matches.items():
            if "up" in match:
                rows.add(f"up at 2vdd/3, code {code}, {source}", match["up"], "uA")
                rows.add(f"dn at 2vdd/3, code {code}, {source}", match["down"], "uA")

    # OFF LEAKAGE AT 125 C
    hot = rows.guard("cp_dc at 125 C", point.run, "cp_dc_125C", point.sim.deck("cp_dc"), {"IREF": pump.IREF_SINK}, 125)
    if hot is not None:
        leak = max(need(hot, "cp_leak_on_na", "cp_dc at 125 C"), need(hot, "cp_leak_off_na", "cp_dc at 125 C"))
        rows.add("off leakage at 125 C", leak, "nA", at_most(1))

    # CHARGE BALANCE WITH THE DETECTOR
    balance = rows.guard("cp_offset", point.run, "cp_offset", point.sim.deck("cp_offset"))
    if balance is not None:
        for level, where in (("lo", "vdd/3"), ("mid", "vdd/2"), ("hi", "2vdd/3")):
            rows.add(f"charge-balance offset at {where}", need(balance, f"cp_offset_{level}_ps", "cp_offset"), "ps",
                     at_most(40, BUDGETS), magnitude=True)

    # TURN-ON KICK
    kick = rows.guard("cp_kick", pump.kick, point.sim)
    if kick is not None:
        rows.add("turn-on charge into the filter", kick["cp_kick_fc"], "fC")
        rows.add("turn-on vctrl step", kick["cp_kick_mv"], "mV")
    return rows


def loop_filter_rows(point):
    rows = Rows()
    figures = point.run("filter_ac", point.sim.deck("filter_ac"))
    c2 = need(figures, "filter_c2_f", "filter_ac")
    rows.add("R", need(figures, "filter_r_ohm", "filter_ac") / 1e3, "kOhm")
    rows.add("C1", (need(figures, "filter_ctotal_f", "filter_ac") - c2) * 1e12, "pF")
    rows.add("C2", c2 * 1e12, "pF")
    return rows


def control_ref_rows(point):
    rows = Rows()
    figures = point.window()
    rows.add("preset settling to 1 mV", figures["preset_settle_ns"], "ns", at_most(250))
    rows.add("preset error against vdd/2", figures["preset_error_mv"], "mV", at_most(1), magnitude=True)
    rows.add("release step on vctrl", figures["release_step_mv"], "mV")
    rows.add("release peak on vctrl", figures["release_peak_mv"], "mV")
    rows.add("leakage into vctrl and vc1", figures["preset_leak_na"], "nA")
    rows.add("leakage into vctrl and vc1 at 125 C", figures["preset_leak_hot_na"], "nA")
    rows.add("worst tap error", max((figures[f"tap_{t}_error_mv"] for t in window.THRESHOLDS), key=abs), "mV")
    return rows


def window_rows(point):
    rows = Rows()
    figures = point.window()
    rows.add("least hysteresis", figures["hysteresis_min_mv"], "mV", at_least(5))
    rows.add("most hysteresis", figures["hysteresis_max_mv"], "mV", at_most(10))
    rows.add("slowest response to 20 mV overdrive", figures["response_max_ns"], "ns", at_most(200))
    for threshold in window.THRESHOLDS:
        rows.add(f"{threshold} trip offset", figures[f"trip_{threshold}_offset_mv"], "mV")
    rows.add("kickback", figures["kickback_mv"], "mV")
    rows.add("comparator power", figures["comparator_power_uw"], "uW")
    return rows


def loop_rows(point):
    """The blocks bench at the point: its loop model, fitted to the point's own cells, against the loop rows."""
    rows = Rows()
    figures = blocks.bench(point.sim)
    rows.add("bandwidth, lowest over N and the codes reached", figures["bw_min_mhz"], "MHz", at_least(0.8, spec("bandwidth_min")))
    rows.add("bandwidth, highest over N and the codes reached", figures["bw_max_mhz"], "MHz", at_most(2.2, spec("bandwidth_max")))
    rows.add("peaking", figures["peaking_db"], "dB", at_most(2.5, spec("peaking")))
    rows.add("trim codes reached, lowest", figures["reached_trim_min"])
    rows.add("trim codes reached, highest", figures["reached_trim_max"])
    rows.add("codes reached outside the tracking window", figures["reached_outside_window"])
    rows.add("cold start", figures["cold_start_us"], "us", at_most(30, spec("cold_start")))
    rows.add("relock from standby", figures["relock_us"], "us", at_most(3, spec("relock")))
    rows.add("lock losses on the temperature ramps", figures["ramp_lock_losses"], "", at_most(0, spec("temperature_ramp")))
    rows.add("reference spur", figures["spur_dbc"], "dBc", at_most(-32, spec("reference_spur")))
    rows.add("model fit error of the ring", figures["model_ring_fit_error_pct"], "%")
    return rows


# block: (function, source)
MEASURES = {
    "bias": (bias_rows, "schematic"),
    "v2i": (v2i_rows, "schematic, extracted ring as the parked load in v2i_settle and running on band 15 in v2i_release"),
    "ring": (ring_rows, "extracted layout, schematic V-to-I and bias"),
    "div23": (divider_rows, "schematic divider at 1.2 x the extracted ring's clamped maximum"),
    "out_buffer": (out_buffer_rows, "schematic"),
    "pfd": (pfd_rows, "schematic, with the schematic pump as load"),
    "charge_pump": (charge_pump_rows, "schematic, extracted ring in cp_kick"),
    "pfd, charge_pump": (pump_deck_rows, "schematic, pump deck in lock with a stand-in oscillator"),
    "loop_filter": (loop_filter_rows, "schematic"),
    "control_ref": (control_ref_rows, "schematic"),
    "window_comparator": (window_rows, "schematic"),
    "loop": (loop_rows, "blocks bench: the loop model fitted to the extracted ring and the schematic blocks, the RTL around it"),
}


def measured_blocks(blocks):
    keys = [block for block in MEASURES if block in blocks]
    if ("pfd" in blocks or "charge_pump" in blocks) and "pfd, charge_pump" not in keys:
        keys.append("pfd, charge_pump")
    return keys


# RECORDS
def git(*args):
    result = subprocess.run(["git", *args], cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        raise RuntimeError(f"git {' '.join(args)}: {result.stderr.strip()}")
    return result.stdout.rstrip()


def run_record(argv):
    changed = git("status", "--porcelain", "--", "cells", "benches", "assure_lock", "layout")
    return {
        "command": "python3 -m benches.crossings " + shlex.join(argv),
        "commit": git("rev-parse", "--short=7", "HEAD"),
        "changed": [line[3:] for line in changed.splitlines()],
        "date": datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC"),
    }


def measure_block(point, block):
    function, source = MEASURES[block]
    rows = Rows()
    rows.guard("run", lambda: rows.rows.extend(function(point).rows))
    return {"source": source, "rows": rows.rows}


def describe(point):
    process, passives, vdd, temp = POINTS[point]
    level = {"tt": "nominal", "ss": "high", "ff": "low"}[passives]
    return f"{process} transistors, resistors and capacitors {level}, {vdd:g} V, {temp:g} C"


def format_value(value):
    if value != value:
        return "no figure"
    return f"{value:.4g}" if abs(value) < 1e4 else f"{value:.0f}"


def table(point, record):
    lines = [f"## {point}: {describe(point)}", "",
             "| Block | Figure | Value | Unit | Limit or budget | Verdict | Run |",
             "|---|---|---|---|---|---|---|"]
    for block in measured_blocks(record["blocks"]):
        entry = record["blocks"][block]
        run = entry["run"]
        tag = f"{run['commit']}{' (changed)' if run['changed'] else ''}, {run['date']}"
        for figure, value, unit, bound, verdict in entry["rows"]:
            lines.append(f"| {block} | {figure} | {format_value(value)} | {unit} | {bound} | {verdict} | {tag} |")
    return "\n".join(lines) + "\n"


def write_point(point, record):
    folder = OUT / point
    (folder / "results.json").write_text(json.dumps(record, indent=1) + "\n")
    text = [table(point, record), "", "Runs:", ""]
    runs = {}
    for block in measured_blocks(record["blocks"]):
        run = record["blocks"][block]["run"]
        runs.setdefault(json.dumps(run, sort_keys=True), []).append(block)
    for key, blocks in runs.items():
        run = json.loads(key)
        changed = f", changed files {', '.join(run['changed'])}" if run["changed"] else ""
        text.append(f"- {', '.join(blocks)}: `{run['command']}` on {run['commit']}{changed}, {run['date']}")
    for block in measured_blocks(record["blocks"]):
        text.append(f"- {block} source: {record['blocks'][block]['source']}")
    (folder / "results.txt").write_text("\n".join(text) + "\n")


def write_summary():
    parts = []
    for point in POINTS:
        path = OUT / point / "results.json"
        if path.exists():
            parts.append(table(point, json.loads(path.read_text())))
    (OUT / "summary.md").write_text("# Corner crossings\n\n" + "\n".join(parts))


# MAIN
def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    parser = argparse.ArgumentParser()
    parser.add_argument("--blocks", nargs="+", default=list(DEFAULT_BLOCKS))
    parser.add_argument("--points", nargs="+", default=list(CROSSINGS), choices=sorted(POINTS))
    parser.add_argument("--workers", type=int, default=WORKERS)
    args = parser.parse_args(argv)
    blocks = sorted({ALIASES.get(block, block) for block in args.blocks}, key=BLOCKS.index)
    unknown = set(blocks) - set(BLOCKS)
    if unknown:
        sys.exit(f"unknown blocks {sorted(unknown)}; blocks are {' '.join(BLOCKS)}")
    if not RING.exists():
        sys.exit(f"{RING} missing: run make extracted")
    record = run_record(argv)

    # one pool of ngspice runs over every point
    slots = threading.BoundedSemaphore(args.workers)
    points = {}
    for name in args.points:
        folder = OUT / name
        folder.mkdir(parents=True, exist_ok=True)
        _, _, vdd, temp = POINTS[name]
        sim = Simulator(write_header(name, folder), development_netlist(folder, RING), folder / "runs", name,
                        vdd, temp)
        sim.slots = slots
        points[name] = Point(name, sim)

    jobs = [(name, block) for name in points for block in measured_blocks(blocks)]
    with ThreadPoolExecutor(max_workers=len(jobs)) as pool:
        futures = {job: pool.submit(measure_block, points[job[0]], job[1]) for job in jobs}
        for name in points:
            path = OUT / name / "results.json"
            stored = json.loads(path.read_text()) if path.exists() else {"blocks": {}}
            for block in measured_blocks(blocks):
                stored["blocks"][block] = futures[(name, block)].result() | {"run": record}
            stored["point"] = name
            stored["settings"] = describe(name)
            write_point(name, stored)
            failed = sum(1 for entry in stored["blocks"].values() for row in entry["rows"] if row[4] in ("miss", "fail"))
            print(f"{name}: {failed} rows missed or failed, build/crossings/{name}/results.txt", flush=True)
    write_summary()


if __name__ == "__main__":
    main()
