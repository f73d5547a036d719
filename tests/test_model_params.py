import json
from pathlib import Path

import pytest

from model.params import ParameterError, check, load
from model.timestep import Controls, Pll

CASES = Path(__file__).resolve().parent / "cases"
CORNERS = sorted(CASES.glob("model_*.json"))


def raw():
    return json.loads((CASES / "model_synthetic.json").read_text())


def test_hand_written_file_loads():
    params = load(CASES / "model_synthetic.json")
    assert params["ring"]["bands"][6] == [4.30e9, 3.95e9, 3.60e9]
    assert params["pfd"]["window_s"] == [-55e-12, 55e-12]
    assert params["controller"] == {"gain": 241, "drift": 10}


@pytest.mark.parametrize("path", CORNERS, ids=[path.stem for path in CORNERS])
def test_every_parameter_file_loads_and_runs(path):
    params = load(path)
    assert "generated_by" in params and "run" in params
    observation = Pll(params).step(Controls())
    assert observation.frequency_hz > 0


@pytest.mark.parametrize("path", [("pump", "lsb_a"), ("ring", "law"), ("pfd", "reset_s"),
                                  ("controller", "drift"), ("corner",), ("taps", "vm"),
                                  ("taps", "source_ohm"), ("taps", "source_ohm_at", "vh"),
                                  ("taps", "load_f", "vl"), ("taps", "ladder_ohm"),
                                  ("taps", "hold_ohm")])
def test_missing_key_fails(path):
    data = raw()
    node = data
    for key in path[:-1]:
        node = node[key]
    del node[path[-1]]
    with pytest.raises(ParameterError, match=".".join(path)):
        check(data)


@pytest.mark.parametrize("change", [
    lambda data: data["pump"].__setitem__("lsb_a", -0.3e-6),
    lambda data: data["filter"].__setitem__("c1", "22p"),
    lambda data: data["pfd"].__setitem__("window_s", [55e-12, 55e-12]),
    lambda data: data["taps"].__setitem__("vl", 0.3),
    lambda data: data["controller"].__setitem__("gain", 240.5),
    lambda data: data["ring"]["bands"].__setitem__("16", [5e9, 4e9, 3e9]),
    lambda data: data["ring"]["bands"].__setitem__("5", [4e9, 4e9]),
    lambda data: data.__setitem__("reference_hz", float("nan")),
    lambda data: data["taps"].__setitem__("hold_ohm", 0),
])
def test_bad_value_fails(change):
    data = raw()
    change(data)
    with pytest.raises(ParameterError):
        check(data)


def test_rising_band_fails():
    # the gain is negative: a band whose frequency rises with vctrl is wrong
    data = raw()
    data["ring"]["bands"]["6"] = [3.60e9, 3.95e9, 4.30e9]
    with pytest.raises(ParameterError, match="fall"):
        check(data)


def test_garbled_or_missing_file_fails(tmp_path):
    text = (CASES / "model_synthetic.json").read_text()
    garbled = tmp_path / "garbled.json"
    garbled.write_text(text[: len(text) // 2])
    with pytest.raises(ParameterError, match="not JSON"):
        load(garbled)
    with pytest.raises(ParameterError, match="cannot read"):
        load(tmp_path / "absent.json")
    listed = tmp_path / "list.json"
    listed.write_text("[1, 2]")
    with pytest.raises(ParameterError):
        load(listed)


def with_startup(**changes):
    data = raw()
    data["startup"] = {"time_s": [0.0, 8e-9, 16e-9],
                       "offset_v": {tap: [0.05, 0.01, 0.0] for tap in ("vl", "vm", "vh")},
                       "iref_share": [0.3, 0.9, 1.0], "ready_s": 16e-9, "settled_s": 16e-9,
                       "source": "synthetic"}
    data["startup"].update(changes)
    return data


def test_startup_section_loads():
    params = check(with_startup())
    assert params["startup"]["offset_v"]["vm"] == [0.05, 0.01, 0.0]
    assert params["startup"]["ready_s"] == 16e-9


@pytest.mark.parametrize("changes", [
    {"time_s": [0.0, 16e-9, 8e-9]},
    {"iref_share": [0.3, 1.0]},
    {"offset_v": {"vl": [0.0] * 3, "vm": [0.0] * 3}},
    {"ready_s": -1e-9},
    {"source": ""},
])
def test_bad_startup_fails(changes):
    with pytest.raises(ParameterError):
        check(with_startup(**changes))
