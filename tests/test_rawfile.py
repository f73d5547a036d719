import shutil
import subprocess

import numpy as np
import pytest

import rawfile

DECK = """rc step
v1 in 0 PULSE(0 1 0 1p 1p 1 2)
r1 in out 1k
c1 out 0 1p
.control
set filetype={kind}
tran 10p 5n 0 10p
write rc.raw v(out) v(in)
.endc
.end
"""


def simulate(folder, kind):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    (folder / "rc.sp").write_text(DECK.format(kind=kind))
    subprocess.run(["ngspice", "-b", "rc.sp"], cwd=folder, check=True,
                   capture_output=True)
    return folder / "rc.raw"


@pytest.mark.parametrize("kind", ["binary", "ascii"])
def test_rc_step_matches_its_time_constant(tmp_path, kind):
    plot = rawfile.last(simulate(tmp_path, kind))
    time = plot["time"]
    out = plot["v(out)"]
    expected = 1 - np.exp(-time / 1e-9)
    assert np.max(np.abs(out - expected)[time > 0.05e-9]) < 0.01
    assert np.interp(1e-9, time, out) == pytest.approx(0.632, abs=0.01)


def test_missing_vector_fails(tmp_path):
    plot = rawfile.last(simulate(tmp_path, "binary"))
    with pytest.raises(rawfile.RawFileError):
        plot["v(nowhere)"]


def test_missing_file_fails(tmp_path):
    with pytest.raises(rawfile.RawFileError):
        rawfile.read(tmp_path / "absent.raw")


def test_empty_file_fails(tmp_path):
    path = tmp_path / "empty.raw"
    path.write_bytes(b"")
    with pytest.raises(rawfile.RawFileError):
        rawfile.read(path)


@pytest.mark.parametrize("kind", ["binary", "ascii"])
def test_truncated_file_fails(tmp_path, kind):
    path = simulate(tmp_path, kind)
    blob = path.read_bytes()
    cut = tmp_path / "cut.raw"
    cut.write_bytes(blob[: len(blob) - 100])
    with pytest.raises(rawfile.RawFileError):
        rawfile.read(cut)


def test_garbled_header_fails(tmp_path):
    path = tmp_path / "garbled.raw"
    path.write_bytes(b"Title: x\nNo. Variables: two\nNo. Points: 3\nBinary:\n")
    with pytest.raises(rawfile.RawFileError):
        rawfile.read(path)
