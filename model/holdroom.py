"""Room left for vctrl when the die moves after calibration.

Calibration runs at one end of the temperature and supply ranges, with the
controller's arithmetic on that end's ring and taps: the band search at vm,
the bracket at vl and vh with the DRIFT margin and the trim. The loop then
holds N times the reference in that band at every end. The room is the
distance of that vctrl from the pump's compliance and from the top of the
triode PMOS's useful range (vb - |Vtp| - 0.1 V) at the end where it runs.
"""

from dataclasses import dataclass, field

from model import sequencer
from model.estimate import MODULI, calibrated_band, counts

COMPLIANCE = (0.15, 0.45)
# the triode pmos keeps this much overdrive at the top of its range
OVERDRIVE = 0.1


class End:
    """The ring and taps at one temperature and supply.

    frequency(band, vctrl) gives the ring at this end; vb and vtp give the top
    of the triode's range. The shape follows what calibrated_band and counts
    read from a Pll."""

    def __init__(self, name, taps, frequency, vb, vtp, reference_hz):
        self.name = name
        self.taps = (taps["vl"], taps["vm"], taps["vh"])
        self.ring = _Frequency(frequency)
        self.params = {"reference_hz": reference_hz}
        self.ceiling = min(COMPLIANCE[1], vb - vtp - OVERDRIVE)

    def vctrl_for(self, band, frequency, low=-0.5, high=1.5, rounds=80):
        """vctrl where the band runs at frequency, by bisection on a ring that
        slows as vctrl rises; None where the band's frequency does not cross it."""
        above = self.ring.frequency(band, low) - frequency
        below = self.ring.frequency(band, high) - frequency
        if above < 0 or below > 0:
            return None
        for _ in range(rounds):
            middle = (low + high) / 2
            if self.ring.frequency(band, middle) >= frequency:
                low = middle
            else:
                high = middle
        return (low + high) / 2


class _Frequency:
    def __init__(self, function):
        self.frequency = function


@dataclass
class Calibration:
    end: str
    divide: int
    band: int = None
    icp: int = None
    error: str = ""


@dataclass
class Hold:
    calibration: Calibration
    end: str
    vctrl: float = None
    room: float = None


@dataclass
class Room:
    calibrations: list = field(default_factory=list)
    holds: list = field(default_factory=list)

    @property
    def failures(self):
        return [item for item in self.calibrations if item.error] \
            + [item for item in self.holds if item.vctrl is None]

    @property
    def smallest(self):
        """Smallest room over every hold, or None where one has none."""
        if self.failures or not self.holds:
            return None
        return min(item.room for item in self.holds)

    def worst(self):
        return min((item for item in self.holds if item.room is not None),
                   key=lambda item: item.room, default=None)


def calibrate(end, divide, gain, drift):
    """Band and trim that the controller picks at this end."""
    found = Calibration(end.name, divide)
    band = calibrated_band(end, divide, drift)
    if band is None:
        found.error = "no band brackets the target (error 1)"
        return found
    count_vl, count_vh = counts(end, band, sequencer.BRACKET_WINDOW)
    icp = sequencer.trim(gain, divide, count_vl, count_vh)
    if icp is None or not sequencer.ICP_RANGE[0] <= icp <= sequencer.ICP_RANGE[1]:
        found.error = f"trim {icp} outside the code range (error 2)"
        return found
    found.band, found.icp = band, icp
    return found


def room(ends, gain, drift, moduli=MODULI):
    """Calibrate at every end and hold at every end, for every modulus."""
    result = Room()
    for source in ends:
        for divide in moduli:
            found = calibrate(source, divide, gain, drift)
            result.calibrations.append(found)
            if found.error:
                continue
            target = divide * source.params["reference_hz"]
            for end in ends:
                vctrl = end.vctrl_for(found.band, target)
                hold = Hold(found, end.name, vctrl)
                if vctrl is not None:
                    hold.room = min(vctrl - COMPLIANCE[0], end.ceiling - vctrl)
                result.holds.append(hold)
    return result


def report(result, stream):
    for item in result.calibrations:
        if item.error:
            print(f"hold room: N = {item.divide} at {item.end}: {item.error}", file=stream)
    for item in result.holds:
        where = (f"N = {item.calibration.divide}, calibrated at {item.calibration.end} "
                 f"(band {item.calibration.band}, icp {item.calibration.icp}), held at {item.end}")
        if item.vctrl is None:
            print(f"hold room: {where}: the band does not reach the target", file=stream)
        else:
            print(f"hold room: {where}: vctrl {item.vctrl:.4f} V, room {item.room * 1e3:+.1f} mV",
                  file=stream)
