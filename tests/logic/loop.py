from collections import deque
from dataclasses import dataclass, replace

from cocotb.triggers import Timer

from assure_lock.plant import Controls, Plant, load_parameters

PERIOD = 31.25e-9
PERIOD_PS = 31250
SLOTS = 4
PULSE_PS = 4000
COMPARE_PS = PERIOD_PS - 501        # end-of-step comparator levels land 500 ps before the next edge
EXTRA_BASE = 23 + 33 * SLOTS        # schedule bits of the extra reference pulse: valid, then its rise
FREF = 1 / PERIOD
_toggle = [0]                       # shared by every loop in one simulation, so each schedule write is an event

# REGISTERS
CTRL, DIV, PUMP, BAND, TRIM, STATUS = range(6)
ENABLE, STANDBY, CALIBRATE, TRACK_EN, FORCE_CODES = 1, 2, 4, 8, 16
LOCKED, LOCK_LOST, CAL_FAIL, TRIM_END, REF_LOST = 1, 2, 4, 8, 16
STATE_SEARCH, STATE_ACQUIRE, STATE_FAIL = 3, 4, 7

# OUTPUT VECTOR, LSB FIRST
FIELDS = (("lock_lost", 1), ("locked", 1), ("div_rst_n", 1), ("preset_mid", 1), ("pfd_en", 1),
          ("cp_en", 1), ("settle", 1), ("bias_pd", 1), ("pd", 1), ("n_code", 4), ("icp", 2),
          ("trim", 7), ("band", 4), ("rdata", 8))


@dataclass(slots=True)
class Outputs:
    lock_lost: int = 0
    locked: int = 0
    div_rst_n: int = 0
    preset_mid: int = 0
    pfd_en: int = 0
    cp_en: int = 0
    settle: int = 0
    bias_pd: int = 1
    pd: int = 1
    n_code: int = 0
    icp: int = 0
    trim: int = 0
    band: int = 0
    rdata: int = 0


def decode(word):
    values = []
    for _, width in FIELDS:
        values.append(word & ((1 << width) - 1))
        word >>= width
    return Outputs(*values)


def controls_of(out):
    return Controls(band=out.band, trim=out.trim, icp=out.icp, n_code=out.n_code, pd=bool(out.pd),
                    bias_pd=bool(out.bias_pd), settle=bool(out.settle), cp_en=bool(out.cp_en),
                    pfd_en=bool(out.pfd_en), preset_mid=bool(out.preset_mid), div_rst_n=bool(out.div_rst_n))


def pack_schedule(toggle, ref_next, step, extra_ref=None):
    """One step's stimulus for the harness: reference edges, comparator levels and fdiv pulses."""
    levels = (step.phase_ok << 4) | (step.track_lo << 3) | (step.track_hi << 2) | (step.range_lo << 1) | step.range_hi
    word = toggle | (ref_next << 1) | (levels << 2) | (COMPARE_PS << 7)
    edges = step.fdiv_edges
    if len(edges) > SLOTS:
        raise RuntimeError(f"{len(edges)} fdiv edges in one reference period, the harness takes {SLOTS}")
    rises = [max(1, round(t * 1e12) - 1) for t in edges]
    for slot, rise in enumerate(rises):
        gap = rises[slot + 1] - rise if slot + 1 < len(rises) else 2 * PULSE_PS
        fall = rise + max(1, min(PULSE_PS, gap // 2))
        base = 23 + 33 * slot
        word |= (1 << (base + 32)) | (rise << (base + 16)) | (fall << base)
    if extra_ref is not None:
        rise = round(extra_ref * 1e12) - 1
        if not PERIOD_PS // 2 < rise <= PERIOD_PS - 2 * PULSE_PS:
            raise RuntimeError(f"extra reference edge at {extra_ref * 1e9:.2f} ns is not in the low half of the period")
        word |= (1 << EXTRA_BASE) | (rise << (EXTRA_BASE + 1))
    return word


class Loop:
    """RTL and plant stepped together; the outputs sampled 1 ps after each reference edge drive the plant."""

    def __init__(self, dut, params_path, temp=27.0, seed=1, history=True):
        self.dut = dut
        self.params = load_parameters(params_path)
        self.plant = Plant(self.params, temp=temp, seed=seed)
        self.vdd = self.params["vdd"]
        self.out = Outputs()
        self.controls = controls_of(self.out)
        self.step_result = None
        self.steps = 0
        self.ref_at_start = False
        self.ref_running = True
        self.skip_edges = 0
        self.extra_edge = None
        self.hidden_fdiv = 0
        self.writes = deque()
        self.read_addr = STATUS
        self.we_high = False
        self.watchers = []
        self.violations = []
        self.history = [] if history else None
        self.watchers.append(self._release_rules)
        self._previous = self.out

    @property
    def time(self):
        return self.steps * PERIOD

    @property
    def status(self):
        return self.out.rdata if self.read_addr == STATUS else None

    # START
    async def start(self):
        dut = self.dut
        dut.rst_n.value = 0
        dut.reg_we.value = 0
        dut.reg_addr.value = STATUS
        dut.reg_wdata.value = 0
        _toggle[0] ^= 1
        dut.schedule.value = 2 | _toggle[0]
        self.ref_at_start = True
        await Timer(PERIOD_PS, "ps")
        self._sample()
        for _ in range(4):
            await self.step()
        dut.rst_n.value = 1
        for _ in range(4):
            await self.step()

    # STEP
    async def step(self):
        dut = self.dut
        ref_start = 0.0 if self.ref_at_start else None
        extra, self.extra_edge = self.extra_edge, None
        if extra is None:
            step = self.plant.advance(PERIOD, self.controls, ref_start)
        else:
            # the plant takes one reference edge a call, so the period is cut at the extra edge
            first = self.plant.advance(extra, self.controls, ref_start)
            step = self.plant.advance(PERIOD - extra, self.controls, 0.0)
            step.fdiv_edges = first.fdiv_edges + [extra + t for t in step.fdiv_edges]
        self.step_result = step
        stimulus = step
        if self.hidden_fdiv and step.fdiv_edges:
            stimulus = replace(step, fdiv_edges=step.fdiv_edges[1:])
            self.hidden_fdiv -= 1
        ref_next = self.ref_running and not self.skip_edges
        self.skip_edges = max(0, self.skip_edges - 1)
        _toggle[0] ^= 1
        dut.schedule.value = pack_schedule(_toggle[0], int(ref_next), stimulus, extra)
        self.ref_at_start = ref_next

        if self.writes:
            addr, data = self.writes.popleft()
            dut.reg_we.value = 1
            dut.reg_addr.value = addr
            dut.reg_wdata.value = data
            self.we_high = True
        elif self.we_high:
            dut.reg_we.value = 0
            dut.reg_addr.value = self.read_addr
            self.we_high = False

        await Timer(PERIOD_PS, "ps")
        self.steps += 1
        self._sample()
        for watcher in self.watchers:
            watcher(self)

    def _sample(self):
        self._previous = self.out
        self.out = decode(int(self.dut.outputs.value))
        self.controls = controls_of(self.out)
        if self.history is not None:
            self.history.append((self.time, self.out, self.step_result))

    def _release_rules(self, loop):
        out, previous = self.out, self._previous
        if out.pfd_en and not out.cp_en:
            self.violations.append(f"{self.time * 1e6:.3f} us: detector enabled with the pump off")
        if out.cp_en and not previous.cp_en:
            if not (out.pfd_en and out.div_rst_n and not previous.div_rst_n and not previous.pfd_en):
                self.violations.append(f"{self.time * 1e6:.3f} us: pump released without the divider and detector")

    async def run(self, steps):
        for _ in range(steps):
            await self.step()

    async def run_until(self, condition, limit):
        """Steps until condition(loop) holds; the number of steps, or None at the limit."""
        for count in range(1, limit + 1):
            await self.step()
            if condition(self):
                return count
        return None

    # REGISTER ACCESS
    async def write(self, addr, data):
        self.writes.append((addr, data))
        while self.writes:
            await self.step()
        await self.step()

    async def read(self, addr):
        self.read_addr = addr
        self.dut.reg_addr.value = addr
        await self.step()
        value = self.out.rdata
        self.read_addr = STATUS
        self.dut.reg_addr.value = STATUS
        await self.step()
        return value

    # REFERENCE
    def stop_reference(self):
        self.ref_running = False
        self.plant.ref_present = False

    def start_reference(self):
        self.ref_running = True
        self.plant.ref_present = True

    def drop_reference_edge(self):
        """The edge that ends the next step is left out, in the RTL and in the plant."""
        self.skip_edges = 1

    def add_reference_edge(self, at=0.6 * PERIOD):
        """One more reference edge, at seconds into the next step."""
        self.extra_edge = at

    # FDIV
    def hide_fdiv_edge(self):
        """The plant's next fdiv edge is kept from the logic; its detector still pairs the edge."""
        self.hidden_fdiv += 1


class Extremes:
    """Longest acquisition (pump on, not locked) and longest run of phase_ok low in lock, in reference cycles."""

    def __init__(self):
        self.acquire = self.acquire_longest = 0
        self.phase_low = self.phase_low_longest = 0

    def __call__(self, loop):
        out = loop.out
        if out.cp_en not in (0, 1) or out.locked not in (0, 1):
            raise ValueError(f"cp_en and locked must be 0 or 1, not {out.cp_en!r} and {out.locked!r}")
        self.acquire = self.acquire + 1 if out.cp_en and not out.locked else 0
        self.acquire_longest = max(self.acquire_longest, self.acquire)
        low = out.locked and loop.step_result is not None and not loop.step_result.phase_ok
        self.phase_low = self.phase_low + 1 if low else 0
        self.phase_low_longest = max(self.phase_low_longest, self.phase_low)


class LossCounter:
    """Falls of locked; a run that starts unlocked counts one loss."""

    def __init__(self):
        self.losses = 0
        self.locked = True

    def update(self, locked):
        if locked not in (0, 1):
            raise ValueError(f"locked must be 0 or 1, not {locked!r}")
        if self.locked and not locked:
            self.losses += 1
        self.locked = bool(locked)
        return self.losses


async def drift(loop, rate, until, limit=400):
    """Ring frequency scaled by 1 + rate every microsecond, stopped on the step where until(loop) holds; the trims
    seen and that step, or None after limit microseconds."""
    trims = [loop.out.trim]
    for _ in range(limit):
        loop.plant.scale_frequency *= 1 + rate
        count = await loop.run_until(until, round(1e-6 / PERIOD))
        trims.append(loop.out.trim)
        if count is not None:
            return trims, loop.steps
    return trims, None


def plant_band_frequencies(params_path, n_code, temp=27.0, scale=1.0, trim=64):
    """Ring frequency of every band with vctrl preset to mid-rail, from a plant of its own."""
    params = load_parameters(params_path)
    plant = Plant(params, temp=temp, seed=1)
    plant.scale_frequency = scale
    powered = Controls(band=8, trim=trim, icp=1, n_code=n_code, pd=False, bias_pd=False, settle=True,
                       cp_en=False, pfd_en=False, preset_mid=True, div_rst_n=False)
    for _ in range(80):
        plant.advance(PERIOD, powered, 0.0)
    frequencies = []
    for band in range(16):
        controls = Controls(band=band, trim=trim, icp=1, n_code=n_code, pd=False, bias_pd=False, settle=False,
                            cp_en=False, pfd_en=False, preset_mid=True, div_rst_n=False)
        for _ in range(8):
            step = plant.advance(PERIOD, controls, 0.0)
        frequencies.append(step.frequency)
    return frequencies


def lock_vctrl(params_path, band, n_code, temp=27.0, trim=64):
    """vctrl at which the settled ring of a band runs at N x Fref, or None if no vctrl between the rails does."""
    params = load_parameters(params_path)
    plant = Plant(params, temp=temp, seed=1)
    target = (16 + n_code) * FREF
    low, high = 0.0, params["vdd"]
    if not plant.frequency(band, trim, low) < target <= plant.frequency(band, trim, high):
        return None
    for _ in range(40):
        middle = (low + high) / 2
        if plant.frequency(band, trim, middle) < target:
            low = middle
        else:
            high = middle
    return high


def nearest_bands(frequencies, n_code, tolerance=1.5 / 64):
    """Bands whose relative error from N x Fref is within tolerance of the best one's."""
    if len(frequencies) != 16 or any(not f >= 0 for f in frequencies):
        raise ValueError(f"need 16 band frequencies, got {frequencies!r}")
    target = (16 + n_code) * FREF
    errors = [abs(f - target) / target for f in frequencies]
    best = min(errors)
    return [band for band, error in enumerate(errors) if error <= best + tolerance]
