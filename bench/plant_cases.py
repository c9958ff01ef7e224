#!/usr/bin/env python3
# ==============================================================================
# plant_cases.py                  Copy a model run's parameters into a plant case
# ==============================================================================

import json
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from rotor.parameters import ParameterError, Parameters  # noqa: E402


def main(arguments):
    if len(arguments) != 4:
        raise SystemExit("usage: plant_cases.py CONFIG PARAMETERS CASE CORNER")
    config, source, target, corner = arguments[0], Path(arguments[1]), Path(arguments[2]), arguments[3]
    params = Parameters.load(source)
    if params.corner != corner:
        raise SystemExit(f"{source}: corner {params.corner}, expected {corner}")
    data = dict(params.data)
    data["generated_by"] = (f"make plant-cases: signoff sim {config} model --corner {corner} "
                            f"--samples 0, then bench/plant_cases.py")
    target.write_text(json.dumps(data, indent=1) + "\n")
    print(f"{target}: written from {source}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except ParameterError as error:
        raise SystemExit(f"plant_cases: {error}")
