# ----------------------------------------------------------------------------
# store.py
# Model parameters to and from JSON
# ----------------------------------------------------------------------------
"""A parameter file holds one corner's adc.Parameters as JSON, with a
'source' entry naming the run that made it."""

import dataclasses
import json

from model import adc


def to_json(parameters, source):
    data = dataclasses.asdict(parameters)
    for side in ("positive", "negative"):
        for key in ("units", "unit_areas"):
            data[side][key] = {str(bit): values for bit, values in data[side][key].items()}
    data["source"] = source
    return data


def from_json(data):
    if "source" not in data:
        raise adc.ModelError("a parameter file names no source run")
    data = dict(data)
    data.pop("source")
    sides = {}
    for side in ("positive", "negative"):
        values = dict(data.pop(side))
        for key in ("units", "unit_areas"):
            values[key] = {int(bit): list(items) for bit, items in values[key].items()}
        sides[side] = adc.SideCapacitors(**values)
    return adc.Parameters(**sides, **data)


def load(path):
    with open(path) as handle:
        return from_json(json.load(handle))


def save(path, parameters, source):
    with open(path, "w") as handle:
        json.dump(to_json(parameters, source), handle, indent=1)
        handle.write("\n")
