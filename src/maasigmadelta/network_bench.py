"""Loop coefficients and summing-node wiring of a drawn integrator network, run by signoff."""

import os
import sys
from pathlib import Path

from .model_bench import ROOT, BenchError, cell_capacitors, deck, printed, run

# Magnitudes that the plan gives each path, from the bench's printed names
PLAN = {
    "int1_network": {"sampling_a": 0.25, "sampling_b": 0.25, "resonator_a": 0.006, "resonator_b": 0.006},
    "int2_network": {"sampling_a": 0.5, "sampling_b": 0.5, "dac_a": 0.25, "dac_b": 0.25},
}
DECKS = {"int1_network": "bench/int1_coefficients.sp", "int2_network": "bench/int2_coefficients.sp"}

# Cr's error only moves the noise-transfer zero a little, and the model reads Cr from the netlist.
UNLIMITED = ("resonator_a", "resonator_b")


def coefficient_error(values, plan):
    """The largest relative error of the limited coefficients against the plan, in percent."""
    errors = [abs(values[name] / planned - 1) * 100 for name, planned in plan.items() if name not in UNLIMITED]
    if not errors:
        raise BenchError("no limited coefficient")
    return max(errors)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in PLAN:
        print(f"usage: network_bench {{{','.join(PLAN)}}}", file=sys.stderr)
        return 2
    cell = argv[0]
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except KeyError as missing:
        print(f"error: {missing} is not set; the network bench runs under signoff", file=sys.stderr)
        return 1
    try:
        units, wiring, stray = cell_capacitors(Path(netlist).read_text(), cell)
        for role, sides in units.items():
            for side, found in zip("ab", sides):
                print(f"units_{role}_{side} = {len(found)}")
        print(f"stray_units = {stray}")
        for node, value in wiring.items():
            print(f"{node}_ff = {value * 1e15:.2f}")

        _, log = run(folder, cell, deck(ROOT / DECKS[cell], header, netlist))
        values = {name: printed(log, name)[-1] for name in PLAN[cell]}
        for name, value in values.items():
            print(f"{name} = {value:.6f}")
        print(f"error_pct = {coefficient_error(values, PLAN[cell]):.4f}")
    except (BenchError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
