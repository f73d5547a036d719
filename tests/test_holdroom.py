import pytest

from model import holdroom

REFERENCE = 250e6
TAPS = {"vl": 0.18, "vm": 0.22, "vh": 0.26}


def linear_end(name, scale, taps=TAPS, vb=0.6, vtp=0.2):
    # band b at vm runs at 5 GHz times 0.92^b, and 25 % of that per 0.1 V
    def frequency(band, vctrl):
        centre = 5e9 * 0.92 ** band
        return scale * centre * (1 - 2.5 * (vctrl - taps["vm"]))
    return holdroom.End(name, taps, frequency, vb, vtp, REFERENCE)


def test_no_drift_leaves_the_lock_point_inside_the_taps():
    ends = [linear_end("cold", 1.0), linear_end("hot", 1.0)]
    found = holdroom.room(ends, 285, 40)
    assert not found.failures
    assert all(TAPS["vl"] <= hold.vctrl <= TAPS["vh"] for hold in found.holds)
    assert found.smallest == pytest.approx(min(min(hold.vctrl - 0.15, 0.3 - hold.vctrl)
                                               for hold in found.holds))


def test_the_top_of_the_triode_range_bounds_the_room():
    end = linear_end("cold", 1.0, vb=0.5, vtp=0.2)
    assert end.ceiling == pytest.approx(0.2)
    assert linear_end("hot", 1.0, vb=0.9, vtp=0.2).ceiling == pytest.approx(0.45)


def test_a_slower_hot_ring_takes_vctrl_down():
    ends = [linear_end("cold", 1.0), linear_end("hot", 0.8)]
    found = holdroom.room(ends, 285, 40)
    cold_to_hot = [hold for hold in found.holds
                   if hold.calibration.end == "cold" and hold.end == "hot"]
    assert cold_to_hot
    for hold in cold_to_hot:
        same = next(item for item in found.holds if item.calibration is hold.calibration
                    and item.end == "cold")
        # the hot ring needs 1/0.8 of the cold frequency at the same band
        assert hold.vctrl < same.vctrl - 0.05
    assert found.worst().room < 0


def test_a_band_that_never_reaches_the_target_leaves_no_figure():
    def frequency(band, vctrl):
        return 1e9
    ends = [holdroom.End("dead", TAPS, frequency, 0.6, 0.2, REFERENCE)]
    found = holdroom.room(ends, 285, 40)
    assert found.failures
    assert found.smallest is None
