"""Sign-off bench dynamics: the loop filter on its schematic, closed around the committed typical plant.

The filter's R, C1 and C2 (with what the blocks on vctrl add) come from two AC runs at the typical corner.
The ring, the trim, the pump current and its transfer come from the committed parameter set of a typical blocks run
(model/params_tt.toml). Bandwidth and peaking are then computed as the blocks bench computes them: at the
band and trim code that the search and tracking reach for every N at -40, 27 and 125 C. The blocks bench
judges the same rows at every corner with its own measured plant; this bench takes seconds, not the blocks bench's half hour of CPU a corner,
so a slip in the filter shows without the ring sweep.
"""

import sys

from assure_lock.lockpoint import reached_dynamics
from assure_lock.plant import Plant, load_parameters
from assure_lock.spice import Simulator
from benches.blocks import filter_values
from benches.logic import PARAMS_TT
from benches.pump import DEFAULT_CODE


def bench(sim):
    params = load_parameters(PARAMS_TT)
    if params["corner"] != "tt":
        raise ValueError(f"{PARAMS_TT} is from corner {params['corner']}, not tt")
    plant = Plant(params, temp=sim.temp)
    pump = params["pump"]
    icp = 0.5 * (pump["up"][DEFAULT_CODE] + pump["down"][DEFAULT_CODE])
    # the loop's gain is the default code's transfer slope at mid-rail where the plant carries transfers, as in
    # the blocks bench
    gain = plant.pump_transfer(DEFAULT_CODE).at(plant.vdd / 2).slope() if plant.measured else icp
    resistor, c1, c2 = filter_values(sim)
    reached = reached_dynamics(plant, gain, resistor, c1, c2)
    return {
        "r_kohm": resistor / 1e3,
        "c1_pf": c1 * 1e12,
        "c2_pf": c2 * 1e12,
        "icp_ua": icp * 1e6,
        "pump_gain_ua": gain * 1e6,
        "bw_min_mhz": reached["bw_min"] / 1e6,
        "bw_max_mhz": reached["bw_max"] / 1e6,
        "peaking_db": reached["peaking"],
    }


def main(argv):
    if argv:
        sys.exit("usage: python3 -m benches.dynamics")
    figures = bench(Simulator.from_environment(1))
    for key, value in figures.items():
        print(f"{key} = {float(value):.6g}")


if __name__ == "__main__":
    main(sys.argv[1:])
