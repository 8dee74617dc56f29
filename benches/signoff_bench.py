"""Sign-off benches `blocks`, `loop`, `oscillator` and `divider`: python3 -m benches.signoff_bench NAME."""

import sys

from assure_lock.spice import Simulator, cores
from benches import blocks, divider, loop, oscillator

BENCHES = {"blocks": blocks.bench, "loop": loop.bench, "oscillator": oscillator.bench, "divider": divider.bench}
# ngspice runs at once in one corner's process, at most the machine's cores. Every run also waits for a core
# of the project's shared pool (assure_lock.spice.CoreSlots), which holds the runs of every command bench and
# corner at the cores; the loop runs its model measurements and its ten transistor cycles beside the settling run.
WORKERS = {"blocks": cores(), "loop": min(3, cores()), "oscillator": min(4, cores()), "divider": min(4, cores())}


def main(argv):
    if len(argv) != 1 or argv[0] not in BENCHES:
        sys.exit("usage: python3 -m benches.signoff_bench " + "|".join(BENCHES))
    sim = Simulator.from_environment(WORKERS[argv[0]])
    figures = BENCHES[argv[0]](sim)
    for key, value in figures.items():
        print(f"{key} = {float(value):.6g}")


if __name__ == "__main__":
    main(sys.argv[1:])
