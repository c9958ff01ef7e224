# ==============================================================================
# __main__.py                      Loop model's lock from power-up at every rate
# ==============================================================================

import argparse
import sys

from rotor.figures import lock_every_rate
from rotor.parameters import CORNERS, load_plant


def table(results):
    lines = [f"{'rate (GHz)':<12}{'band':<6}{'lock':<6}{'lock time (us)':<16}{'phase error (ps)':<18}jitter (ps rms)"]
    for result in results:
        band = "-" if result.band is None else str(result.band)
        time = "-" if result.lock_time_s is None else f"{result.lock_time_s * 1e6:.2f}"
        error = "-" if result.phase_error_s is None else f"{result.phase_error_s * 1e12:.1f}"
        jitter = "-" if result.jitter_s is None else f"{result.jitter_s * 1e12:.2f}"
        lock = "yes" if result.locked else "no"
        lines.append(f"{result.rate_ghz:<12.1f}{band:<6}{lock:<6}{time:<16}{error:<18}{jitter}")
    return "\n".join(lines)


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m rotor",
                                     description="Loop model's lock from power-up at 2.5, 3.0, 3.5 and 4.0 GHz")
    parser.add_argument("plant", nargs="?", default="tt",
                        help=f"a corner ({', '.join(CORNERS)}) or a plant file written by the model bench")
    parser.add_argument("--supply-noise", type=float, default=0.0, metavar="V_PER_RTHZ",
                        help="white noise on vdd and on vcc, uncorrelated (V/sqrt(Hz))")
    parser.add_argument("--reference-jitter", type=float, default=0.0, metavar="SECONDS",
                        help="white jitter of each reference edge (s rms)")
    options = parser.parse_args(arguments)
    try:
        params = load_plant(options.plant)
        results = lock_every_rate(params, options.supply_noise, options.reference_jitter)
    except ValueError as error:
        print(f"rotor: {error}", file=sys.stderr)
        return 2
    print(f"corner {params.corner}, plant file {params.path}")
    print(table(results))
    missed = [f"{result.rate_ghz:.1f}" for result in results if not result.locked]
    print(f"locked at {len(results) - len(missed)} of {len(results)} rates"
          + (f", no lock at {', '.join(missed)} GHz" if missed else ""))
    return 1 if missed else 0


if __name__ == "__main__":
    sys.exit(main())
