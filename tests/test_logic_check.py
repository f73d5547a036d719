import json
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import pytest

import logic_check

FREF = 250e6


def table(scale=1.0):
    rows = {}
    for band in range(16):
        middle = 7.2e9 / (1 + 0.08 * band) * scale
        rows[band] = [1.115 * middle, middle, 0.89 * middle]
    return rows


# count decoding

def test_count_known_answer():
    assert logic_check.decode_count(74, 3) == 595
    assert logic_check.decode_count(0, 7) == 7


def test_count_swapped_fields_fail():
    with pytest.raises(ValueError):
        logic_check.decode_count(3, 74)


def test_count_garbled_fails():
    with pytest.raises(ValueError):
        logic_check.decode_count(-1, 2)


# expected band and code

def test_trim_code_rounds_half_up():
    assert logic_check.trim_code(285, 16, 120) == 38
    assert logic_check.trim_code(285, 16, 119) == 38
    assert logic_check.trim_code(4620, 1, 120) == 39
    assert logic_check.trim_code(285, 16, 0) is None


def test_band_known_answer():
    # n = 17: band 8 runs at 4.39 GHz at vm (281 counts against 272), band 9 at 4.19
    assert logic_check.search_bands(table(), FREF, 17) == {8}
    bands, unreachable = logic_check.expected_bands(table(), FREF, 17, drift=0)
    assert bands == {8} and not unreachable


def test_band_at_a_tap_moves():
    # 8 GHz lies at band 0's vl tap end (8.03 GHz), so a drift margin moves no
    # band there and the target is out of reach
    bands, unreachable = logic_check.expected_bands(table(), FREF, 32, drift=0)
    assert 0 in bands
    bands, unreachable = logic_check.expected_bands(table(), FREF, 32, drift=64)
    assert not bands and unreachable


def test_band_out_of_reach():
    bands, unreachable = logic_check.expected_bands(table(), FREF, 8, drift=0)
    assert unreachable and not bands


def test_code_candidates_hold_the_ideal_code():
    rows = table()
    span = (rows[8][0] - rows[8][2]) * 32 / FREF
    ideal = round(285 * 17 / span)
    codes = logic_check.code_candidates(rows, FREF, 8, 17, 285)
    assert ideal in codes and max(codes) - min(codes) <= 2


def test_swapped_taps_fail():
    rows = table()
    rows[3] = rows[3][::-1]
    with pytest.raises(ValueError):
        logic_check.search_bands(rows, FREF, 16)


def test_missing_band_fails():
    rows = table()
    del rows[15]
    with pytest.raises(ValueError):
        logic_check.expected_bands(rows, FREF, 16, drift=0)


def test_string_band_keys_read():
    rows = {str(band): values for band, values in table().items()}
    assert logic_check.search_bands(rows, FREF, 17) == {8}


# reset log

def reset_log(unknown_output=None, unknown_register=None, finished=True):
    lines = []
    for when in ("reset", "released"):
        for name, width in logic_check.RESET_OUTPUTS.items():
            bits = "0" * width
            if (when, name) == unknown_output:
                bits = "x" + bits[1:]
            lines.append(f"output {when} {name} {bits}")
    for address in range(16):
        bits = "0" * 16 if address != unknown_register else "z" * 2 + "0" * 14
        lines.append(f"register {address} {bits}")
    if finished:
        lines.append("done")
    return "\n".join(lines) + "\n"


def test_reset_log_known_answer():
    assert logic_check.unknown_bits(reset_log()) == (0, 0)
    assert logic_check.unknown_bits(reset_log(("released", "cnt_clr"))) == (1, 0)
    assert logic_check.unknown_bits(reset_log(("reset", "band"))) == (1, 0)
    assert logic_check.unknown_bits(reset_log(unknown_register=7)) == (0, 2)


def test_reset_log_wrong_width_fails():
    log = reset_log().replace("output released band 0000", "output released band 00000")
    with pytest.raises(ValueError):
        logic_check.unknown_bits(log)


def test_reset_log_cut_short_fails():
    with pytest.raises(ValueError):
        logic_check.unknown_bits(reset_log(finished=False))
    log = reset_log().replace("register 9 " + "0" * 16 + "\n", "")
    with pytest.raises(ValueError):
        logic_check.unknown_bits(log)


def test_reset_log_garbled_fails():
    log = reset_log().replace("output released icp 0000000", "output released icp 00?0000")
    with pytest.raises(ValueError):
        logic_check.unknown_bits(log)


# case records

def record(case, passed):
    return json.dumps({"case": case, "passed": passed, "notes": ""})


def test_records_known_answer():
    text = "\n".join([record("a", True), record("b", False)])
    records = logic_check.read_records(text, ["a", "b"])
    assert [records[name]["passed"] for name in ("a", "b")] == [True, False]


def test_records_missing_case_fails():
    with pytest.raises(ValueError):
        logic_check.read_records(record("a", True), ["a", "b"])


def test_records_unknown_case_fails():
    with pytest.raises(ValueError):
        logic_check.read_records(record("c", True), ["a"])


def test_records_garbled_fail():
    with pytest.raises(ValueError):
        logic_check.read_records('{"case": "a", "passed": tru', ["a"])
    with pytest.raises(ValueError):
        logic_check.read_records(json.dumps({"case": "a", "passed": "yes", "notes": ""}), ["a"])


# lock declaration and drift ends

def test_lock_cycle_known_answer():
    # clean from the release on: 32 samples counted from the edge after it
    driven = {cycle: 0 for cycle in range(0, 400)}
    assert logic_check.lock_cycle(driven, release=100) == 133


def test_lock_cycle_dirty_sample_restarts_the_count():
    driven = {cycle: 0 for cycle in range(0, 400)}
    driven[120] = 1
    assert logic_check.lock_cycle(driven, release=100) == 120 + 3 + 32 + 1


def test_lock_cycle_stuck_dirty_times_out():
    driven = {cycle: 1 for cycle in range(0, 3000)}
    assert logic_check.lock_cycle(driven, release=100) is None
    assert logic_check.lock_cycle({}, release=100) is None


def test_drift_ends_follow_the_signs():
    supplies, temperatures = (0.665, 0.735), (0.0, 105.0)
    params = {"drift": {"supply_coefficient": 0.05, "temp_coefficient": -1e-4}}
    assert logic_check.drift_ends(params, supplies, temperatures) == ((0.665, 105.0), (0.735, 0.0))
    params = {"drift": {"supply_coefficient": -0.02, "temp_coefficient": -2e-3}}
    assert logic_check.drift_ends(params, supplies, temperatures) == ((0.735, 105.0), (0.665, 0.0))


# band verdict on the bracket windows' cycles

def cycles(rows, band):
    return (rows[band][0] * 32 / FREF, rows[band][2] * 32 / FREF)


def test_band_verdict_known_answer():
    rows = table()
    assert logic_check.band_verdict(rows, FREF, 17, 0, 8, [cycles(rows, 8)]) is None


def test_band_verdict_move_known_answer():
    # a DRIFT of 96 leaves too little room above band 8's vh count for 17 x 32
    rows = table()
    assert logic_check.bracket_verdicts(rows, FREF, 8, 17, 96) == {"slower"}
    brackets = [cycles(rows, 8), cycles(rows, 9)]
    assert logic_check.band_verdict(rows, FREF, 17, 96, 9, brackets) is None


def test_band_verdict_swapped_brackets_fail():
    rows = table()
    brackets = [cycles(rows, 9), cycles(rows, 8)]
    assert logic_check.band_verdict(rows, FREF, 17, 96, 9, brackets) is not None
    assert logic_check.band_verdict(rows, FREF, 17, 0, 9, [cycles(rows, 9)]) is not None


def test_band_verdict_garbled_fails():
    rows = table()
    assert logic_check.band_verdict(rows, FREF, 17, 0, 8, []) is not None
    assert logic_check.band_verdict(rows, FREF, 17, 0, 8, [cycles(rows, 8)] * 3) is not None
