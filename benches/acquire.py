"""Acquisition of the whole transistor loop from a release at vm.

The band and trim code come from the time-stepped model's calibration at the
corner's parameter file. The loop warms up with cal_en high and the tap at vm,
as the hand-over leaves it, and cal_en falls just after a reference edge. Lock
is counted as the controller counts it, from lock_sample of the detector, and
the time to lock is set against the model released from the same state.
"""

import argparse
import atexit
import os
import re
import subprocess
import sys
import time as clock
from dataclasses import replace
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))
import measure  # noqa: E402
import pll  # noqa: E402
import rawfile  # noqa: E402
import spicerun  # noqa: E402
from model import estimate, params as model_params, sequencer  # noqa: E402
from model.timestep import Controls, Pll  # noqa: E402
from model.sequencer import LOCK_CLEAN  # noqa: E402

PARAMETERS = ROOT / "tests" / "cases" / "model_{corner}.json"
DIVIDE = pll.DIVIDE
PERIOD = pll.PERIOD
REFERENCE_DELAY = 1e-9
# cal_en starts to fall this long after the reference source's edge, a
# flop's clock to output behind the edge at the detector
RELEASE_LAG = 60e-12
# limits by count of reference cycles after release; at the controller's
# release on edge 258 the bound passes the 750 cycles of the lock-time row
BOUND_CYCLES = 500
PART_CYCLES = 25
SLICE = 10e-9
RATE_WINDOW = 8e-9
# the model starts this many cycles before release, so that its detector
# meets the release in the state of the transistor run
MODEL_LEAD = 2
POLL_SECONDS = 5
PART = "acquire_part"
FINAL = "acquire"
NAMES = ["v(ref)", "v(fb)", "v(out_i)", "v(cal_en)", "v(xpll.vctrl)", "v(xpll.xlf.c1)",
         "v(xpll.up)", "v(xpll.dn)", "v(lock_sample)", "i(vdd)"]
# the controller's flop takes lock_sample at the reference edge; it is read
# this far ahead of the edge, and a level between 0.2 and 0.8 of vdd counts
# as dirty
READ_BEFORE = 50e-12
# lock_sample passes two flops, so the two samples ahead of the release edge
# are the first the controller counts after it
SYNC_DEPTH = 2
PAUSED = re.compile(r"(?i)^\s*(tran )?simulation interrupted\s*$")


# lock time

def controller_lock(samples, clean=LOCK_CLEAN, depth=SYNC_DEPTH):
    """Reference cycles from the release to the edge on which the controller
    declares lock, or None. samples[0] is lock_sample as taken on the edge
    `depth - 1` cycles before the release edge, then one an edge; a sample
    other than 0 is dirty."""
    samples = np.asarray(samples)
    if samples.size < depth:
        raise measure.MeasureError("no lock samples from before the release")
    count = 0
    for cycle in range(samples.size):
        dirty = samples[cycle] != 0
        if not dirty and count == clean - 1:
            return cycle + 1
        count = 0 if dirty else count + 1
    return None


def lock_samples(time, lock_sample, reference, vdd, read_before=READ_BEFORE):
    """lock_sample just ahead of each reference edge: 0 low, 1 high, -1 between
    0.2 and 0.8 of vdd."""
    time = np.asarray(time, dtype=float)
    reference = np.asarray(reference, dtype=float)
    level = np.interp(reference - read_before, time, np.asarray(lock_sample, dtype=float))
    sampled = (level > vdd / 2).astype(int)
    sampled[(level > 0.2 * vdd) & (level < 0.8 * vdd)] = -1
    return sampled


def samples_from(reference, samples, release, depth=SYNC_DEPTH):
    """The samples that controller_lock takes for a release on the reference
    edge `release`: from the edge `depth - 1` before it, the value on each
    edge being the one taken there."""
    reference = np.asarray(reference, dtype=float)
    index = int(np.argmin(np.abs(reference - release)))
    if abs(reference[index] - release) > PERIOD / 4:
        raise measure.MeasureError("the release is no reference edge of the run")
    # the sample taken on edge k holds the comparison of the cycle before it
    first = index + 1 - depth
    if first < 0:
        raise measure.MeasureError("no reference edge before the release")
    return np.asarray(samples)[first:]


def lock_span(reference, feedback, period, after, bound=pll.LOCK_BOUND,
              cycles=pll.LOCK_CYCLES, spread=pll.LOCK_SPREAD):
    """First run of `cycles` reference edges, from the edge at or after
    `after`, that the loop bench's settling criterion accepts: (index, time
    of its first edge, time of its last), or None where no run does."""
    reference = np.asarray(reference, dtype=float)
    feedback = np.asarray(feedback, dtype=float)
    start = int(np.searchsorted(reference, after))
    if start == 0:
        raise measure.MeasureError("no reference edge before the release")
    for first in range(start, reference.size - cycles + 1):
        if measure.locked(reference[:first + cycles], feedback, period, bound, cycles, spread):
            return first, float(reference[first]), float(reference[first + cycles - 1])
    return None


def lock_figures(prefix, reference, feedback, samples, period, release, tail=8):
    """Figure lines of one run released at the reference edge `release`, with
    samples as controller_lock takes them: the controller's lock time, or a
    plain miss with the last phase errors. The loop bench's settling time
    follows as a second figure."""
    reference = np.asarray(reference, dtype=float)
    later = reference[reference >= release - period / 4]
    at, error = measure.phase_errors(later, feedback, period)
    if error.size == 0:
        raise measure.MeasureError("no phase error after the release")
    cycles = controller_lock(samples)
    lines = [f"{prefix}_release_error_ps = {error[0] * 1e12:.2f}"]
    if cycles is None:
        run = np.asarray(samples)[SYNC_DEPTH:]
        lines += [f"{prefix}_locked = 0",
                  f"{prefix}_cycles_run = {run.size}",
                  f"{prefix}_dirty_last_{pll.LOCK_CYCLES} = "
                  f"{int(np.count_nonzero(run[-pll.LOCK_CYCLES:]))}"]
        lines += [f"{prefix}_last_error_{index}_ps = {value * 1e12:.2f}"
                  for index, value in enumerate(error[-tail:])]
        lines.append(f"{prefix}_last_spread_ps = {np.ptp(error[-pll.LOCK_CYCLES:]) * 1e12:.3f}")
        return lines, None
    lines += [f"{prefix}_locked = 1",
              f"{prefix}_lock_cycles = {cycles}",
              f"{prefix}_lock_ns = {cycles * period * 1e9:.1f}"]
    settled = lock_span(reference, feedback, period, release - period / 4)
    if settled is not None:
        lines.append(f"{prefix}_settled_ns = {(settled[1] - release) * 1e9:.1f}")
    return lines, cycles


# model

class Recorded(Pll):
    """The time-stepped model with the time of every feedback edge and every
    cycle's lock_sample kept."""

    def __init__(self, params):
        super().__init__(params)
        self.feedback = []
        self.samples = []

    def step(self, controls):
        observation = super().step(controls)
        self.samples.append(observation.lock_sample)
        return observation

    def _edge(self, reference, time):
        if not reference:
            self.feedback.append(self.cycle * self.period + time)
        super()._edge(reference, time)


def model_calibration(params, divide=DIVIDE):
    """Band and trim code of the model's own sequence from reset release."""
    result = estimate.lock(params, divide)
    if result.error or not result.icp:
        raise measure.MeasureError(f"the model's sequence stopped with error {result.error}")
    return result


def model_release(params, band, icp, first_feedback, cycles, divide=DIVIDE, lead=MODEL_LEAD):
    """Reference and feedback edges, and the lock samples from the first of
    them, of the model released at vm, with time zero on the release edge. It
    runs `lead` cycles with cal_en high first, and its first feedback edge
    comes first_feedback after the first of them."""
    model = Recorded(params)
    model.next_feedback = first_feedback * model.frequency(band, model.vctrl)
    held = Controls(band=band, icp=icp, div_n=divide, cal_en=1,
                    cal_sel=sequencer.SELECT["vm"], cnt_clr=1)
    for _ in range(lead):
        model.step(held)
    released = replace(held, cal_en=0)
    for _ in range(cycles):
        model.step(released)
    reference = (np.arange(lead + cycles) - lead) * model.period
    feedback = np.array(model.feedback) - lead * model.period
    # a cycle's sample is the one the controller takes on the edge that ends it
    if lead < SYNC_DEPTH:
        raise measure.MeasureError(f"the model needs {SYNC_DEPTH} cycles ahead of the release")
    return reference, feedback, np.array(model.samples[lead - SYNC_DEPTH:])


# transistor run

def cal_source(vdd, release):
    if release is None:
        return f"vcal cal_en 0 {vdd:.4f}"
    return (f"vcal cal_en 0 PWL(0 {vdd:.4f} {release:.6e} {vdd:.4f} "
            f"{release + pll.EDGE:.6e} 0)")


def acquire_deck(header, netlist, levels, corner, band, icp, vm, delay, release, stop, step,
                 start=None, pauses=()):
    lines = ["sauqpll acquisition from vm", f".include {header}", f".include {netlist}"]
    lines += [f".include {level}" for level in levels]
    sources = pll.static_sources(corner.vdd, band, icp, release)
    held = [index for index, line in enumerate(sources) if line.startswith("vcal ")]
    if len(held) != 1:
        raise measure.MeasureError("the loop's sources hold no single cal_en source")
    sources[held[0]] = cal_source(corner.vdd, release)
    lines += sources
    lines += pll.reference_driver(corner.vdd, delay)
    lines += pll.top_instance()
    lines += [f".ic v(xpll.vctrl)={vm:.5f} v(xpll.xlf.rc)={vm:.5f} v(xpll.xlf.c1)={vm:.5f}",
              ".ic v(xpll.i)=0.4 v(xpll.ib)=0.2 v(xpll.q)=0.3 v(xpll.qb)=0.3"]
    if start is None:
        return pll.finish(lines, NAMES, stop, step, None)
    lines = [line for line in lines if not line.lower().startswith(".ic")]
    lines += [pll.TRANSIENT_OPTIONS]
    lines += [f".ic v({name})={value:.7g}" for name, value in start.items()]
    # the run pauses at each point to write what it has, and goes on
    names = " ".join(NAMES)
    lines += [".control", f"save {names}"]
    lines += [f"stop when time = {moment:.6e}" for moment in pauses]
    lines += [f"tran {step:.3e} {stop:.6e} 0 {step:.3e}"]
    for index in range(len(pauses)):
        lines += [f"write {PART}.raw {names}", f"shell mv {PART}.raw {PART}{index:03d}.raw",
                  "resume"]
    lines += [f"write {FINAL}.raw {names}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def failures(text):
    return [line for line in text.splitlines()
            if spicerun.FATAL.search(line) and not PAUSED.match(line)]


def watched_run(deck_text, folder, done=None):
    """Run a deck that writes a part file at each pause, and stop it once
    done(plot) holds on the latest part. Returns (plot, stopped early)."""
    folder = Path(folder)
    for old in list(folder.glob(f"{PART}*.raw")) + [folder / f"{FINAL}.raw"]:
        old.unlink(missing_ok=True)
    deck = folder / f"{FINAL}.sp"
    deck.write_text(deck_text)
    log = folder / f"{FINAL}.log"
    seen = -1
    with open(log, "w") as handle:
        process = subprocess.Popen(["stdbuf", "-oL", "ngspice", "-b", deck.name], cwd=folder,
                                   stdout=handle, stderr=subprocess.STDOUT)
        try:
            while True:
                ended = process.poll() is not None
                parts = sorted(folder.glob(f"{PART}[0-9][0-9][0-9].raw"))
                if parts and int(parts[-1].stem[len(PART):]) > seen:
                    latest = parts[-1]
                    seen = int(latest.stem[len(PART):])
                    for old in parts[:-1]:
                        old.unlink()
                    bad = failures(log.read_text(errors="replace"))
                    if bad:
                        raise spicerun.SimulationError(f"{deck} failed:\n" + "\n".join(bad[:5]))
                    plot = rawfile.last(latest)
                    if done is not None and done(plot):
                        process.terminate()
                        process.wait()
                        return plot, True
                if ended:
                    break
                clock.sleep(POLL_SECONDS)
        finally:
            if process.poll() is None:
                process.kill()
                process.wait()
    text = log.read_text(errors="replace")
    bad = failures(text)
    if process.returncode != 0 or bad:
        tail = "\n".join(bad[:5] or text.splitlines()[-10:])
        raise spicerun.SimulationError(f"{deck} failed (exit {process.returncode}):\n{tail}")
    final = folder / f"{FINAL}.raw"
    if not final.exists() or final.stat().st_size == 0:
        raise spicerun.SimulationError(f"{deck} wrote no raw file")
    return rawfile.last(final), False


def retried(build, folder, step, done=None):
    for attempt, scale in enumerate(pll.RETRY_SCALES):
        try:
            return watched_run(build(step * scale), folder, done)
        except spicerun.SimulationError as error:
            if "timestep too small" not in str(error).lower() or scale == pll.RETRY_SCALES[-1]:
                raise
            print(f"timestep too small; run again at {pll.RETRY_SCALES[attempt + 1]:.2f} "
                  f"of the step", file=sys.stderr)


def child_cpu():
    import resource
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def release_edge(plot, vdd, release):
    """The reference edge at the detector that the fall of cal_en follows."""
    reference = pll.edges(plot, "v(ref)", vdd)
    before = reference[reference <= release + pll.EDGE / 2]
    if before.size == 0 or release + pll.EDGE / 2 - before[-1] > PERIOD / 2:
        raise measure.MeasureError("no reference edge just before the release")
    return float(before[-1])


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", help="a corner of the locked table")
    parser.add_argument("--parameters", help="the model's parameter file, "
                        "tests/cases/model_CORNER.json unless given")
    parser.add_argument("--cycles", type=int, default=BOUND_CYCLES,
                        help="reference cycles after release before the run counts as no lock")
    parser.add_argument("--step", type=float, default=pll.STEP,
                        help="largest time step of the transistor run, seconds")
    parser.add_argument("--slice", action="store_true",
                        help="run the first 10 ns alone and estimate the whole run's CPU")
    parser.add_argument("--raw", help="measure a finished run's raw file in place of a new run")
    arguments = parser.parse_args()
    if arguments.cycles < pll.LOCK_CYCLES:
        raise measure.MeasureError(f"the bound must be at least {pll.LOCK_CYCLES} cycles")

    corner = spicerun.current_corner(arguments.corner)
    folder = Path(os.environ.get("SIGNOFF_DIR") or f"/tmp/acquire/{corner.name}")
    header, netlist = spicerun.prepare(folder, corner)
    vdd = corner.vdd

    # codes from the model's calibration
    source = Path(arguments.parameters or str(PARAMETERS).format(corner=corner.name))
    params = model_params.load(source)
    if params["corner"] != corner.name:
        raise measure.MeasureError(f"{source} holds corner {params['corner']}, not {corner.name}")
    run = params.get("run", {})
    print(f"parameters: {source} ({run.get('bench', '?')} bench, corner {run.get('corner', '?')}, "
          f"commit {run.get('commit', '?')}, {run.get('source', '?')})", file=sys.stderr)
    calibration = model_calibration(params)
    band, icp = calibration.band, calibration.icp
    print(f"model calibration at N = {DIVIDE}: band {band}, icp {icp}, counts "
          f"{calibration.count_vh} to {calibration.count_vl}, release on edge "
          f"{calibration.release_cycles}, lock declared on edge {calibration.lock_edge}",
          file=sys.stderr)
    print(f"band = {band}")
    print(f"icp_code = {icp}")

    # warm-up at vm, release on a reference edge
    levels = [spicerun.upper_level(folder, level) for level in spicerun.LEVELS]
    bias = pll.bias_values(header, netlist, folder, vdd)
    vm = bias["xpll.vm"]
    edge = int(np.ceil((pll.WARM_STOP - REFERENCE_DELAY) / PERIOD))
    release = REFERENCE_DELAY + edge * PERIOD + RELEASE_LAG
    stop = release + (arguments.cycles + 1) * PERIOD
    pauses = [release + count * PERIOD
              for count in range(PART_CYCLES, arguments.cycles + 1, PART_CYCLES)]
    print(f"tap vm {vm:.5f} V, release at {release * 1e9:.3f} ns, bound "
          f"{arguments.cycles} cycles ({stop * 1e9:.1f} ns)", file=sys.stderr)

    def deck(stop, step, start=None, pauses=()):
        return acquire_deck(header, netlist, levels, corner, band, icp, vm, REFERENCE_DELAY,
                            release, stop, step, start, pauses)

    if arguments.raw:
        return report(rawfile.last(arguments.raw), vdd, vm, release, params, calibration,
                      arguments.cycles)

    started = child_cpu()
    cold = pll.start_values(deck(SLICE, arguments.step), folder)
    moved = [node for node in bias if node in cold]
    if len(moved) < len(bias) // 2:
        raise measure.MeasureError("the loop deck's operating point names few bias nodes")
    cold.update({node: bias[node] for node in moved})
    solved = child_cpu()
    print(f"operating point: {solved - started:.0f} CPU s", file=sys.stderr)

    if arguments.slice:
        plot, _ = retried(lambda step: deck(SLICE, step, cold), folder, arguments.step)
        seconds = child_cpu() - solved
        per_ns = seconds / (plot["time"][-1] * 1e9)
        print(f"slice_cpu_s = {seconds:.1f}")
        print(f"slice_cpu_s_per_ns = {per_ns:.3f}")
        print(f"whole_run_estimate_cpu_s = {per_ns * stop * 1e9:.0f}")
        return 0

    def locked_in(plot):
        return lock_reached(plot, vdd, release)

    plot, early = retried(lambda step: deck(stop, step, cold, pauses), folder, arguments.step,
                          locked_in)
    print(f"transistor run: {child_cpu() - solved:.0f} CPU s, to {plot['time'][-1] * 1e9:.1f} ns"
          f"{', stopped at lock' if early else ''}", file=sys.stderr)
    return report(plot, vdd, vm, release, params, calibration, arguments.cycles)


def transistor_lock(plot, vdd, release):
    """Release edge, reference and feedback edges, lock samples and the
    controller's lock time in cycles (None where it never locks)."""
    moment = release_edge(plot, vdd, release)
    reference = pll.edges(plot, "v(ref)", vdd)
    feedback = pll.edges(plot, "v(fb)", vdd)
    sampled = samples_from(reference, lock_samples(plot["time"], plot["v(lock_sample)"],
                                                   reference, vdd), moment)
    return moment, reference, feedback, sampled, controller_lock(sampled)


def lock_reached(plot, vdd, release):
    """True once the controller would have declared lock in the run so far."""
    try:
        return transistor_lock(plot, vdd, release)[4] is not None
    except measure.MeasureError:
        return False


def report(plot, vdd, vm, release, params, calibration, cycles):
    moment, reference, feedback, sampled, _ = transistor_lock(plot, vdd, release)
    band, icp = calibration.band, calibration.icp
    rate = pll.ring_rate(plot, vdd, moment - RATE_WINDOW, moment)
    target = DIVIDE * pll.REFERENCE_HZ
    vctrl = float(np.interp(moment, plot["time"], plot["v(xpll.vctrl)"]))
    c1 = float(np.interp(moment, plot["time"], plot["v(xpll.xlf.c1)"]))
    print(f"bound_cycles = {cycles}")
    print(f"tap_vm_v = {vm:.5f}")
    print(f"release_vctrl_v = {vctrl:.5f}")
    print(f"release_c1_v = {c1:.5f}")
    print(f"transistor_release_freq_error_pct = {(rate / target - 1) * 100:.3f}")
    lines, found = lock_figures("transistor", reference, feedback, sampled, PERIOD, moment)
    print("\n".join(lines))
    at, error = measure.phase_errors(reference[reference >= moment - PERIOD / 4], feedback,
                                     PERIOD)
    dirty = dict(zip(reference[reference >= moment - PERIOD / 4], sampled[SYNC_DEPTH - 1:]))
    for value, when in zip(error, at):
        print(f"transistor {(when - moment) * 1e9:8.2f} ns {value * 1e12:9.2f} ps "
              f"dirty {dirty.get(when, '?')}", file=sys.stderr)

    # the model from the same release
    lead_edge = reference[reference < moment - PERIOD / 4][-MODEL_LEAD]
    first_feedback = float(feedback[feedback >= lead_edge][0] - lead_edge)
    model_reference, model_feedback, model_samples = model_release(
        params, band, icp, first_feedback, cycles)
    model_rate = Pll(params).frequency(band, params["taps"]["vm"])
    print(f"model_release_freq_error_pct = {(model_rate / target - 1) * 100:.3f}")
    model_lines, model_found = lock_figures("model", model_reference, model_feedback,
                                            model_samples, PERIOD, 0.0)
    print("\n".join(model_lines))
    own = calibration.lock_edge - calibration.release_cycles if calibration.lock_edge else None
    print(f"model_sequence_lock_cycles = {own if own is not None else 'none'}")
    at, error = measure.phase_errors(model_reference[model_reference >= 0], model_feedback,
                                     PERIOD)
    for value, when in zip(error, at):
        print(f"model {when * 1e9:8.2f} ns {value * 1e12:9.2f} ps", file=sys.stderr)
    run = sampled.size - SYNC_DEPTH
    if found is None and run < cycles:
        print(f"acquisition bench: the transistor run ended {run} reference cycles after the "
              f"release, short of the bound of {cycles}, without lock", file=sys.stderr)
    elif found is None:
        print(f"acquisition bench: the transistor loop did not lock within {cycles} reference "
              f"cycles of the release", file=sys.stderr)
    if model_found is None:
        print(f"acquisition bench: the model did not lock within {cycles} reference cycles "
              f"of the release", file=sys.stderr)
    return 0 if found is not None and model_found is not None else 1


if __name__ == "__main__":
    atexit.register(spicerun.report_cpu)
    try:
        sys.exit(main())
    except (spicerun.SimulationError, measure.MeasureError, rawfile.RawFileError,
            model_params.ParameterError) as error:
        print(f"acquisition bench failed: {error}", file=sys.stderr)
        sys.exit(2)
