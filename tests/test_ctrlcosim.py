import numpy as np
import pytest

import ctrlcosim
import measure
import rawfile
import spicerun

VDD = 0.7
PERIOD = 4e-9


def lock_trace(time, high_after=(), level=VDD):
    """lock_sample low, and at `level` for the cycle after each edge given."""
    signal = np.zeros_like(time)
    for edge in high_after:
        signal[(time > edge + 0.1e-9) & (time < edge + 3e-9)] = level
    return signal


def test_lock_sample_clean_over_the_last_cycles():
    reference = 1e-9 + PERIOD * np.arange(40)
    time = np.arange(0, reference[-1] + 2e-9, 5e-12)
    assert ctrlcosim.lock_sample_clean(time, lock_trace(time), reference, VDD)
    # a dirty cycle before the last 32 does not count, one inside them does
    assert ctrlcosim.lock_sample_clean(time, lock_trace(time, [reference[7]]), reference, VDD)
    assert not ctrlcosim.lock_sample_clean(time, lock_trace(time, [reference[8]]), reference,
                                           VDD)
    assert not ctrlcosim.lock_sample_clean(time, lock_trace(time, [reference[-1]]), reference,
                                           VDD)


def test_lock_sample_undecided_level_is_not_clean():
    reference = 1e-9 + PERIOD * np.arange(32)
    time = np.arange(0, reference[-1] + 2e-9, 5e-12)
    middle = lock_trace(time, [reference[20]], level=0.4 * VDD)
    assert not ctrlcosim.lock_sample_clean(time, middle, reference, VDD)
    # under 0.2 of vdd reads low
    low = lock_trace(time, [reference[20]], level=0.15 * VDD)
    assert ctrlcosim.lock_sample_clean(time, low, reference, VDD)


def test_lock_sample_needs_its_inputs():
    reference = 1e-9 + PERIOD * np.arange(32)
    time = np.arange(0, reference[-1] + 2e-9, 5e-12)
    with pytest.raises(measure.MeasureError):
        ctrlcosim.lock_sample_clean(time, lock_trace(time), reference[:31], VDD)
    with pytest.raises(measure.MeasureError):
        ctrlcosim.lock_sample_clean(time, lock_trace(time)[:-1], reference, VDD)
    with pytest.raises(measure.MeasureError):
        ctrlcosim.lock_sample_clean([], [], reference, VDD)
    # the run ends before the last sample is read
    short = time < reference[-1] + 0.5e-9
    with pytest.raises(measure.MeasureError):
        ctrlcosim.lock_sample_clean(time[short], lock_trace(time)[short], reference, VDD)


def flag_after(time, edge, fall=None):
    flag = np.where(time > edge + 10e-12, VDD, 0.0)
    if fall is not None:
        flag[time > fall] = 0.0
    return flag


def test_controller_lock_edge_is_the_one_before_the_read():
    reference = 2e-9 + PERIOD * np.arange(50)
    time = np.arange(0, reference[-1] + 2e-9, 5e-12)
    # STATUS[3] read up on edge 35 after release: lock declared on edge 34
    assert ctrlcosim.controller_lock(time, flag_after(time, reference[34]), reference,
                                     VDD) == (True, 34)
    assert ctrlcosim.controller_lock(time, np.zeros_like(time), reference, VDD) == (False, None)
    lost = flag_after(time, reference[34], fall=reference[40] + 10e-12)
    assert ctrlcosim.controller_lock(time, lost, reference, VDD) == (False, 34)


def test_controller_lock_refuses_bad_flags():
    reference = 2e-9 + PERIOD * np.arange(50)
    time = np.arange(0, reference[-1] + 2e-9, 5e-12)
    with pytest.raises(measure.MeasureError):
        ctrlcosim.controller_lock(time, np.full_like(time, 0.5 * VDD), reference, VDD)
    with pytest.raises(measure.MeasureError):
        ctrlcosim.controller_lock(time, np.full_like(time, VDD), reference, VDD)
    with pytest.raises(measure.MeasureError):
        ctrlcosim.controller_lock(time, flag_after(time, reference[3]), [], VDD)
    with pytest.raises(measure.MeasureError):
        ctrlcosim.controller_lock(time[:-1], flag_after(time, reference[3]), reference, VDD)


def status_plot(time, word):
    signals = {f"v(ctrl_status{bit})": np.where(np.asarray(word) >> bit & 1, VDD, 0.0)
               for bit in range(4)}
    names = ["time"] + list(signals)
    return rawfile.Plot("test", names, np.column_stack([time] + list(signals.values())))


def test_status_word_reads_state_and_lock_bit():
    time = np.arange(4) * 1e-9
    plot = status_plot(time, [0, 5, 5, 14])
    assert list(ctrlcosim.status_word(plot, VDD)) == [0, 5, 5, 14]
    plot.data[2, 1] = 0.5 * VDD
    assert list(ctrlcosim.status_word(plot, VDD)) == [0, 5, -1, 14]


def test_preset_word_and_inverted_nodes():
    preset = ctrlcosim.preset_word(5, 16)
    assert preset == 5 << 17 | 16 << 5 | 0b101
    inverted = [node[3:] for node in ctrlcosim.word_nodes(preset) if node.startswith("~")]
    assert inverted == ["band2", "band0", "div_n4", "cal_sel0", "cnt_clr"]
    assert [node for node in ctrlcosim.word_nodes(ctrlcosim.preset_word(8, 14))
            if node.startswith("~")] == ["~d_band3", "~d_div_n3", "~d_div_n2", "~d_div_n1",
                                         "~d_cal_sel0", "~d_cnt_clr"]
    with pytest.raises(measure.MeasureError):
        ctrlcosim.preset_word(16, 16)


def test_deck_lines_map_the_wrapper_ports(tmp_path):
    lines = ctrlcosim.sources(tmp_path, VDD, 5, 36, 16, 10e-9, 0.5e-9, 20e-12)
    assert (tmp_path / ctrlcosim.COMPILED).is_file()
    cosim = [line for line in lines if line.startswith("actrl ")]
    assert len(cosim) == 1
    inputs, outputs = [part.split("]")[0].split() for part in cosim[0].split("[")[1:]]
    # ref is in[1], lock_sample in[0]; the output word is out[24:0], status first
    assert inputs == ["d_ref", "d_lock_sample"]
    assert len(outputs) == len(ctrlcosim.WORD) == 25
    assert outputs[:5] == ["d_ctrl_status3", "d_ctrl_status2", "d_ctrl_status1",
                           "d_ctrl_status0", "d_band3"]
    assert outputs[-1] == "~d_cnt_clr"
    # no bridge or model is left at its 1 ns default
    models = "\n".join(line for line in lines if line.startswith(".model"))
    assert models.count("delay=1e-12") == 3
    assert "t_rise=5.000e-10" in models and "t_rise=2.000e-11" in models
    assert 'simulation="ivlng"' in models


def test_missing_tools_stop_the_run(tmp_path, monkeypatch):
    real = ctrlcosim.shutil.which
    monkeypatch.setattr(ctrlcosim.shutil, "which",
                        lambda name: None if name == "iverilog" else real(name))
    with pytest.raises(spicerun.SimulationError, match="iverilog"):
        ctrlcosim.sources(tmp_path, VDD, 5, 36, 16, 10e-9, 0.5e-9, 20e-12)
    monkeypatch.setattr(ctrlcosim.shutil, "which", real)

    # an ngspice without the Icarus shim, and no libvvp anywhere
    monkeypatch.setattr(ctrlcosim, "shim_folder", lambda: tmp_path)
    monkeypatch.setattr(ctrlcosim.ctypes.util, "find_library", lambda name: None)
    with pytest.raises(spicerun.SimulationError) as error:
        ctrlcosim.check_tools()
    for name in ("ivlng.so", "ivlng.vpi", "libvvp.so"):
        assert name in str(error.value)
    assert not (tmp_path / ctrlcosim.COMPILED).exists()


def test_status_read_as_zero_fails_the_report():
    # d_cosim that never ran leaves STATUS at zero, which is no tracking state
    time = np.arange(4) * 1e-9
    plot = status_plot(time, [0, 0, 0, 0])
    with pytest.raises(measure.MeasureError, match="did not run"):
        ctrlcosim.report(plot, np.array([1e-9]), VDD, True)


def test_step_control_kept():
    deck = "title\n.control\ntran 1p 1n\n.endc\n.end\n"
    assert "\n.control\nset xtrtol=7\ntran" in ctrlcosim.keep_step_control(deck)
    with pytest.raises(measure.MeasureError):
        ctrlcosim.keep_step_control("title\n.end\n")


def cosim_deck(folder, release, dirty_edge=None):
    lines = ["controller co-simulation", f".param vdd={VDD}",
             f"vrefsrc ref 0 PULSE(0 {VDD} 2n 20p 20p {PERIOD / 2 - 20e-12:.4e} {PERIOD:.4e})"]
    if dirty_edge is None:
        lines.append("vlock lock_sample 0 0")
    else:
        # the detector's lock flop holds a dirty sample for one reference cycle
        start = dirty_edge + 50e-12
        stop = start + PERIOD
        lines.append(f"vlock lock_sample 0 PWL(0 0 {start:.4e} 0 {start + 20e-12:.4e} {VDD} "
                     f"{stop:.4e} {VDD} {stop + 20e-12:.4e} 0)")
    lines += ctrlcosim.sources(folder, VDD, 5, 36, 16, release, 0.5e-9, 20e-12)
    names = ["v(ref)", "v(icp5)", "v(icp2)", "v(icp0)", "v(band2)", "v(band1)", "v(div_n4)",
             "v(cal_en)", "v(cal_sel0)", "v(cnt_clr)"] + ctrlcosim.names()
    lines += [".control", "tran 3p 200n 0 3p", f"write cosim.raw {' '.join(names)}", ".endc",
              ".end"]
    return ctrlcosim.keep_step_control("\n".join(lines) + "\n")


# Clean from the start, lock is declared on the 34th edge: two edges through
# the synchroniser, whose reset value reads dirty, and 32 clean samples. A
# sample made dirty after edge 9 is read on edge 10 and passes the
# synchroniser by edge 12, so 32 more give edge 44.
@pytest.mark.parametrize("dirty_edge, lock_edge", [(None, 34), (9, 44)])
def test_wrapper_in_d_cosim(tmp_path, dirty_edge, lock_edge):
    # the reference crosses mid-rail from 2.01 ns on, and the loop is
    # released just before 10 ns, off the picosecond grid
    release = 10e-9 - 0.2371e-12
    crossings = 2.01e-9 + PERIOD * np.arange(50)
    after = crossings[crossings > release]
    dirty = None if dirty_edge is None else after[dirty_edge - 1]
    raw, log = spicerun.run(cosim_deck(tmp_path, release, dirty), tmp_path, "cosim")
    assert "Override trtol to 7" in log
    plot = rawfile.last(raw)
    time = plot["time"]

    # preset codes from the operating point on, the pump code ramping into release
    for name, level in (("band2", VDD), ("band1", 0.0), ("div_n4", VDD), ("cal_en", 0.0),
                        ("cal_sel0", VDD), ("cnt_clr", VDD), ("icp0", 0.0)):
        assert np.allclose(plot[f"v({name})"], level, atol=1e-6), name
    for name in ("icp5", "icp2"):
        assert plot[f"v({name})"][0] == pytest.approx(0.0, abs=1e-9)
        assert np.interp(release - 0.5e-9, time, plot[f"v({name})"]) < 0.01 * VDD
        assert np.interp(release - 0.25e-9, time, plot[f"v({name})"]) == pytest.approx(
            VDD / 2, abs=0.02 * VDD)
        assert np.interp(release, time, plot[f"v({name})"]) == pytest.approx(VDD, abs=1e-3)
        # the ramp lies where the static source's does, to well under a picosecond
        middle = measure.crossings(time, plot[f"v({name})"], VDD / 2)
        assert middle.size == 1 and middle[0] == pytest.approx(release - 0.25e-9, abs=20e-15)

    reference = measure.crossings(time, plot["v(ref)"], VDD / 2)
    reference = reference[reference > release]
    assert ctrlcosim.controller_lock(time, plot["v(ctrl_status3)"], reference,
                                     VDD) == (True, lock_edge)
    word = ctrlcosim.status_word(plot, VDD)
    assert word[-1] == 8 | ctrlcosim.ST_LOCK
    assert ctrlcosim.ST_ACQUIRE in set(word)
