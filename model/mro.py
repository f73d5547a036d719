"""Model of the source-follower quadrature ring, after the generalized
delay-cell view of *Multi-Loop-Ring-Oscillator Design and Analysis for
Sub-Micron CMOS*, Sections 4, 5.1 and 7. The cell's nodal equations are solved
whole, because this cell adds the bootstrap capacitor Cg, the band bank and an
Rb of the order of Rv to the reference's network. The small-signal view gives
start-up, impedances and pushing; the harmonic balance on the devices' DC
curves gives the running frequency, which the small-signal view puts well
above the schematic ring because the latch swings from rail to rail.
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
    gate_level: float = 0.0
    out_level: float = 0.0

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


# large-signal balance

# points over one cycle, and the harmonics of out that the balance holds
SAMPLES = 128
ORDERS = 15
# amplitude of out at the start of the describing-function balance (V)
START_AMPLITUDE = 0.2


@dataclass
class Curves:
    """Drain currents and the latch's capacitances on a grid (V, A, F).

    follower[i, j] flows from the supply into out with the gate at gate[i]
    and out at node[j]; latch[i, j] flows from out to ground with the latch's
    gate at gate[i] and its drain at node[j]. cgg, cgd, cdd and cdg are the
    latch's at the same points. All come from DC operating points.
    """
    gate: np.ndarray
    node: np.ndarray
    follower: np.ndarray
    latch: np.ndarray
    cgg: np.ndarray = None
    cgd: np.ndarray = None
    cdd: np.ndarray = None
    cdg: np.ndarray = None

    def __post_init__(self):
        grid = (self.gate, self.node)
        self._follower = _table(grid, self.follower)
        self._latch = _table(grid, self.latch)
        self._charges = None
        if self.cgg is not None:
            self._charges = tuple(_table(grid, values) for values in self.latch_charges())

    def latch_charges(self):
        """The latch's gate and drain charges, integrated from its
        capacitances first along the gate at the lowest drain voltage, then
        along the drain: dQg = cgg dVg - cgd dVd, dQd = cdd dVd - cdg dVg."""
        from scipy.integrate import cumulative_trapezoid

        def along(values, axis, points):
            return cumulative_trapezoid(values, points, axis=axis, initial=0)

        gate = along(self.cgg[:, :1], 0, self.gate) - along(self.cgd, 1, self.node)
        drain = -along(self.cdg[:, :1], 0, self.gate) + along(self.cdd, 1, self.node)
        return gate, drain

    def currents(self, gate_follower, gate_latch, out):
        return (self._follower(np.stack([gate_follower, out], axis=-1)),
                self._latch(np.stack([gate_latch, out], axis=-1)))

    def charge_at_out(self, gate_latch, out, drain_next):
        """Charge on out from the latch's drain and from the gate of the latch
        two cells on, whose drain is drain_next; zero without capacitances."""
        if self._charges is None:
            return np.zeros_like(out)
        gate, drain = self._charges
        return drain(np.stack([gate_latch, out], axis=-1)) \
            + gate(np.stack([out, drain_next], axis=-1))


class Triode:
    """The triode PMOS's channel current from x to g with its gate at one
    vctrl, on a grid of g (first index) and x (V, A); from DC operating
    points."""

    def __init__(self, grid, current):
        self.grid = np.asarray(grid)
        self.current = np.asarray(current)
        self._table = _table((self.grid, self.grid), self.current)

    def __call__(self, gate, drain):
        return self._table(np.stack([gate, drain], axis=-1))


def _table(grid, values):
    from scipy.interpolate import RegularGridInterpolator
    return RegularGridInterpolator(grid, values, bounds_error=False, fill_value=None)


@dataclass
class State:
    """The ring's periodic steady state: frequency (Hz), the mean level of
    out (V), out's harmonics 1 to H (V) and, with a triode curve, the mean
    level of x (V) and the triode's current harmonics (A)."""
    frequency: float
    level: float
    harmonics: np.ndarray
    x_level: float = None
    triode: np.ndarray = None

    @property
    def amplitude(self):
        return abs(self.harmonics[0])


def _phasors(cell, s, amplitude, mode, latch_charges=False, triode=None):
    """Phasors of every node with out driven at amplitude, the follower and
    latch channels taken out of the nodal matrix, and the current that the
    rest of the cell draws from out. latch_charges takes the latch's
    capacitances out too, for curves that carry its charges. triode, where
    given, is the triode PMOS's channel current from x to g, which then
    replaces its conductance in the matrix."""
    linear = replace(cell, gm1=0.0, gds1=0.0, gmb1=0.0, gm2=0.0, gds2=0.0)
    if latch_charges:
        linear = replace(linear, cgs2=0.0, cgd2=0.0, cgg2=0.0)
    if triode is not None:
        linear = replace(linear, gp=0.0)
    conductance, capacitance, (gb, cb), (gl, cl) = matrices(linear, mode)
    matrix = conductance + s * capacitance
    drive = (gb + s * cb) * amplitude / mode + (gl + s * cl) * amplitude / mode ** 2
    if triode is not None:
        drive[X] -= triode
        drive[G] += triode
    inner = [node for node in range(matrix.shape[0]) if node != OUT]
    solved = np.linalg.solve(matrix[np.ix_(inner, inner)],
                             drive[inner] - matrix[inner, OUT] * amplitude)
    voltages = np.insert(solved, OUT, amplitude)
    drawn = matrix[OUT] @ voltages - drive[OUT]
    return voltages, drawn


def _cycle():
    return 2 * np.pi * np.arange(SAMPLES) / SAMPLES


def _waves(cell, curves, state, mode, triode=None):
    """Each node's phasors for harmonics 1 to H, the current that the rest
    of the cell draws from out for each, and the rotations that turn them
    into waveforms over one cycle."""
    orders = np.arange(1, len(state.harmonics) + 1)
    charged = curves.cgg is not None
    nodes, drawn = [], []
    for index, (order, value) in enumerate(zip(orders, state.harmonics)):
        injected = None if triode is None else state.triode[index]
        voltages, current = _phasors(cell, 2j * np.pi * order * state.frequency, value,
                                     mode ** order, charged, injected)
        nodes.append(voltages)
        drawn.append(current)
    return np.array(nodes), np.array(drawn), np.exp(1j * np.outer(orders, _cycle()))


def harmonic_residual(cell, curves, state, mode=QUADRATURE, triode=None):
    """KCL for each harmonic, in A: at out, the DC and harmonics 1 to H of the
    follower's and latch's currents less what the rest of the cell draws;
    with a triode curve, the DC at x and the triode's harmonics against
    those of its curve. The cell two places on runs half a cycle behind, so
    harmonic h of the latch's gate is out's times mode^2h."""
    orders = np.arange(1, len(state.harmonics) + 1)
    nodes, drawn, rotations = _waves(cell, curves, state, mode, triode)

    def spectrum(values):
        return 2 * np.mean(values * np.conj(rotations), axis=1)

    out = state.level + np.real(state.harmonics @ rotations)
    gate = cell.gate_level + np.real(nodes[:, G] @ rotations)
    latch_gate = state.level + np.real((state.harmonics * (mode ** 2) ** orders) @ rotations)
    follower, latch = curves.currents(gate, latch_gate, out)
    charge = curves.charge_at_out(latch_gate, out, latch_gate)
    net = follower - latch
    at_out = spectrum(net) - 2j * np.pi * state.frequency * orders * spectrum(charge) - drawn
    if triode is None:
        return [np.mean(net), at_out]

    # the gate moves through the triode's own capacitances, and the triode
    # has almost no body effect, so a move of its gate shifts its channel
    # terminals the other way
    x = state.x_level + np.real(nodes[:, X] @ rotations)
    shift = np.real(nodes[:, PG] @ rotations)
    channel = triode(gate - shift, x - shift)
    at_x = np.mean(channel) + (state.x_level - cell.gate_level) / cell.rf
    return [np.mean(net), at_out, at_x, spectrum(channel) - state.triode]


def _split(values):
    return np.ravel(np.column_stack([values.real, values.imag]))


def _balance(cell, curves, start, mode, triode=None):
    """Solve harmonic_residual for the state, with out's fundamental real."""
    from scipy.optimize import root

    orders = len(start.harmonics)
    scale = cell.gm1 * start.amplitude
    scales = [scale, scale]
    if triode is not None:
        scales += [(1 / cell.rf + cell.gp) * start.amplitude] * 2

    def unpack(unknowns):
        harmonics = np.zeros(orders, dtype=complex)
        harmonics[0] = unknowns[2]
        harmonics[1:] = unknowns[3:2 * orders + 1:2] + 1j * unknowns[4:2 * orders + 1:2]
        state = State(np.exp(unknowns[0]), unknowns[1], harmonics)
        if triode is not None:
            rest = unknowns[2 * orders + 1:]
            state.x_level = rest[0]
            state.triode = rest[1::2] + 1j * rest[2::2]
        return state

    def equations(unknowns):
        found = harmonic_residual(cell, curves, unpack(unknowns), mode, triode)
        # a DC balance and then its harmonics, at out and at x
        return np.concatenate([[value / size] if index % 2 == 0 else _split(value / size)
                               for index, (value, size) in enumerate(zip(found, scales))])

    guess = [np.log(start.frequency), start.level, start.amplitude, *_split(start.harmonics[1:])]
    if triode is not None:
        guess += [start.x_level, *_split(start.triode)]
    found = root(equations, guess, method="hybr")
    if not found.success:
        raise ValueError(f"no balance with {orders} harmonics: {found.message}")
    return unpack(found.x)


def _triode_start(cell, curves, state, mode):
    """The triode's current harmonics as its small-signal conductance gives
    them in a state, to start the balance with its curve."""
    charged = curves.cgg is not None
    currents = [cell.gp * (voltages[X] - voltages[G]) for voltages, _ in
                (_phasors(cell, 2j * np.pi * order * state.frequency, value, mode ** order, charged)
                 for order, value in enumerate(state.harmonics, start=1))]
    return replace(state, x_level=cell.gate_level, triode=np.array(currents))


def periodic_state(cell, curves, triode=None, orders=ORDERS, mode=QUADRATURE):
    """The ring's periodic steady state by harmonic balance in three steps:
    the fundamental alone (the describing functions of follower and latch),
    then harmonics 1 to orders, then, with a triode curve, the triode's
    channel from its curve in place of its conductance."""
    state = _balance(cell, curves, State(frequency(cell, mode), cell.out_level,
                                         np.array([START_AMPLITUDE], dtype=complex)), mode)
    if orders > 1:
        harmonics = np.zeros(orders, dtype=complex)
        harmonics[0] = state.amplitude
        state = _balance(cell, curves, replace(state, harmonics=harmonics), mode)
    if triode is not None:
        state = _balance(cell, curves, _triode_start(cell, curves, state, mode), mode, triode)
    return state
