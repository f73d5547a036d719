"""Small-signal model of the source-follower quadrature ring, after the
generalized delay-cell view of *Multi-Loop-Ring-Oscillator Design and Analysis
for Sub-Micron CMOS*, Sections 4, 5.1 and 7. The cell's nodal equations are
solved whole, because this cell adds the bootstrap capacitor Cg, the band bank
and an Rb of the order of Rv to the reference's network.
"""

from dataclasses import dataclass, field, replace

import numpy as np
from scipy.linalg import eig
from scipy.optimize import brentq

# a quadrature ring in which each phase lags the one before it by 90 degrees
QUADRATURE = -1j

# node order of the cell's nodal matrix; the bank nodes follow
X, G, PG, OUT = range(4)
NODES = 4

# search range of the loop condition
LOWEST_HZ = 1e7
HIGHEST_HZ = 2e11
GRID_POINTS = 800


@dataclass
class Cell:
    """Small-signal values of one cell at its operating point (S, ohm, F).

    gp is the channel conductance of the triode PMOS at zero drain-source
    voltage. bank holds (cb, gsw, csw) for each branch: the bank capacitor,
    the conductance of its switch and the capacitance on the switch's drain.
    cload is what the ring node carries besides the cells: the buffer's input
    and the wire.
    """
    gm1: float
    gds1: float
    gmb1: float
    cgs1: float
    cgd1: float
    cgg1: float
    gm2: float
    gds2: float
    cgs2: float
    cgd2: float
    cgg2: float
    gp: float
    cgs_p: float
    cgd_p: float
    cgg_p: float
    rf: float
    rb: float
    rg: float
    cc: float
    cg: float
    bank: tuple = ()
    wires: dict = field(default_factory=dict)
    cload: float = 0.0

    def check(self):
        values = [getattr(self, name) for name in
                  ("gm1", "gds1", "gmb1", "cgs1", "cgd1", "cgg1", "gm2", "gds2", "cgs2", "cgd2",
                   "cgg2", "gp", "cgs_p", "cgd_p", "cgg_p", "rf", "rb", "rg", "cc", "cg",
                   "cload")]
        values += [value for branch in self.bank for value in branch] + list(self.wires.values())
        if not all(np.isfinite(value) for value in values):
            raise ValueError("a cell value is not finite")
        if min(self.gm1, self.rf, self.rb, self.rg, self.cc) <= 0:
            raise ValueError("gm1, rf, rb, rg and cc must be positive")
        if min(values) < 0:
            raise ValueError("a cell value is negative")
        return self


def rv(cell):
    """The phase-shift resistance: Rf in parallel with the triode PMOS."""
    return 1 / (1 / cell.rf + cell.gp)


def relative_latch(cell):
    """The reference's relative latch strength r = gm2 / gm1."""
    return cell.gm2 / cell.gm1


def _stamp(matrix, first, second, value):
    matrix[first, first] += value
    matrix[second, second] += value
    matrix[first, second] -= value
    matrix[second, first] -= value


def matrices(cell, mode=QUADRATURE):
    """Nodal matrices of one cell in a ring mode: Y(s) = Gn + s Cn, and the
    port vectors, so that Y v = (gb + s cb) inbuf + (gl + s cl) inlat.

    mode is the factor from one ring node to the next (out of the next cell
    = mode x out of this one). The ring node that this cell drives also
    carries the next cell's Cc, whose far plate moves as this cell's x times
    mode, and the gate of the latch two cells on, whose drain moves as out
    times mode squared.
    """
    size = NODES + len(cell.bank)
    conductance = np.zeros((size, size), dtype=complex)
    capacitance = np.zeros((size, size), dtype=complex)

    # phase-shift network
    capacitance[X, X] += cell.cc
    _stamp(conductance, X, G, 1 / rv(cell))
    _stamp(capacitance, X, PG, cell.cgd_p)
    _stamp(capacitance, G, PG, cell.cgs_p)
    capacitance[PG, PG] += max(cell.cgg_p - cell.cgs_p - cell.cgd_p, 0.0)
    conductance[PG, PG] += 1 / cell.rg
    conductance[G, G] += 1 / cell.rb
    _stamp(capacitance, G, OUT, cell.cg)

    # follower, its drain on the supply
    _stamp(capacitance, G, OUT, cell.cgs1)
    capacitance[G, G] += cell.cgd1 + max(cell.cgg1 - cell.cgs1 - cell.cgd1, 0.0)
    conductance[OUT, G] -= cell.gm1
    conductance[OUT, OUT] += cell.gm1 + cell.gds1 + cell.gmb1

    # latch, gate on inlat
    conductance[OUT, OUT] += cell.gds2
    capacitance[OUT, OUT] += cell.cgd2

    # loads on the ring node from the next cell and the latch two cells on
    capacitance[OUT, OUT] += cell.cc
    capacitance[OUT, X] -= cell.cc * mode
    capacitance[OUT, OUT] += (max(cell.cgg2 - cell.cgd2, 0.0)
                              + cell.cgd2 * (1 - mode ** 2) + cell.cload)

    # band bank
    for index, (cb, gsw, csw) in enumerate(cell.bank):
        node = NODES + index
        _stamp(capacitance, G, node, cb)
        conductance[node, node] += gsw
        capacitance[node, node] += csw

    for node, value in cell.wires.items():
        index = {"x": X, "g": G, "pg": PG, "out": OUT}[node]
        capacitance[index, index] += value

    gb = np.zeros(size, dtype=complex)
    cb_port = np.zeros(size, dtype=complex)
    cb_port[X] = cell.cc
    gl = np.zeros(size, dtype=complex)
    cl = np.zeros(size, dtype=complex)
    gl[OUT] = -cell.gm2
    cl[OUT] = cell.cgd2
    return conductance, capacitance, (gb, cb_port), (gl, cl)


def _solve(cell, s, mode):
    """Response of out to the follower's input, to the latch's
    transconductance and to the latch's gate-drain feedthrough."""
    conductance, capacitance, (gb, cb), (gl, cl) = matrices(cell, mode)
    solved = np.linalg.solve(conductance + s * capacitance,
                             np.stack([gb + s * cb, gl, s * cl], axis=1))
    return solved[OUT, 0], -solved[OUT, 1], -solved[OUT, 2]


def transfers(cell, s, mode=QUADRATURE):
    """The delay cell's two transfers at complex frequency s, with the loads
    of the ring on its output: out = Hbuf inbuf - Hlat inlat."""
    buffer, latch, feedthrough = _solve(cell, s, mode)
    return buffer, latch + feedthrough


def loop_gain(cell, frequency_hz, mode=QUADRATURE):
    """The gain of the two loops together at a frequency. inbuf is out / mode
    and inlat is out / mode^2, so the ring's condition is
    1 = Hbuf / mode - Hlat / mode^2 (1 = j Hbuf + Hlat in the quadrature
    ring), and this returns the right-hand side."""
    buffer, latch = transfers(cell, 2j * np.pi * frequency_hz, mode)
    return buffer / mode - latch / mode ** 2


def latch_share(cell, frequency_hz, mode=QUADRATURE):
    """The share of the latch's small-signal gm2 that meets the ring's
    condition at a frequency. It is real where the ring can oscillate, and
    its phase is the lag that the latch's large-signal current would need to
    move the oscillation there."""
    buffer, latch, feedthrough = _solve(cell, 2j * np.pi * frequency_hz, mode)
    return (buffer * mode - feedthrough - mode ** 2) / latch


def loop_condition(cell, mode=QUADRATURE):
    """Oscillation frequency and the latch's share of gm2 in steady state.

    The latch sets the amplitude, entering triode and cut-off over the cycle,
    so in steady state its fundamental transconductance is a real share of
    gm2 while the rest of the cell keeps its small-signal values. The ring's
    condition, complex, then gives both: the frequency where that share is
    real, and the share. Where several frequencies qualify, the one needing
    the smallest share starts first."""
    frequencies = np.geomspace(LOWEST_HZ, HIGHEST_HZ, GRID_POINTS)
    shares = np.array([latch_share(cell, frequency, mode) for frequency in frequencies])
    changes = np.nonzero(np.sign(shares.imag[:-1]) != np.sign(shares.imag[1:]))[0]
    found = []
    for index in changes:
        frequency = brentq(lambda value: latch_share(cell, value, mode).imag,
                           frequencies[index], frequencies[index + 1], xtol=1.0)
        share = latch_share(cell, frequency, mode).real
        if share > 0:
            found.append((frequency, share))
    if not found:
        raise ValueError("no frequency meets the ring's condition with a positive latch share")
    return min(found, key=lambda item: item[1])


def frequency(cell, mode=QUADRATURE):
    return loop_condition(cell, mode)[0]


def startup_gain(cell, mode=QUADRATURE):
    """Start-up margin: the loop gain magnitude at the oscillation frequency
    with every device at its operating point. The ring grows from rest where
    it is above one."""
    return abs(loop_gain(cell, frequency(cell, mode), mode))


def latch_gain(cell):
    """Gain of the latch pair at DC, where Cc blocks the follower's input;
    the ring latches instead of oscillating when it reaches one."""
    return transfers(cell, 0.0)[1].real


def closed(cell, mode=QUADRATURE):
    """The nodal matrices with the ring closed in one mode: inbuf = out / mode
    and inlat = out / mode^2."""
    conductance, capacitance, (gb, cb), (gl, cl) = matrices(cell, mode)
    conductance[:, OUT] -= gb / mode + gl / mode ** 2
    capacitance[:, OUT] -= cb / mode + cl / mode ** 2
    return conductance, capacitance


def natural_frequencies(cell, mode=QUADRATURE):
    """Poles of the ring in one mode."""
    conductance, capacitance = closed(cell, mode)
    poles = eig(conductance, -capacitance, right=False)
    return poles[np.isfinite(poles)]


def node_impedance(cell, s):
    """Impedance of one ring node to ground with the whole ring at rest, the
    mean over the four ring modes of each mode's own."""
    total = 0
    for mode in (1, -1j, -1, 1j):
        conductance, capacitance = closed(cell, mode)
        unit = np.zeros(conductance.shape[0], dtype=complex)
        unit[OUT] = 1
        total += np.linalg.solve(conductance + s * capacitance, unit)[OUT]
    return total / 4


def growing_pole(cell, mode=QUADRATURE):
    """The pole of the mode with the largest real part and a positive
    frequency, at rest: its frequency (Hz) and growth rate (1/s)."""
    poles = natural_frequencies(cell, mode)
    poles = poles[poles.imag > 0]
    if poles.size == 0:
        raise ValueError("the mode has no oscillating pole")
    pole = poles[np.argmax(poles.real)]
    return pole.imag / (2 * np.pi), pole.real


def pushing(cells, supplies):
    """Pushing in %/% from the model at two supplies, with the cell's values
    at each as their operating points give them."""
    (low, high), (supply_low, supply_high) = cells, supplies
    frequency_low, frequency_high = frequency(low), frequency(high)
    middle = (frequency_low + frequency_high) / 2
    return ((frequency_high - frequency_low) / middle) / \
        ((supply_high - supply_low) / ((supply_low + supply_high) / 2))


# groups of values that one supply path moves
FOLLOWER = ("gm1", "gds1", "gmb1", "cgs1", "cgd1", "cgg1", "gm2", "gds2", "cgs2", "cgd2", "cgg2")
TRIODE = ("gp", "cgs_p", "cgd_p", "cgg_p")


def path_pushing(nominal, low, high, supplies, names):
    """Pushing from the values in names alone, taken from the two supply
    runs, every other value held at nominal."""
    def mixed(source):
        return replace(nominal, **{name: getattr(source, name) for name in names})
    return pushing((mixed(low), mixed(high)), supplies)
