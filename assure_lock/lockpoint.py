"""Lock points of the plant: the vctrl of a target frequency, the trim code that tracking reaches, Kvco and
the loop's dynamics at the codes reached."""

from assure_lock.model import Loop, bandwidth_and_peaking

FREF = 32e6
TEMPS = (-40.0, 27.0, 125.0)
TRACKING = (0.45, 0.5, 0.55)    # tracking window and mid-rail, share of vdd


def lock_point(plant, band, trim, target):
    """vctrl where the settled ring runs at target, or None outside the rails."""
    low, high = 0.05 * plant.vdd, 0.95 * plant.vdd
    f_low, f_high = plant.frequency(band, trim, low), plant.frequency(band, trim, high)
    if not f_low <= target <= f_high:
        return None
    for _ in range(40):
        middle = 0.5 * (low + high)
        if plant.frequency(band, trim, middle) < target:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def tracked_code(plant, band, trim, target):
    """The trim code that drift tracking settles on from trim: one LSB at a time until vctrl is inside."""
    low, high = (share * plant.vdd for share in (TRACKING[0], TRACKING[-1]))
    for _ in range(128):
        vctrl = lock_point(plant, band, trim, target)
        if vctrl is None:
            step = 1 if plant.frequency(band, trim, plant.vdd / 2) < target else -1
        elif vctrl > high:
            step = 1
        elif vctrl < low:
            step = -1
        else:
            return trim, vctrl
        if not 0 <= trim + step <= 127:
            return trim, vctrl
        trim += step
    raise RuntimeError(f"tracking did not settle on band {band}")


def kvco_model(plant, band, trim, vctrl, delta=5e-3):
    return (plant.frequency(band, trim, vctrl + delta) - plant.frequency(band, trim, vctrl - delta)) / (2 * delta)


def codes_reached(plant):
    """For every N, the band that the search picks at each calibration temperature and the trim code that
    tracking reaches from there at each operating temperature: yields (ndiv, temp, band, trim, vctrl) with the
    plant at temp, and leaves the plant at 27 C."""
    vmid = plant.vdd / 2
    try:
        for ndiv in range(16, 32):
            target = ndiv * FREF
            for calibration in TEMPS:
                plant.temp = calibration
                band = min(range(16), key=lambda b: abs(plant.frequency(b, 64, vmid) - target))
                for temp in TEMPS:
                    plant.temp = temp
                    trim, vctrl = tracked_code(plant, band, 64, target)
                    yield ndiv, temp, band, trim, vctrl
    finally:
        plant.temp = TEMPS[1]


def resting_points(plant, search_locks):
    """Lock points that the logic can rest in at the plant's own temperature, for every N.

    search_locks: {ndiv: (band, vctrl)} right after the band search, at trim 64 with tracking off. At the codes
    reached (a search at each calibration temperature, then tracking at the plant's own) the tracking window's
    edges and mid-rail are taken. Yields (state, ndiv, band, trim, vctrl)."""
    own = plant.temp
    for ndiv, (band, vctrl) in sorted(search_locks.items()):
        yield "after_search", ndiv, band, 64, vctrl
    reached = sorted({(ndiv, band, trim) for ndiv, temp, band, trim, _ in codes_reached(plant) if temp == own})
    plant.temp = own
    for ndiv, band, trim in reached:
        for share in TRACKING:
            yield "reached", ndiv, band, trim, share * plant.vdd


def reached_dynamics(plant, icp, resistor, c1, c2):
    """Bandwidth and peaking at the codes reached (codes_reached), over the tracking window, for every N."""
    bandwidths, peaks, codes, outside = [], [], [], 0
    for ndiv, _, band, trim, vctrl in codes_reached(plant):
        codes.append(trim)
        if vctrl is None or not TRACKING[0] * plant.vdd <= vctrl <= TRACKING[-1] * plant.vdd:
            outside += 1
        for share in TRACKING:
            kvco = kvco_model(plant, band, trim, share * plant.vdd)
            loop = Loop(icp=icp, resistor=resistor, c1=c1, c2=c2, kvco=kvco, ndiv=ndiv, fref=FREF)
            bandwidth, peaking = bandwidth_and_peaking(loop)
            bandwidths.append(bandwidth)
            peaks.append(peaking)
    return {"bw_min": min(bandwidths), "bw_max": max(bandwidths), "peaking": max(peaks),
            "trim_min": min(codes), "trim_max": max(codes), "outside": outside}
