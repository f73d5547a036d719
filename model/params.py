"""Parameter files of the loop models, one a corner."""

import json
import math
from pathlib import Path

BANDS = 16
TAPS = ("vl", "vm", "vh")


class ParameterError(ValueError):
    pass


def _section(data, path):
    node = data
    for key in path:
        if not isinstance(node, dict):
            raise ParameterError(f"{'.'.join(path[:-1])} is not a table")
        if key not in node:
            raise ParameterError(f"missing key {'.'.join(path)}")
        node = node[key]
    return node


def _number(data, *path, low=None, high=None, positive=False):
    value = _section(data, path)
    name = ".".join(path)
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ParameterError(f"{name} must be a number, not {value!r}")
    if not math.isfinite(value):
        raise ParameterError(f"{name} is not finite")
    if positive and value <= 0:
        raise ParameterError(f"{name} must be positive, not {value!r}")
    if low is not None and value < low:
        raise ParameterError(f"{name} = {value!r} lies below {low!r}")
    if high is not None and value > high:
        raise ParameterError(f"{name} = {value!r} lies above {high!r}")
    return float(value)


def check(data):
    """Check a parameter dict against the schema; returns it with numbers as
    floats and the band keys as ints."""
    if not isinstance(data, dict):
        raise ParameterError("the parameter file must hold one table")
    corner = _section(data, ("corner",))
    if not isinstance(corner, str) or not corner:
        raise ParameterError("corner must be a name")
    out = {"corner": corner}
    out["vdd"] = _number(data, "vdd", low=0.3, high=1.2)
    out["temp"] = _number(data, "temp", low=-55, high=150)
    out["rscale"] = _number(data, "rscale", low=0.5, high=2)
    out["cscale"] = _number(data, "cscale", low=0.5, high=2)
    out["reference_hz"] = _number(data, "reference_hz", positive=True)

    taps = {name: _number(data, "taps", name, low=0, high=out["vdd"]) for name in TAPS}
    if not taps["vl"] < taps["vm"] < taps["vh"]:
        raise ParameterError(f"the taps must rise from vl to vh: {taps}")
    taps["source_ohm"] = _number(data, "taps", "source_ohm", positive=True)
    taps["source_ohm_at"] = {name: _number(data, "taps", "source_ohm_at", name, positive=True)
                             for name in TAPS}
    taps["load_f"] = {name: _number(data, "taps", "load_f", name, low=0) for name in TAPS}
    taps["ladder_ohm"] = _number(data, "taps", "ladder_ohm", positive=True)
    taps["hold_ohm"] = _number(data, "taps", "hold_ohm", positive=True)
    out["taps"] = taps

    bands = _section(data, ("ring", "bands"))
    if not isinstance(bands, dict) or not bands:
        raise ParameterError("ring.bands must name at least one band")
    ring = {}
    for key, values in bands.items():
        try:
            band = int(key)
        except ValueError:
            raise ParameterError(f"ring.bands key {key!r} is not a band number") from None
        if not 0 <= band < BANDS or str(band) != str(key).strip():
            raise ParameterError(f"ring.bands key {key!r} is not a band of 0 to {BANDS - 1}")
        if not isinstance(values, list) or len(values) != 3:
            raise ParameterError(f"ring.bands.{key} must list the frequency at vl, vm and vh")
        freqs = [_number({"f": value}, "f", positive=True) for value in values]
        # the gain is negative: vl gives the highest frequency of a band
        if not freqs[0] > freqs[1] > freqs[2]:
            raise ParameterError(f"ring.bands.{key} must fall from vl to vh: {values}")
        ring[band] = freqs
    law = _section(data, ("ring", "law"))
    if not isinstance(law, str) or not law:
        raise ParameterError("ring.law must state how other bands and vctrl are found")
    out["ring"] = {"bands": ring, "law": law}

    out["pump"] = {"lsb_a": _number(data, "pump", "lsb_a", positive=True, high=1e-4),
                   "up_down_mismatch": _number(data, "pump", "up_down_mismatch",
                                               low=-0.5, high=0.5)}
    out["filter"] = {name: _number(data, "filter", name, positive=True)
                     for name in ("r1", "c1", "c2")}
    window = _section(data, ("pfd", "window_s"))
    if not isinstance(window, list) or len(window) != 2:
        raise ParameterError("pfd.window_s must list the negative and positive sides")
    negative = _number({"w": window[0]}, "w", high=0)
    positive = _number({"w": window[1]}, "w", low=0)
    if negative == 0 or positive == 0:
        raise ParameterError("pfd.window_s sides must not be zero")
    period = 1 / out["reference_hz"]
    if -negative > period / 2 or positive > period / 2:
        raise ParameterError("pfd.window_s lies beyond half a reference period")
    out["pfd"] = {"window_s": [negative, positive],
                  "reset_s": _number(data, "pfd", "reset_s", positive=True, high=period / 4)}
    out["drift"] = {"temp_coefficient": _number(data, "drift", "temp_coefficient",
                                                low=-0.01, high=0.01),
                    "supply_coefficient": _number(data, "drift", "supply_coefficient",
                                                  low=-10, high=10)}
    gain = _number(data, "controller", "gain", low=1, high=65535)
    drift = _number(data, "controller", "drift", low=0, high=255)
    if gain != int(gain) or drift != int(drift):
        raise ParameterError("controller.gain and controller.drift are register values")
    out["controller"] = {"gain": int(gain), "drift": int(drift)}
    if "startup" in data:
        out["startup"] = _startup(data, out["vdd"])
    for key in ("generated_by", "run"):
        if key in data:
            out[key] = data[key]
    return out


def _series(data, *path, low=None, high=None):
    values = _section(data, path)
    name = ".".join(path)
    if not isinstance(values, list) or not values:
        raise ParameterError(f"{name} must list at least one value")
    return [_number({"v": value}, "v", low=low, high=high) for value in values]


def _startup(data, vdd):
    """Offsets of the taps and the reference's share after reset release,
    from the bias's own start-up run."""
    time = _series(data, "startup", "time_s", low=0)
    if any(later <= earlier for earlier, later in zip(time, time[1:])):
        raise ParameterError("startup.time_s must rise")
    out = {"time_s": time, "offset_v": {}}
    for name in TAPS:
        out["offset_v"][name] = _series(data, "startup", "offset_v", name, low=-vdd, high=vdd)
    out["iref_share"] = _series(data, "startup", "iref_share", low=0, high=2)
    for name, values in [("iref_share", out["iref_share"])] + list(out["offset_v"].items()):
        if len(values) != len(time):
            raise ParameterError(f"startup {name} has {len(values)} points, time_s {len(time)}")
    for key in ("ready_s", "settled_s"):
        out[key] = _number(data, "startup", key, low=0)
    source = _section(data, ("startup", "source"))
    if not isinstance(source, str) or not source:
        raise ParameterError("startup.source must name the run")
    out["source"] = source
    return out


def load(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ParameterError(f"cannot read {path}: {error}") from None
    try:
        data = json.loads(text)
    except json.JSONDecodeError as error:
        raise ParameterError(f"{path} is not JSON: {error}") from None
    try:
        return check(data)
    except ParameterError as error:
        raise ParameterError(f"{path}: {error}") from None


def dump(params, path):
    """Write a parameter dict as JSON, band keys as strings."""
    data = dict(params)
    data["ring"] = dict(params["ring"])
    data["ring"]["bands"] = {str(band): list(values)
                             for band, values in sorted(params["ring"]["bands"].items())}
    Path(path).write_text(json.dumps(data, indent=2) + "\n")
    return path
