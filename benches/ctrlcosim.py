"""The controller RTL in the closed transistor loop, through ngspice's d_cosim
and Icarus Verilog."""

import ctypes.util
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import lockwindow  # noqa: E402
import measure  # noqa: E402
import spicerun  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
WRAPPER = ROOT / "benches" / "models" / "ctrl_cosim.sv"
COMPILED = "ctrl_cosim.vvp"
# d_cosim and the adc bridges; their 1 ns defaults would move every edge
DELAY = 1e-12
ST_ACQUIRE = 5
ST_LOCK = 6
LOCK_CYCLES = 32

# analog nodes of the wrapper's output word, highest bit first
STATUS = [f"ctrl_status{bit}" for bit in (3, 2, 1, 0)]
BAND = [f"band{bit}" for bit in (3, 2, 1, 0)]
ICP = [f"icp{bit}" for bit in range(6, -1, -1)]
DIV_N = [f"div_n{bit}" for bit in (4, 3, 2, 1, 0)]
CONTROL = ["cal_en", "cal_sel1", "cal_sel0", "cnt_gate", "cnt_clr"]
WORD = STATUS + BAND + ICP + DIV_N + CONTROL


def preset_word(band, divide):
    """Wrapper output word before the start: the bench's band and divider
    codes, the pump code at zero, the loop closed on vm and the prescaler
    gated off and cleared, as the static sources apply them."""
    if not (0 <= band < 16 and 0 < divide < 32):
        raise measure.MeasureError("band must be 0 to 15 and the modulus 1 to 31")
    return band << 17 | divide << 5 | 0b01 << 2 | 1


def word_nodes(preset):
    """Digital nodes of the wrapper's output word. A bit that the preset holds
    high leaves the wrapper inverted and is inverted again here, so that the
    node holds the preset at the operating point."""
    return [("~" if preset >> (len(WORD) - 1 - index) & 1 else "") + f"d_{node}"
            for index, node in enumerate(WORD)]


def shim_folder():
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise spicerun.SimulationError("ngspice is not on PATH")
    return Path(ngspice).resolve().parent.parent / "lib" / "ngspice"


def check_tools():
    """iverilog, ngspice's Icarus shim and Icarus's libvvp must all be there:
    without them d_cosim leaves every output at zero and the run goes on."""
    missing = [name for name in ("iverilog",) if shutil.which(name) is None]
    folder = shim_folder()
    missing += [str(folder / name) for name in ("ivlng.so", "ivlng.vpi")
                if not (folder / name).is_file()]
    if not (folder / "libvvp.so").is_file() and ctypes.util.find_library("vvp") is None:
        missing.append(f"libvvp.so (Icarus built with --enable-libvvp) in {folder} or on the "
                       f"loader's path")
    if missing:
        raise spicerun.SimulationError("the controller co-simulation needs "
                                       + ", ".join(missing))


def compile_wrapper(folder, band, icp, divide, start):
    """Compile the wrapper and the controller RTL into folder; start is the
    time at which the wrapper hands the codes to the controller."""
    check_tools()
    # in fs, so that the pump code's ramp starts where the static source's does
    start_fs = int(round(start / 1e-15))
    if start_fs < 100_000:
        raise measure.MeasureError("the controller must start after the first 100 ps")
    sources = sorted((ROOT / "rtl").glob("*.sv"))
    if not sources:
        raise spicerun.SimulationError("no controller RTL in rtl/")
    parameters = {"BAND": band, "ICP": icp, "DIV_N": divide, "START_FS": start_fs,
                  "PRESET": preset_word(band, divide)}
    command = ["iverilog", "-g2012", "-s", "ctrl_cosim", "-o", str(Path(folder) / COMPILED)]
    for name, value in parameters.items():
        command += ["-P", f"ctrl_cosim.{name}={value}"]
    result = subprocess.run(command + [str(WRAPPER)] + [str(path) for path in sources],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise spicerun.SimulationError(f"iverilog failed on the controller wrapper:\n"
                                       f"{result.stderr.strip()}")
    return parameters


def sources(folder, vdd, band, icp, divide, release, ramp, edge):
    """Deck lines in place of the static code sources: the reference and
    lock_sample at the analog top into the controller, and its codes back
    through dac bridges whose edges end at release after a ramp, as the
    static pump code does."""
    parameters = compile_wrapper(folder, band, icp, divide, release - ramp - DELAY)
    word = word_nodes(parameters["PRESET"])
    codes = [node for node in WORD if node not in STATUS]
    # one threshold for both levels, so that ref never passes through an
    # unknown state, which Verilog would take as a second rising edge
    return ["vdd vdd 0 {vdd}", "vtb vtb 0 {vdd}",
            "actrl_in [ref lock_sample] [d_ref d_lock_sample] ctrl_adc",
            f".model ctrl_adc adc_bridge in_low={vdd / 2:.4f} in_high={vdd / 2:.4f} "
            f"rise_delay={DELAY:.0e} fall_delay={DELAY:.0e}",
            f"actrl [d_ref d_lock_sample] [{' '.join(word)}] ctrl_rtl",
            f'.model ctrl_rtl d_cosim simulation="ivlng" sim_args=["{COMPILED}"] '
            f"delay={DELAY:.0e}",
            f"actrl_codes [{' '.join('d_' + node for node in codes)}] [{' '.join(codes)}] "
            f"ctrl_codes",
            f".model ctrl_codes dac_bridge out_low=0 out_high={vdd:.4f} out_undef={vdd / 2:.4f} "
            f"t_rise={ramp:.3e} t_fall={ramp:.3e}",
            f"actrl_status [{' '.join('d_' + node for node in STATUS)}] [{' '.join(STATUS)}] "
            f"ctrl_status",
            f".model ctrl_status dac_bridge out_low=0 out_high={vdd:.4f} out_undef={vdd / 2:.4f} "
            f"t_rise={edge:.3e} t_fall={edge:.3e}"]


def keep_step_control(deck):
    """XSPICE devices lower trtol from 7 to 1 for the whole circuit; xtrtol
    keeps the analog step control of the decks without them."""
    if deck.count(".control") != 1:
        raise measure.MeasureError("the loop deck must hold one control block")
    return deck.replace(".control", ".control\nset xtrtol=7", 1)


def names():
    return [f"v({node})" for node in STATUS]


# measurements

def status_word(plot, vdd):
    """STATUS[3:0] read at every time point, -1 where a bit lies between 0.2
    and 0.8 of vdd."""
    levels = np.array([np.asarray(plot[f"v({node})"], dtype=float) for node in STATUS])
    if levels.ndim != 2 or levels.shape[1] == 0:
        raise measure.MeasureError("no controller status in the run")
    bits = (levels > vdd / 2).astype(int)
    word = np.zeros(levels.shape[1], dtype=int)
    for row in bits:
        word = word * 2 + row
    undecided = ((levels > 0.2 * vdd) & (levels < 0.8 * vdd)).any(axis=0)
    word[undecided] = -1
    return word


def controller_lock(time, flag, reference, vdd):
    """The controller's lock flag (STATUS[3]) at the end of the run, and the
    reference edge, counted from 1 after release, on which the controller
    declared lock. STATUS is registered, so the flag rises on the edge after
    the one that declared lock. reference holds the edges after release."""
    time = np.asarray(time, dtype=float)
    flag = np.asarray(flag, dtype=float)
    reference = np.asarray(reference, dtype=float)
    if time.size < 2 or time.shape != flag.shape:
        raise measure.MeasureError("time and the lock flag must be equal arrays of two points "
                                   "or more")
    if reference.size == 0:
        raise measure.MeasureError("no reference edge after release")
    if 0.2 * vdd < flag[-1] < 0.8 * vdd:
        raise measure.MeasureError("the controller's lock flag is undecided at the end of the run")
    rises = measure.crossings(time, flag, vdd / 2)
    up = bool(flag[-1] > vdd / 2)
    if rises.size == 0:
        if up:
            raise measure.MeasureError("the lock flag is up without a rising edge")
        return up, None
    read = int(np.count_nonzero(reference < rises[-1]))
    if read < 2:
        raise measure.MeasureError("the lock flag rose before the controller saw two edges")
    return up, read - 1


def lock_sample_clean(time, lock_sample, reference, vdd, cycles=LOCK_CYCLES):
    """1 when lock_sample reads low, as the lock-window sweep reads it, after
    each of the last `cycles` reference edges; a level between 0.2 and 0.8 of
    vdd is not clean."""
    time = np.asarray(time, dtype=float)
    lock_sample = np.asarray(lock_sample, dtype=float)
    reference = np.asarray(reference, dtype=float)
    if time.size < 2 or time.shape != lock_sample.shape:
        raise measure.MeasureError("time and lock_sample must be equal arrays of two points or "
                                   "more")
    if reference.size < cycles:
        raise measure.MeasureError(f"fewer than {cycles} reference edges")
    sampled = lockwindow.samples(time, lock_sample, reference[-cycles:], vdd)
    return bool(np.all(sampled == 0))


def report(plot, reference, vdd, locked):
    """Print the controller's lock against the bench's own."""
    word = status_word(plot, vdd)
    states = set(word[word >= 0] & 7)
    if not states & {ST_ACQUIRE, ST_LOCK}:
        raise measure.MeasureError("the controller never read as tracking or locked; the "
                                   "co-simulation did not run")
    up, edge = controller_lock(plot["time"], plot["v(ctrl_status3)"], reference, vdd)
    clean = lock_sample_clean(plot["time"], plot["v(lock_sample)"], reference, vdd)
    if edge is None:
        print("controller: no lock declared", file=sys.stderr)
    else:
        print(f"controller: lock declared on reference edge {edge} after release", file=sys.stderr)
    print(f"controller: STATUS[3:0] {word[-1]:04b} at the end of the run, lock flag {int(up)} "
          f"against the bench's lock {int(bool(locked))}", file=sys.stderr)
    print(f"ctrl_locked = {int(up)}")
    print(f"ctrl_lock_agree = {int(up == bool(locked))}")
    print(f"lock_sample_clean = {int(clean)}")
