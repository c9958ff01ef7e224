# ==============================================================================
# __init__.py                           Rotor-stack loop model and bench support
# ==============================================================================

import importlib

# public name: module that holds it
PUBLIC = {
    "CORNERS":         "parameters",
    "ParameterError":  "parameters",
    "Parameters":      "parameters",
    "load_plant":      "parameters",
    "plant_file":      "parameters",
    "Plant":           "plant",
    "Sequencer":       "sequencer",
    "power_up_lock":   "sequencer",
    "RATES_GHZ":       "figures",
    "Lock":            "figures",
    "lock":            "figures",
    "lock_every_rate": "figures",
    "constants":       None,
}

__all__ = sorted(PUBLIC)


# The public names are loaded on first use, because the benches' post scripts
# import rotor.measure alone, and scipy would add most of a CPU second to each.
def __getattr__(name):
    if name not in PUBLIC:
        raise AttributeError(f"module 'rotor' has no attribute {name!r}")
    module = PUBLIC[name]
    value = importlib.import_module(f"rotor.{name}" if module is None else f"rotor.{module}")
    if module is not None:
        value = getattr(value, name)
    globals()[name] = value
    return value


def __dir__():
    return sorted(set(globals()) | set(PUBLIC))
