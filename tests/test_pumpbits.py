import numpy as np
import pytest

import measure
import pumpbits

OUT = np.linspace(0.15, 0.45, 61)
VM = 0.3
LSB = 0.26e-6


def leg(code, weights, lsb):
    units = sum(2 ** bit * weights[bit] for bit in range(7) if (code >> bit) & 1)
    return units * lsb * (1 + 0.1 * (OUT - VM))


def synthetic(up=(1.0,) * 7, dn=(1.0,) * 7, codes=pumpbits.CODES):
    """Runs of the holding source: off leaks with the code, up sinks (reads
    negative) and dn sources on top of it, each leg with its own offset at
    code 0."""
    currents = {}
    for code in codes:
        off = 0.4e-9 + 2e-12 * code + 1e-9 * (OUT - VM)
        currents[code, "off"] = off
        currents[code, "up"] = off - leg(code, up, LSB) - 30e-9
        currents[code, "dn"] = off + leg(code, dn, 0.97 * LSB) + 50e-9
    return currents


def weights(**changed):
    values = [1.0] * 7
    for name, value in changed.items():
        values[int(name[3:])] = value
    return tuple(values)


def test_ideal_bits_read_zero():
    figures = pumpbits.bit_figures(OUT, synthetic(), VM)
    assert figures["largest"] == pytest.approx(0, abs=1e-9)
    assert figures["lsb"]["up"] == pytest.approx(LSB, rel=1e-9)
    assert figures["lsb"]["dn"] == pytest.approx(0.97 * LSB, rel=1e-9)
    assert figures["zero"]["up"] == pytest.approx(30e-9, rel=1e-6)
    assert figures["full_scale"]["dn"] == pytest.approx(0, abs=1e-9)


def test_known_weight_error():
    figures = pumpbits.bit_figures(OUT, synthetic(up=weights(bit3=1.05)), VM)
    assert figures["errors"]["up"][3] == pytest.approx(0.05, rel=1e-6)
    assert figures["errors"]["dn"][3] == pytest.approx(0, abs=1e-9)
    assert figures["largest"] == pytest.approx(0.05, rel=1e-6)
    assert figures["worst_bit"] == 3


def test_bit_of_double_weight():
    figures = pumpbits.bit_figures(OUT, synthetic(up=weights(bit5=2.0), dn=weights(bit5=2.0)), VM)
    assert figures["bit"][5] == pytest.approx(1.0, rel=1e-6)
    assert figures["largest"] == pytest.approx(1.0, rel=1e-6)
    assert figures["full_scale"]["up"] == pytest.approx(32 / 127, rel=1e-6)


def test_reference_bit_of_half_weight_moves_every_other_bit():
    figures = pumpbits.bit_figures(OUT, synthetic(up=weights(bit6=0.5), dn=weights(bit6=0.5)), VM)
    assert figures["bit"][:6] == pytest.approx([1.0] * 6, rel=1e-6)
    assert figures["bit"][6] == pytest.approx(0, abs=1e-9)
    assert figures["largest"] == pytest.approx(1.0, rel=1e-6)


def test_swapped_bits():
    swapped = weights(bit4=2.0, bit5=0.5)
    figures = pumpbits.bit_figures(OUT, synthetic(up=swapped, dn=swapped), VM)
    assert figures["bit"][4] == pytest.approx(1.0, rel=1e-6)
    assert figures["bit"][5] == pytest.approx(-0.5, rel=1e-6)
    assert figures["worst_bit"] == 4


def test_worst_of_both_legs_in_both_orders():
    first = pumpbits.bit_figures(OUT, synthetic(up=weights(bit1=1.08), dn=weights(bit4=0.9)), VM)
    second = pumpbits.bit_figures(OUT, synthetic(up=weights(bit4=0.9), dn=weights(bit1=1.08)), VM)
    for figures in (first, second):
        assert figures["largest"] == pytest.approx(0.1, rel=1e-6)
        assert figures["worst_bit"] == 4
        assert figures["bit"][4] == pytest.approx(-0.1, rel=1e-6)
        assert figures["bit"][1] == pytest.approx(0.08, rel=1e-6)


def test_a_larger_error_on_the_other_leg_wins_within_a_bit():
    figures = pumpbits.bit_figures(OUT, synthetic(up=weights(bit2=1.03), dn=weights(bit2=0.96)), VM)
    assert figures["bit"][2] == pytest.approx(-0.04, rel=1e-6)
    figures = pumpbits.bit_figures(OUT, synthetic(up=weights(bit2=0.96), dn=weights(bit2=1.03)), VM)
    assert figures["bit"][2] == pytest.approx(-0.04, rel=1e-6)


def test_a_missing_run_fails():
    for key in [(32, "dn"), (0, "up"), (64, "off"), (127, "up")]:
        currents = synthetic()
        del currents[key]
        with pytest.raises(measure.MeasureError):
            pumpbits.bit_figures(OUT, currents, VM)


def test_garbled_runs_fail():
    currents = synthetic()
    currents[8, "up"] = currents[8, "up"].copy()
    currents[8, "up"][5] = np.nan
    with pytest.raises(measure.MeasureError):
        pumpbits.bit_figures(OUT, currents, VM)
    currents = synthetic()
    currents[4, "dn"] = currents[4, "dn"][:-1]
    with pytest.raises(measure.MeasureError):
        pumpbits.bit_figures(OUT, currents, VM)
    with pytest.raises(measure.MeasureError):
        pumpbits.bit_figures(OUT, synthetic(), 0.5)
    with pytest.raises(measure.MeasureError):
        pumpbits.bit_figures(OUT[::-1], synthetic(), VM)
    with pytest.raises(measure.MeasureError):
        pumpbits.bit_figures(OUT[:2], {key: value[:2] for key, value in synthetic().items()}, VM)


def test_a_leg_that_gives_no_current_fails():
    currents = synthetic()
    currents[16, "up"] = currents[16, "off"] - 30e-9
    with pytest.raises(measure.MeasureError):
        pumpbits.bit_figures(OUT, currents, VM)
    currents = synthetic()
    currents[2, "dn"], currents[2, "up"] = currents[2, "up"], currents[2, "dn"]
    with pytest.raises(measure.MeasureError):
        pumpbits.bit_figures(OUT, currents, VM)


def test_code_errors_follow_the_bits():
    bit5 = weights(bit5=1.1)
    codes = pumpbits.CODES + (34, 62)
    currents = synthetic(up=bit5, dn=bit5, codes=codes)
    figures = pumpbits.bit_figures(OUT, {key: currents[key] for key in currents
                                         if key[0] in pumpbits.CODES}, VM)
    shares, _ = pumpbits.leg_currents(OUT, currents, VM, codes)
    found = pumpbits.code_errors(shares, figures, (34, 62))
    assert found[34, "up"][0] == pytest.approx(3.2 / 34, rel=1e-6)
    assert found[34, "dn"][1] == pytest.approx(3.2 / 34, rel=1e-6)
    assert found[62, "up"][0] == pytest.approx(3.2 / 62, rel=1e-6)


def test_printed_figures(capsys):
    pumpbits.print_bits(pumpbits.bit_figures(OUT, synthetic(up=weights(bit0=1.2)), VM))
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(lines["bit_weight_err_pct"]) == pytest.approx(20.0, abs=1e-3)
    assert float(lines["bit0_weight_err_pct"]) == pytest.approx(20.0, abs=1e-3)
    assert lines["bit_weight_worst"] == "0"
    assert "bit6_weight_err_pct" not in lines


def test_deck_runs_every_code_on_both_legs_and_idle():
    deck = pumpbits.bits_deck("header.sp", "netlist.sp", 0.7)
    assert deck.count("dc vout 0.15 0.45 0.005") == 3 * len(pumpbits.CODES)
    for code in pumpbits.CODES:
        for run in pumpbits.RUNS:
            assert f"write {pumpbits.raw_name(code, run)} " in deck
    assert "alter vicp5 dc=0.7000" in deck
    assert deck.splitlines()[0] == "pump bit weights"


def test_readings_group_the_runs():
    order = pumpbits.readings()
    runs = [run for _, _, run in order]
    assert runs == sorted(runs, key=("off", "up", "dn").index)
    assert len(order) == 3 * (3 + len(pumpbits.CODES))
    assert (pumpbits.pll.PUMP_CODE, "vl", "dn") in order
    assert all(tap == "vm" for code, tap, _ in order if code != pumpbits.pll.PUMP_CODE)


def test_table_gives_each_value_at_its_index():
    assert pumpbits.table([0, 0.7, 0.35]) == "pwl(v(sel), 0, 0, 1, 0.7, 2, 0.35)"


def test_sweeps_agree_within_a_thousandth():
    first = np.array([1e-6, 1e-6, 3e-10])
    second = np.array([1.0005e-6, 1.01e-6, 3.05e-10])
    assert list(pumpbits.agree(first, second)) == [True, False, True]


def test_seed_figures_from_readings():
    found = {}
    for code in pumpbits.CODES:
        for run, sign in (("off", 0), ("up", -1), ("dn", 1)):
            found[code, "vm", run] = 1e-10 + sign * code * LSB
    for tap, slope in (("vl", -0.01), ("vh", 0.01)):
        for run, sign in (("off", 0), ("up", -1), ("dn", 1)):
            code = pumpbits.pll.PUMP_CODE
            found[code, tap, run] = 1e-10 + sign * code * LSB * (1 + (slope if run == "dn" else 0))
    taps = {"vl": 0.17, "vm": 0.2, "vh": 0.25}
    bits, dc = pumpbits.seed_figures(taps, found)
    assert bits["largest"] == pytest.approx(0, abs=1e-9)
    assert dc["mismatch"] == pytest.approx(0.01, rel=1e-2)
    assert dc["lsb"] == pytest.approx(LSB, rel=1e-9)
