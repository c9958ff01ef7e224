#!/usr/bin/env python3
# ==============================================================================
# temperature_hold.py             Lock held at 4.0 GHz through a temperature ramp
# ==============================================================================

import json
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from rotor import constants  # noqa: E402
from rotor.parameters import ParameterError, Parameters  # noqa: E402
from rotor.sequencer import power_up_lock  # noqa: E402

COLD, HOT   = -40.0, 125.0
RAMP_CYCLES = 25000               # 200 us each way
MODULUS     = 32


class RampedParameters(Parameters):
    """Corner parameters whose band curves move between the cold and hot runs with temperature.

    Each curve point is interpolated linearly in temperature between the two
    runs, and every other block keeps its value at the corner's own temperature.
    """

    def __init__(self, data, path, cold, hot):
        super().__init__(data, path)
        self.cold = Parameters(dict(data, bands=cold), f"{path} at {COLD:.0f} C")
        self.hot = Parameters(dict(data, bands=hot), f"{path} at {HOT:.0f} C")
        self.die = COLD

    def _weight(self):
        return (self.die - COLD) / (HOT - COLD)

    def frequency(self, band, vctrl):
        w = self._weight()
        return (1 - w) * self.cold.frequency(band, vctrl) + w * self.hot.frequency(band, vctrl)

    def kvco(self, band, vctrl):
        w = self._weight()
        return (1 - w) * self.cold.kvco(band, vctrl) + w * self.hot.kvco(band, vctrl)


def load_bands(path):
    data = json.loads(Path(path).read_text())
    if "bands" not in data:
        raise ParameterError(f"{path}: missing key bands")
    return data["bands"]


def hold(params):
    """Lock at the cold end, ramp to the hot end and back, and count the relocks."""
    sequencer = power_up_lock(params, MODULUS, constants.PUMP_TABLE)
    if not sequencer.lock:
        return {"locked_at_start": 0}
    bands = [sequencer.kept_band]
    losses = relocks = 0
    was_locked = True
    ramp = np.concatenate([np.linspace(COLD, HOT, RAMP_CYCLES), np.linspace(HOT, COLD, RAMP_CYCLES)])
    low_vctrl, high_vctrl = params.vdd, 0.0
    for temperature in ramp:
        params.die = float(temperature)
        sequencer.run(1)
        if sequencer.lock:
            low_vctrl = min(low_vctrl, sequencer.plant.vctrl)
            high_vctrl = max(high_vctrl, sequencer.plant.vctrl)
        if was_locked and not sequencer.lock:
            losses += 1
        if not was_locked and sequencer.lock:
            relocks += 1
            bands.append(sequencer.kept_band)
        was_locked = sequencer.lock
        if sequencer.cal_fail:
            break
    return {
        "locked_at_start": 1,
        "losses": losses,
        "relocks": relocks,
        "locked_at_end": int(sequencer.lock),
        "cal_fail": int(sequencer.cal_fail),
        "bands": "-".join(str(band) for band in bands),
        "vctrl_locked_min_v": low_vctrl,
        "vctrl_locked_max_v": high_vctrl,
    }


def main(arguments):
    if len(arguments) != 3:
        raise SystemExit("usage: temperature_hold.py PARAMETERS BANDS_COLD BANDS_HOT")
    data = json.loads(Path(arguments[0]).read_text())
    params = RampedParameters(data, arguments[0], load_bands(arguments[1]), load_bands(arguments[2]))
    for name, value in hold(params).items():
        print(f"{params.corner}_{name} = {value:.4f}" if isinstance(value, float) else f"{params.corner}_{name} = {value}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (ParameterError, ValueError) as error:
        raise SystemExit(f"temperature_hold: {error}")
