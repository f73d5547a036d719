import pytest

import biastaps
import rawfile


def test_supply_slope_of_a_known_line():
    vdd = [0.693, 0.7, 0.707]
    vb = [0.6, 0.60014, 0.60028]
    assert biastaps.supply_slope(vdd, vb) == pytest.approx(0.02, rel=1e-9)


def test_supply_slope_keeps_its_sign():
    vdd = [0.693, 0.7, 0.707]
    assert biastaps.supply_slope(vdd, [0.6, 0.59993, 0.59986]) == pytest.approx(-0.01, rel=1e-9)
    assert biastaps.supply_slope(vdd, [0.6, 0.6007, 0.6014]) == pytest.approx(0.1, rel=1e-9)


def test_supply_slope_uses_the_outer_points():
    # a bump in the middle point must not change the centred slope
    assert biastaps.supply_slope([0.99, 1.0, 1.01], [0.5, 0.7, 0.502]) == pytest.approx(0.1, rel=1e-9)


@pytest.mark.parametrize("vdd, vb", [
    ([0.707, 0.7, 0.693], [0.6, 0.6, 0.6]),
    ([0.693, 0.7], [0.6, 0.6]),
    ([0.693, 0.7, 0.707], [0.6, float("nan"), 0.6]),
    ([0.693, 0.7, 0.707], [0.6, 0.6]),
])
def test_supply_slope_rejects_a_bad_sweep(vdd, vb):
    with pytest.raises(rawfile.RawFileError):
        biastaps.supply_slope(vdd, vb)


LOG = """Doing analysis at TEMP = 25.000000 and TNOM = 27.000000
shunt = -1.234000e-05
tapshunt = -2.500000e-05
feed = -4.000000e-05
"""


def test_printed_reads_each_value():
    values = biastaps.printed(LOG, ("shunt", "tapshunt", "feed"))
    assert values == {"shunt": -1.234e-5, "tapshunt": -2.5e-5, "feed": -4e-5}


def test_printed_does_not_mix_names():
    assert biastaps.printed(LOG, ("feed",))["feed"] == -4e-5
    assert biastaps.printed(LOG, ("tapshunt",))["tapshunt"] == -2.5e-5


def test_printed_fails_on_a_missing_value():
    with pytest.raises(rawfile.RawFileError):
        biastaps.printed(LOG, ("shunt", "tapfeed"))


def test_printed_fails_on_a_repeated_value():
    with pytest.raises(rawfile.RawFileError):
        biastaps.printed(LOG + "shunt = -1e-06\n", ("shunt",))


def test_printed_fails_on_a_garbled_value():
    with pytest.raises(ValueError):
        biastaps.printed("shunt = nonsense\n", ("shunt",))
