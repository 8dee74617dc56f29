"""Where the loop's bandwidth spread comes from, on the fitted plant of one run (params.toml).

At the codes reached (assure_lock.lockpoint.codes_reached, as the blocks bench's rows take them), over every
tracking threshold, it prints the oscillator gain over frequency (kv / f, per volt) and the loop's bandwidth and peaking,
grouped by operating temperature.

The loop's bandwidth goes as Icp R kv / (2 pi) when the zero is well below it (Icp R Kvco / N with
Kvco = kv f and f = N Fref), so at one pump current and one filter the spread of kv / f is the spread of the
bandwidth. --exponent x scales the pump current by (T / 300.15 K) ** x at each operating temperature, a pump
current that rises with temperature, and --supply-free by 1.8 V / vdd, a pump current that does not follow
the supply as the bias cell's vdd/3 over a resistor does. The design has neither (x = 0, the current follows
vdd). These are questions put to the model, not circuits.
"""

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from assure_lock.lockpoint import FREF, TEMPS, TRACKING, codes_reached, kvco_model  # noqa: E402
from assure_lock.model import Loop, bandwidth_and_peaking  # noqa: E402
from assure_lock.plant import Plant, load_parameters  # noqa: E402

KELVIN = 273.15
ROOM = 300.15
NOMINAL = 1.8     # V


def spread(params, exponent=0.0, c1_scale=1.0, supply_free=False):
    """{operating temperature: (kv/f values, bandwidths, peaks)} over N, calibration and the window."""
    plant = Plant(params)
    pump, filt = params["pump"], params["filter"]
    icp = 0.5 * (pump["up"][1] + pump["down"][1])      # the default code, as the blocks bench takes it
    out = {temp: ([], [], []) for temp in TEMPS}
    for ndiv, temp, band, trim, _ in codes_reached(plant):
        scaled = icp * ((temp + KELVIN) / ROOM) ** exponent * (NOMINAL / plant.vdd if supply_free else 1.0)
        for share in TRACKING:
            kvco = kvco_model(plant, band, trim, share * plant.vdd)
            loop = Loop(icp=scaled, resistor=filt["r"], c1=filt["c1"] * c1_scale, c2=filt["c2"],
                        kvco=kvco, ndiv=ndiv, fref=FREF)
            bandwidth, peaking = bandwidth_and_peaking(loop)
            kvs, bandwidths, peaks = out[temp]
            kvs.append(kvco / (ndiv * FREF))
            bandwidths.append(bandwidth / 1e6)
            peaks.append(peaking)
    return out


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("params", nargs="+", help="params.toml of a blocks bench or crossings run")
    parser.add_argument("--exponent", type=float, default=0.0, help="pump current as (T / 300.15 K) ** x")
    parser.add_argument("--c1-scale", type=float, default=1.0, help="C1 times this")
    parser.add_argument("--supply-free", action="store_true", help="pump current times 1.8 V / vdd")
    args = parser.parse_args()
    supply = ", x 1.8 V / vdd" if args.supply_free else ""
    print(f"pump current x (T / 300.15 K) ** {args.exponent:g}{supply}, C1 x {args.c1_scale:g}")
    print("| params | operating temperature (C) | kv / f (/V) | bandwidth (MHz) | peaking, highest (dB) |")
    print("|---|---|---|---|---|")
    for path in args.params:
        figures = spread(load_parameters(path), args.exponent, args.c1_scale, args.supply_free)
        every = ([], [], [])
        for temp, (kvs, bandwidths, peaks) in figures.items():
            print(f"| {path} | {temp:g} | {min(kvs):.3f} to {max(kvs):.3f} | "
                  f"{min(bandwidths):.3f} to {max(bandwidths):.3f} | {max(peaks):.2f} |")
            for whole, part in zip(every, (kvs, bandwidths, peaks)):
                whole.extend(part)
        kvs, bandwidths, peaks = every
        print(f"| {path} | all | {min(kvs):.3f} to {max(kvs):.3f} | "
              f"{min(bandwidths):.3f} to {max(bandwidths):.3f} | {max(peaks):.2f} |")


if __name__ == "__main__":
    main()
