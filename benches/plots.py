#!/usr/bin/env python3
"""Datasheet plots from the bench folders of a sign-off run and from the loop models.

    python3 benches/plots.py RUN --out doc

RUN is the output folder of `signoff run` or `signoff sim`, whose bench runs
lie at RUN/spec/BENCH/CORNER. The figures are read from each bench's
command.log.
"""

import argparse
import io
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.lines import Line2D  # noqa: E402
from matplotlib.patches import Patch  # noqa: E402
from matplotlib.ticker import FixedLocator, FormatStrFormatter, NullLocator  # noqa: E402
from PIL import Image  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))
import bandplan  # noqa: E402
import isf  # noqa: E402
import pll  # noqa: E402
from model import noise, sequencer  # noqa: E402
from model.params import ParameterError, load as load_params  # noqa: E402
from model.timestep import Pll  # noqa: E402

CORNERS = ("tt", "ss", "ff", "ss_cold", "ss_lowrc")
TUNING_CORNERS = ("tt", "ss", "ff")
LOCK_CORNER = "tt"
NOISE_CORNER = "ss"
PLOTS = ("tuning", "lock", "phase_noise", "phases_spread")

RANGE_GHZ = (3.5, 4.5)
QUADRATURE_LIMIT_DEG = 3.0
DUTY_LIMITS_PCT = (47.0, 53.0)
# the phase-step model is printed for the cycles of the agreement figure
AGREE_CYCLES = 20
NOISE_SOURCES = ("oscillator", "r1", "pump", "reference", "divider", "detector")
OFFSETS = tuple(f"{offset / 1e6:g}" for offset in isf.OFFSETS_HZ)
# the model bench prints its levels to four figures, about 0.05 dB at -100 dBc/Hz
LEVEL_TOLERANCE_DB = 0.2
JITTER_TOLERANCE = 0.02
NOISE_GRID = np.geomspace(1e4, 1e9, 601)
# cycles shown after the time-stepped model declares lock, and the most it runs
AFTER_LOCK_CYCLES = 100
MODEL_CYCLES = 6000

SIZE_IN = (8.0, 5.0)
DPI = 100


class PlotError(RuntimeError):
    pass


class Log:
    """A bench's command.log: its stdout and stderr in one file."""

    def __init__(self, path):
        self.path = Path(path)
        try:
            self.text = self.path.read_text(errors="replace")
        except OSError as error:
            raise PlotError(f"{self.path}: {error.strerror}") from None
        failed = re.search(r"^.*bench failed:.*$", self.text, re.M)
        if failed:
            raise self.error(failed.group(0))
        crashed = re.search(r"^Traceback \(most recent call last\):\n(?:[ \t].*\n)*(.*)$",
                            self.text, re.M)
        if crashed:
            raise self.error(f"the bench stopped on {crashed.group(1)}")

    def error(self, message):
        return PlotError(f"{self.path}: {message}")

    def figure(self, name):
        found = re.findall(rf"^{re.escape(name)} = (\S+)$", self.text, re.M)
        if not found:
            raise self.error(f"no {name}")
        try:
            value = float(found[-1])
        except ValueError:
            raise self.error(f"{name} = {found[-1]} is not a number") from None
        if not np.isfinite(value):
            raise self.error(f"{name} = {found[-1]}")
        return value


def bench_log(run, bench, corner):
    return Log(Path(run) / "spec" / bench / corner / "command.log")


def number(log, text):
    try:
        value = float(text)
    except ValueError:
        raise log.error(f"{text!r} is not a number") from None
    if not np.isfinite(value):
        raise log.error(f"{text!r} is not finite")
    return value


# oscillator bench

BAND_LINE = re.compile(r"^band(\d\d): (\S+) to (\S+) GHz, kvco \S+ GHz/V, growth \S+ ns$", re.M)
DEAD_LINE = re.compile(r"^band(\d\d): not starting at every tap$", re.M)
POINT_LINE = re.compile(r"^(\d+\.\d) GHz: band (\d+), vctrl (\S+) V, (\S+) GHz, kvco ", re.M)


@dataclass
class Tuning:
    vl: float
    vh: float
    # band: (frequency at vl, frequency at vh), Hz
    bands: dict
    dead: list
    # target GHz: (band, vctrl, frequency)
    points: dict


def read_tuning(log):
    """Each band's frequencies at the taps vl and vh, and the operating
    points of the pushing runs, from the oscillator bench's log."""
    vl, vh = log.figure("vl"), log.figure("vh")
    bands = {}
    for band, slow, fast in BAND_LINE.findall(log.text):
        bands[int(band)] = (number(log, fast) * 1e9, number(log, slow) * 1e9)
    dead = sorted(int(band) for band in DEAD_LINE.findall(log.text))
    missing = sorted(set(range(bandplan.BANDS)) - set(bands) - set(dead))
    if missing:
        raise log.error(f"no line for band {', '.join(str(band) for band in missing)}")
    if not bands:
        raise log.error("the ring starts in no band")
    points = {}
    for target, band, vctrl, frequency in POINT_LINE.findall(log.text):
        points[float(target)] = (int(band), number(log, vctrl), number(log, frequency) * 1e9)
    missing = [target for target in bandplan.TARGETS_GHZ if target not in points]
    if missing:
        raise log.error(f"no operating point at {', '.join(f'{t:g}' for t in missing)} GHz")
    return Tuning(vl, vh, bands, dead, points)


# loop bench

LOOP_LINE = re.compile(r"^loop +(\S+) ns +(\S+) ps$", re.M)
AGREE_LINE = re.compile(r"^agree +(\d+) transistors (\S+) model (\S+) \((\S+) ps\)$", re.M)


@dataclass
class Step:
    """Seconds from the step's reference edge, the error at each edge, and
    each response less its settled error over its first error less that."""
    time: np.ndarray
    error: np.ndarray
    share: np.ndarray
    settled: float
    model: np.ndarray
    model_share: np.ndarray
    model_settled: float
    agree_pct: float


def read_step(log):
    """Phase error at each reference edge of the whole transistor loop run,
    and the phase-step model of the same step, from the loop bench's log."""
    found = [(number(log, at), number(log, value)) for at, value in LOOP_LINE.findall(log.text)]
    if len(found) < pll.LOCK_CYCLES + 1:
        raise log.error(f"{len(found)} loop cycles, {pll.LOCK_CYCLES + 1} needed")
    at = np.array([item[0] for item in found]) * 1e-9
    error = np.array([item[1] for item in found]) * 1e-12
    if np.any(np.abs(np.diff(at) - pll.PERIOD) > 0.05 * pll.PERIOD):
        raise log.error("the loop cycles are not one reference period apart")

    rows = AGREE_LINE.findall(log.text)
    if not rows:
        raise log.error("no agreement lines, which hold the model's phase step")
    cycles = [int(row[0]) for row in rows]
    if cycles != list(range(AGREE_CYCLES)):
        raise log.error(f"the model's step holds cycles {cycles}, not 0 to {AGREE_CYCLES - 1}")
    measured = np.array([number(log, row[1]) for row in rows])
    model_share = np.array([number(log, row[2]) for row in rows])
    model = np.array([number(log, row[3]) for row in rows]) * 1e-12

    # the printed share of the step must be this run's own error
    settled = np.mean(error[-pll.LOCK_CYCLES:])
    share = (error - settled) / (error[0] - settled)
    if np.max(np.abs(share[:AGREE_CYCLES] - measured)) > 2e-3:
        raise log.error("the agreement lines do not follow the loop cycles of the same log")
    model_settled = (model[-1] - model_share[-1] * model[0]) / (1 - model_share[-1])
    return Step(at - at[0], error, share, float(settled), model, model_share,
                float(model_settled), log.figure("agree_pct"))


# time-stepped model from reset release

@dataclass
class Acquisition:
    time: np.ndarray
    vctrl: np.ndarray
    release_s: float
    lock_s: float
    band: int
    icp: int
    taps: dict


def acquisition(params, divide=pll.DIVIDE, after=AFTER_LOCK_CYCLES):
    """vctrl at each reference edge from reset release under the
    controller's sequence, until `after` cycles past the declared lock."""
    model = Pll(params)
    controller = params["controller"]
    result = sequencer.Result(divide=divide)
    sequence = sequencer.sequence(divide, controller["gain"], controller["drift"], result)
    controls = next(sequence)
    vctrl, locked_at = [], None
    for index in range(MODEL_CYCLES):
        observation = model.step(controls)
        vctrl.append(observation.vctrl_v)
        controls = sequence.send(observation)
        if result.error:
            raise PlotError(f"the time-stepped model stops with error {result.error} at "
                            f"N = {divide}")
        if result.locked and locked_at is None:
            locked_at = index
        if locked_at is not None and index - locked_at >= after:
            break
    else:
        raise PlotError(f"the time-stepped model does not lock at N = {divide}")
    period = 1 / params["reference_hz"]
    return Acquisition(period * (1 + np.arange(len(vctrl))), np.array(vctrl),
                       result.release_cycles * period, result.lock_edge * period,
                       result.band, result.icp, dict(params["taps"]))


def model_params(run, corner, folder=None):
    """The parameters of the run's own model bench at a corner, or of
    model_CORNER.json in folder, and where they come from."""
    if folder:
        path = Path(folder) / f"model_{corner}.json"
        source = path.name
    else:
        path = Path(run) / "spec" / "model" / corner / "model_params.json"
        source = f"the model bench at {corner} of the same run"
    try:
        return load_params(path), source
    except ParameterError as error:
        raise PlotError(str(error)) from None


# jitter estimate of the model bench

MODULUS_LINE = re.compile(r"^modulus (\d+): band (\d+), counts .*?, icp (\d+) \(sequence \d+\)",
                          re.M)


@dataclass
class Jitter:
    band: int
    icp: int
    # name: {offset MHz: dBc/Hz}, for the sources, total and free_ring
    levels: dict
    # name: ps rms, for the sources and total
    jitter: dict


def read_jitter(log, divide=pll.DIVIDE):
    """Phase noise by source at 1, 10 and 100 MHz, the jitter of each, and
    the band and code of the modulus, from the model bench's log."""
    names = NOISE_SOURCES + ("total", "free_ring")
    levels = {name: {offset: log.figure(f"pn_{name}_{offset}mhz_dbc") for offset in OFFSETS}
              for name in names}
    jitter = {name: log.figure(f"jitter_{name}_ps") for name in NOISE_SOURCES}
    jitter["total"] = log.figure("jitter_ps")
    lines = [line for line in MODULUS_LINE.findall(log.text) if int(line[0]) == divide]
    if len(lines) != 1:
        raise log.error(f"{len(lines)} loop lines for modulus {divide}, one expected")
    return Jitter(int(lines[0][1]), int(lines[0][2]), levels, jitter)


def fit_powers(offsets, values, powers):
    """Non-negative coefficients of sum c_k / f^p_k through the values, by
    least squares relative to each value."""
    offsets = np.asarray(offsets, dtype=float)
    values = np.asarray(values, dtype=float)
    basis = np.column_stack([offsets ** -float(power) for power in powers]) / values[:, None]
    return np.maximum(np.linalg.lstsq(basis, np.ones_like(values), rcond=None)[0], 0.0)


def noise_budget(params, found, divide=pll.DIVIDE):
    """L(f) of each source at the output, 1/Hz on NOISE_GRID, and of the free
    ring. R1 and the floors follow from the parameters as in the model bench;
    the ring's a/f^2 + b/f^3 and the pump's white and 1/f parts are fitted to
    the levels that the bench printed. Every curve must meet the printed
    levels and jitter."""
    from model.loop import from_params
    from model.estimate import modulus_loop

    modulus = modulus_loop(params, divide, found.band)
    if modulus is None:
        raise PlotError(f"the parameters give no trimmed loop in band {found.band} at "
                        f"N = {divide}")
    if modulus.icp != found.icp:
        raise PlotError(f"the parameters give code {modulus.icp} in band {found.band} at "
                        f"N = {divide}, the model bench {found.icp}")
    flt = params["filter"]
    icp = modulus.icp * params["pump"]["lsb_a"]
    closed = from_params(params, modulus.icp, modulus.kvco, divide).closed(NOISE_GRID)
    shaping = noise.transfers(NOISE_GRID, closed, divide, icp, modulus.kvco, flt["r1"],
                              flt["c1"], flt["c2"])
    offsets = np.array(isf.OFFSETS_HZ)

    def printed(name):
        return noise.from_decibels([found.levels[name][offset] for offset in OFFSETS])

    def on_offsets(level):
        return np.exp(np.interp(np.log(offsets), np.log(NOISE_GRID), np.log(level)))

    ring, flicker = fit_powers(offsets, printed("free_ring"), (2, 3))
    free = ring / NOISE_GRID ** 2 + flicker / NOISE_GRID ** 3
    white, flicker = fit_powers(offsets, 2 * printed("pump") / on_offsets(shaping["pump"]), (0, 1))
    spectra = {"oscillator": ("oscillator", 2 * free),
               "r1": ("r1", noise.resistor_noise(flt["r1"], params["temp"])),
               "pump": ("pump", white + flicker / NOISE_GRID)}
    for name, level in (("reference", isf.REFERENCE_FLOOR_DBC),
                        ("divider", isf.DIVIDER_FLOOR_DBC),
                        ("detector", isf.DETECTOR_FLOOR_DBC)):
        spectra[name] = ("reference", 2 * noise.from_decibels(level))
    output = noise.output_noise(NOISE_GRID, spectra, shaping)
    output["total"] = sum(output.values())

    carrier = divide * params["reference_hz"]
    for name, level in list(output.items()) + [("free_ring", free)]:
        miss = np.max(np.abs(noise.decibels(on_offsets(level)) - noise.decibels(printed(name))))
        if miss > LEVEL_TOLERANCE_DB:
            raise PlotError(f"{name}: the levels miss the model bench's by {miss:.2f} dB")
        if name in found.jitter:
            value = noise.rms_jitter(NOISE_GRID, level, carrier) * 1e12
            if abs(value / found.jitter[name] - 1) > JITTER_TOLERANCE:
                raise PlotError(f"{name}: {value:.3f} ps rms against the model bench's "
                                f"{found.jitter[name]:.3f} ps")
    return output, free


# phases bench

TABLE_HEAD = re.compile(r"^seed +GHz +freq +band +vctrl +runs +quad +duty i, q, ib, qb +drift$",
                        re.M)
TABLE_ROW = re.compile(r"^ *(nom|\d+) +(\d+\.\d) +(\S+) +(\d+) +(\S+) +(\S+) +(\S+) +(\S+) +(\S+)"
                       r" +(\S+) +(\S+) +(\S+)$", re.M)


@dataclass
class Spread:
    # target GHz: arrays over the seeds, quadrature error (deg) and duty (%, four a seed)
    quadrature: dict
    duty: dict
    seeds: int


def read_phases(log):
    """Each seed's quadrature error and four duty cycles at each target, from
    the table of the phases bench's log, checked against its summary rows."""
    head = TABLE_HEAD.search(log.text)
    if head is None:
        raise log.error("no seed table")
    quadrature = {target: [] for target in bandplan.TARGETS_GHZ}
    duty = {target: [] for target in bandplan.TARGETS_GHZ}
    for row in TABLE_ROW.finditer(log.text, head.end()):
        label, target = row.group(1), float(row.group(2))
        if label == "nom":
            continue
        if target not in quadrature:
            raise log.error(f"seed {label} at {target} GHz, not a target")
        quadrature[target].append(number(log, row.group(7)))
        duty[target].append([number(log, row.group(index)) for index in range(8, 12)])

    seeds = int(log.figure("seeds"))
    unreachable = int(log.figure("seeds_unreachable"))
    for target in bandplan.TARGETS_GHZ:
        count = len(quadrature[target])
        if count < 2 or count > seeds or (unreachable == 0 and count != seeds):
            raise log.error(f"{count} seeds at {target} GHz in the table, of {seeds} with "
                            f"{unreachable} unreachable")
        worst = log.figure(f"quad_err_{bandplan.tag_of(target)}_deg")
        if abs(max(quadrature[target]) - worst) > 0.006:
            raise log.error(f"the table's largest quadrature error at {target} GHz is "
                            f"{max(quadrature[target]):.2f}, the summary's {worst:.3f}")
    every = np.concatenate([np.ravel(duty[target]) for target in bandplan.TARGETS_GHZ])
    for name, value in (("duty_min_pct", every.min()), ("duty_max_pct", every.max())):
        if abs(value - log.figure(name)) > 0.006:
            raise log.error(f"the table's duty cycles do not meet {name}")
    return Spread({t: np.array(v) for t, v in quadrature.items()},
                  {t: np.array(v) for t, v in duty.items()}, seeds)


# plots

def new_figure(rows=1, columns=1, **options):
    plt.rcParams.update({"font.size": 9, "axes.titlesize": 9, "legend.fontsize": 8})
    return plt.subplots(rows, columns, figsize=SIZE_IN, dpi=DPI, **options)


def save(fig, path):
    # a palette of 256 colours keeps a plot of many antialiased lines at a
    # fifth of its size in full colour
    buffer = io.BytesIO()
    fig.savefig(buffer, dpi=DPI, format="png")
    plt.close(fig)
    Image.open(buffer).convert("RGB").quantize(256).save(path, optimize=True)
    print(f"wrote {path}")


def plot_tuning(tunings, path):
    fig, axes = new_figure(1, len(tunings), sharey=True, squeeze=False, layout="constrained")
    axes = axes[0]
    colours = plt.get_cmap("viridis", bandplan.BANDS)
    for axis, (corner, tuning) in zip(axes, tunings.items()):
        axis.axhspan(*RANGE_GHZ, color="tab:red", alpha=0.15, lw=0)
        for band, (fast, slow) in sorted(tuning.bands.items()):
            axis.plot([tuning.vl, tuning.vh], [fast / 1e9, slow / 1e9], "o-", ms=3, lw=1,
                      color=colours(band))
        for band, vctrl, frequency in tuning.points.values():
            axis.plot(vctrl, frequency / 1e9, "kx", ms=6)
        title = corner
        if tuning.dead:
            title += f" (band {', '.join(map(str, tuning.dead))} does not start)"
        axis.set_title(title)
        axis.set_xlabel("vctrl (V)")
        axis.grid(alpha=0.3, which="both")
    axes[0].set_yscale("log")
    axes[0].yaxis.set_major_locator(FixedLocator([1, 1.5, 2, 3, 4, 5, 7, 10, 15]))
    axes[0].yaxis.set_major_formatter(FormatStrFormatter("%g"))
    axes[0].yaxis.set_minor_locator(NullLocator())
    axes[0].set_ylabel("ring frequency (GHz)")
    handles = [Line2D([], [], color="0.3", marker="o", ms=3, lw=1),
               Line2D([], [], color="k", marker="x", ms=6, lw=0),
               Patch(color="tab:red", alpha=0.15)]
    labels = ["one band, measured at the taps vl and vh",
              "operating points at 3.5, 4.0 and 4.5 GHz",
              f"output range, {RANGE_GHZ[0]:g} to {RANGE_GHZ[1]:g} GHz"]
    fig.legend(handles, labels, loc="outside lower center", ncol=3, frameon=False)
    bar = fig.colorbar(plt.cm.ScalarMappable(cmap=colours,
                                             norm=plt.Normalize(-0.5, bandplan.BANDS - 0.5)),
                       ax=list(axes), ticks=[0, 3, 6, 9, 12, 15], pad=0.02, aspect=30)
    bar.set_label("band code")
    fig.suptitle("Ring tuning curves by band at the taps (schematic transistors, oscillator "
                 "bench)")
    save(fig, path)


def plot_lock(step, model, source, path):
    fig, (left, right) = new_figure(1, 2)
    left.axhline(0, color="0.6", lw=0.8)
    left.plot(step.time * 1e9, step.share, "o-", ms=3, lw=1, color="tab:blue",
              label=f"schematic transistors, settled at {step.settled * 1e12:+.1f} ps")
    left.plot(np.arange(step.model.size) * pll.PERIOD * 1e9, step.model_share, "s--", ms=3,
              lw=1, color="tab:orange",
              label=f"model (phase step), settled at {step.model_settled * 1e12:+.1f} ps")
    left.set_xlabel("time after the step (ns)")
    left.set_ylabel("phase error less its settled value, share of the step")
    left.set_title(f"{pll.PHASE_ERROR * 1e12:.0f} ps step in lock, model within "
                   f"{step.agree_pct:.1f} % of the step")
    left.legend()
    left.grid(alpha=0.3)

    right.plot(model.time * 1e6, model.vctrl, lw=1, color="tab:orange")
    for name in ("vl", "vm", "vh"):
        right.axhline(model.taps[name], color="0.6", lw=0.8, ls=":")
        right.annotate(name, (model.time[-1] * 1e6, model.taps[name]), xytext=(2, 0),
                       textcoords="offset points", va="center", fontsize=8)
    for moment, label in ((model.release_s, "release"), (model.lock_s, "lock")):
        right.axvline(moment * 1e6, color="0.3", lw=0.8, ls="--")
        right.annotate(label, (moment * 1e6, 1), xycoords=("data", "axes fraction"),
                       xytext=(-3, -3), textcoords="offset points", ha="right", va="top",
                       rotation=90, fontsize=8)
    right.set_xlabel("time from reset release (us)")
    right.set_ylabel("vctrl (V)")
    right.set_title(f"time-stepped model from reset release, band {model.band}, "
                    f"code {model.icp}")
    right.grid(alpha=0.3)
    fig.suptitle(f"Lock at {LOCK_CORNER}, N = {pll.DIVIDE}: model and schematic transistors")
    fig.text(0.01, 0.01, f"model parameters from {source}", fontsize=7, color="0.4")
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    save(fig, path)


NOISE_LABELS = {"oscillator": "ring, through 1 - H", "r1": "R1", "pump": "charge pump",
                "reference": "reference floor", "divider": "divider floor",
                "detector": "detector floor"}


def plot_noise(output, free, found, source, path):
    fig, axis = new_figure()
    axis.axvspan(noise.LOW_HZ, noise.HIGH_HZ, color="0.95", lw=0)
    axis.semilogx(NOISE_GRID, noise.decibels(free), ":", color="0.5", lw=1,
                  label="ring, free running")
    for name in NOISE_SOURCES:
        axis.semilogx(NOISE_GRID, noise.decibels(output[name]), lw=1.2,
                      ls="--" if name == "detector" else "-",
                      label=f"{NOISE_LABELS[name]}: {found.jitter[name]:.3f} ps")
    axis.semilogx(NOISE_GRID, noise.decibels(output["total"]), "k", lw=2,
                  label=f"total: {found.jitter['total']:.3f} ps")
    axis.set_xlim(NOISE_GRID[0], NOISE_GRID[-1])
    top = np.ceil(noise.decibels(output["total"]).max() / 10) * 10 + 10
    axis.set_ylim(top - 90, top)
    axis.set_xlabel("offset from the carrier (Hz)")
    axis.set_ylabel("L(f) (dBc/Hz)")
    axis.set_title(f"Phase noise by source at {NOISE_CORNER}, N = {pll.DIVIDE} (model estimate)\n"
                   f"jitter in ps rms over the shaded {noise.LOW_HZ / 1e3:g} kHz to "
                   f"{noise.HIGH_HZ / 1e6:g} MHz")
    axis.legend(loc="center left", bbox_to_anchor=(1.01, 0.5), frameon=False)
    axis.grid(alpha=0.3, which="both")
    fig.text(0.01, 0.01, f"loop from the parameters of {source}; the ring's and the pump's "
             f"spectra fitted to that bench's levels at 1, 10 and 100 MHz", fontsize=7,
             color="0.4")
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    save(fig, path)


def plot_phases(spreads, path):
    fig, (top, bottom) = new_figure(2, 1, sharex=True)
    colours = dict(zip(bandplan.TARGETS_GHZ, ("tab:blue", "tab:orange", "tab:green")))
    # the dots are spread sideways at random; a fixed seed keeps the PNG the
    # same from one run of this script to the next
    generator = np.random.default_rng(1)
    ticks = []
    for place, (corner, spread) in enumerate(spreads.items()):
        ticks.append(place)
        for offset, target in zip((-0.25, 0, 0.25), bandplan.TARGETS_GHZ):
            x = place + offset
            values = spread.quadrature[target]
            top.plot(x + generator.uniform(-0.06, 0.06, values.size), values, "o", ms=2.5,
                     alpha=0.7, color=colours[target],
                     label=f"{target:.1f} GHz" if place == 0 else None)
            values = np.ravel(spread.duty[target])
            bottom.plot(x + generator.uniform(-0.06, 0.06, values.size), values, "o", ms=2,
                        alpha=0.5, color=colours[target])
    top.axhline(QUADRATURE_LIMIT_DEG, color="tab:red", ls="--", lw=1, label="limit")
    for limit in DUTY_LIMITS_PCT:
        bottom.axhline(limit, color="tab:red", ls="--", lw=1)
    top.set_ylim(0, QUADRATURE_LIMIT_DEG * 1.2)
    bottom.set_ylim(DUTY_LIMITS_PCT[0] - 0.5, DUTY_LIMITS_PCT[1] + 0.5)
    top.set_ylabel("quadrature error (deg)")
    bottom.set_ylabel("duty cycle, i q ib qb (%)")
    bottom.set_xticks(ticks, list(spreads))
    bottom.set_xlabel("corner")
    seeds = {spread.seeds for spread in spreads.values()}
    top.set_title(f"Quadrature error and duty cycle over {'/'.join(map(str, sorted(seeds)))} "
                  "mismatch seeds (schematic transistors, phases bench)")
    top.legend(loc="upper right", ncol=4)
    for axis in (top, bottom):
        axis.grid(alpha=0.3, axis="y")
    fig.tight_layout()
    save(fig, path)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("run", type=Path, help="output folder of a signoff run")
    parser.add_argument("--out", type=Path, default=ROOT / "doc")
    parser.add_argument("--plots", nargs="+", choices=PLOTS, default=list(PLOTS))
    parser.add_argument("--corners", nargs="+", choices=CORNERS, default=list(CORNERS),
                        help="corners of the tuning and phases plots")
    parser.add_argument("--model-params", type=Path,
                        help="folder of model_CORNER.json files in place of the run's own "
                             "model bench")
    arguments = parser.parse_args()
    run = arguments.run
    if not (run / "spec").is_dir():
        raise PlotError(f"{run}: no spec folder, not a signoff run")
    arguments.out.mkdir(parents=True, exist_ok=True)

    if "tuning" in arguments.plots:
        corners = [corner for corner in TUNING_CORNERS if corner in arguments.corners]
        tunings = {corner: read_tuning(bench_log(run, "osc", corner)) for corner in corners}
        plot_tuning(tunings, arguments.out / "tuning.png")
    if "lock" in arguments.plots:
        step = read_step(bench_log(run, "loop", LOCK_CORNER))
        params, source = model_params(run, LOCK_CORNER, arguments.model_params)
        plot_lock(step, acquisition(params), source, arguments.out / "lock.png")
    if "phase_noise" in arguments.plots:
        found = read_jitter(bench_log(run, "model", NOISE_CORNER))
        params, source = model_params(run, NOISE_CORNER, arguments.model_params)
        output, free = noise_budget(params, found)
        plot_noise(output, free, found, source, arguments.out / "phase_noise.png")
    if "phases_spread" in arguments.plots:
        spreads = {corner: read_phases(bench_log(run, "phases", corner))
                   for corner in arguments.corners}
        plot_phases(spreads, arguments.out / "phases_spread.png")

if __name__ == "__main__":
    try:
        main()
    except PlotError as error:
        print(f"plots: {error}", file=sys.stderr)
        sys.exit(1)
