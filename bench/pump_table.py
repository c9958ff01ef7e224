#!/usr/bin/env python3
# ==============================================================================
# pump_table.py                   Pump code for each band from the plant cases
# ==============================================================================

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from rotor.parameters import ParameterError, Parameters  # noqa: E402
from rotor.linear import choose_pump_table  # noqa: E402
from rotor.figures import corner_figures  # noqa: E402


def main(arguments):
    if not arguments:
        raise SystemExit("usage: pump_table.py PARAMETERS...")
    corners = [Parameters.load(path) for path in arguments]
    table = choose_pump_table(corners)
    print(f"PUMP_TABLE = {table}")
    for params in corners:
        figures = corner_figures(params, table)
        print(f"{params.corner}: bandwidth {figures['bandwidth_min_mhz']:.2f} to {figures['bandwidth_max_mhz']:.2f} MHz, "
              f"phase margin at least {figures['phase_margin_min_deg']:.1f} deg, lock {figures['lock_time_us']:.2f} us")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (ParameterError, ValueError) as error:
        raise SystemExit(f"pump_table: {error}")
