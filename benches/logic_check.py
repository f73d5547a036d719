import json
import math

SEARCH_WINDOW = 16
BRACKET_WINDOW = 32
BANDS = 16
ICP_MIN = 16
ICP_MAX = 127
LOCK_SAMPLES = 32
LOCK_TIMEOUT = 2000
# the controller at edge e sees the sample driven in cycle e - 3
SAMPLE_DELAY = 3

RESET_OUTPUTS = {
    "band": 4, "icp": 7, "div_n": 5, "cal_en": 1, "cal_sel": 2,
    "cnt_gate": 1, "cnt_clr": 1, "reg_rdata": 16,
}
REGISTERS = 16


def decode_count(wraps, lsb):
    """Oscillator cycles of a window from the wrap counter and the prescaler's
    own state, which is k after k edges since the clear."""
    if wraps < 0 or not 0 <= lsb < 8:
        raise ValueError(f"no count has {wraps} wraps and prescaler state {lsb}")
    return 8 * wraps + lsb


def ideal_count(frequency_hz, window, reference_hz):
    return frequency_hz * window / reference_hz


def _band_table(table):
    """Frequencies at vl, vm and vh of every band, from a table keyed by the
    band code (int or str)."""
    rows = {int(key): tuple(values) for key, values in table.items()}
    if sorted(rows) != list(range(BANDS)):
        raise ValueError(f"band table holds bands {sorted(rows)}, not 0 to {BANDS - 1}")
    for band, values in rows.items():
        if len(values) != 3 or not values[0] > values[1] > values[2] > 0:
            raise ValueError(f"band {band} does not fall from vl to vh: {values}")
    return [rows[band] for band in range(BANDS)]


def _compare(value, target, slack):
    """1 where a count surely reaches the target, 0 where it surely misses,
    None where one count of quantisation decides."""
    if value >= target + slack:
        return 1
    if value <= target - slack:
        return 0
    return None


def search_bands(table, fref, n, slack=1.0):
    """Every band that the binary search can end on, given counts within
    slack of the ideal count at vm."""
    table = _band_table(table)
    target = SEARCH_WINDOW * n
    results = set()

    def walk(band, bit):
        if bit == 0:
            results.add(band)
            return
        trial = band | bit
        count = ideal_count(table[trial][1], SEARCH_WINDOW, fref)
        verdict = _compare(count, target, slack)
        if verdict in (1, None):
            walk(trial, bit >> 1)
        if verdict in (0, None):
            walk(band, bit >> 1)

    walk(0, 8)
    return results


def bracket_outcomes(cycles_vl, cycles_vh, n, drift, slack=1.0):
    """The bracket's possible verdicts for oscillator cycles at vl and vh
    over its window, each count within slack of them: 'accept', 'slower'
    (band + 1) or 'faster' (band - 1)."""
    target = BRACKET_WINDOW * n
    verdicts = set()
    for low_error in (-slack, 0.0, slack):
        for high_error in (-slack, 0.0, slack):
            count_vl = math.floor(cycles_vl + low_error)
            count_vh = math.floor(cycles_vh + high_error)
            span = max(count_vl - count_vh, 0)
            margin = span * drift // 256
            if count_vl > count_vh and count_vh + margin <= target <= count_vl - margin:
                verdicts.add("accept")
            elif target < count_vh + margin:
                verdicts.add("slower")
            else:
                verdicts.add("faster")
    return verdicts


def bracket_verdicts(table, fref, band, n, drift, slack=1.0):
    """The bracket's possible verdicts for a band of the table."""
    table = _band_table(table)
    f_vl, _, f_vh = table[band]
    return bracket_outcomes(ideal_count(f_vl, BRACKET_WINDOW, fref),
                            ideal_count(f_vh, BRACKET_WINDOW, fref), n, drift, slack)


def band_verdict(table, fref, n, drift, band, brackets, slack=1.0):
    """Why a locked band is wrong, or None. The band search is judged on the
    table's frequencies at vm, and each bracket on the oscillator cycles that
    the model gave in its windows (brackets: (cycles at vl, cycles at vh)
    for every bracket since the last search, in order)."""
    searched = search_bands(table, fref, n, slack)
    if not brackets or len(brackets) > 2:
        return f"{len(brackets)} brackets after the last search, 1 or 2 expected"
    if "accept" not in bracket_outcomes(*brackets[-1], n, drift, slack):
        return f"band {band} accepted on cycles {brackets[-1]}, which no count near them brackets"
    if len(brackets) == 1:
        if band not in searched:
            return f"band {band} with no move, the search gives {sorted(searched)}"
        return None
    moves = {"slower": band - 1, "faster": band + 1}
    starts = {start for verdict, start in moves.items()
              if verdict in bracket_outcomes(*brackets[0], n, drift, slack)}
    if not starts & searched:
        return (f"band {band} after a move from the search's {sorted(searched)}, which the first "
                f"bracket's cycles {brackets[0]} do not give")
    return None


def expected_bands(table, fref, n, drift, slack=1.0):
    """Bands that the whole calibration may lock in, and whether it may end
    with an unreachable band (error 1) instead."""
    bands = set()
    unreachable = False
    for start in search_bands(table, fref, n, slack):
        for verdict in bracket_verdicts(table, fref, start, n, drift, slack):
            if verdict == "accept":
                bands.add(start)
                continue
            moved = start + 1 if verdict == "slower" else start - 1
            if not 0 <= moved < BANDS:
                unreachable = True
                continue
            second = bracket_verdicts(table, fref, moved, n, drift, slack)
            if "accept" in second:
                bands.add(moved)
            if second - {"accept"}:
                unreachable = True
    return bands, unreachable


def trim_code(gain, n, span):
    """icp as the controller rounds it: floor((G N + floor(span / 2)) / span)."""
    if span <= 0:
        return None
    return (gain * n + span // 2) // span


def code_candidates(table, fref, band, n, gain, slack=1.0):
    """Trim codes that counts within slack of the model's own band table
    give, each count quantised."""
    table = _band_table(table)
    f_vl, _, f_vh = table[band]
    ideal_vl = ideal_count(f_vl, BRACKET_WINDOW, fref)
    ideal_vh = ideal_count(f_vh, BRACKET_WINDOW, fref)
    codes = set()
    for count_vl in range(math.floor(ideal_vl - slack), math.ceil(ideal_vl + slack) + 1):
        for count_vh in range(math.floor(ideal_vh - slack), math.ceil(ideal_vh + slack) + 1):
            if abs(count_vl - ideal_vl) <= slack and abs(count_vh - ideal_vh) <= slack:
                code = trim_code(gain, n, count_vl - count_vh)
                if code is not None:
                    codes.add(code)
    return codes


def lock_cycle(driven, release, samples=LOCK_SAMPLES, timeout=LOCK_TIMEOUT):
    """The cycle in which STATUS first reads locked, from the lock samples
    driven each cycle (cycle: 0 clean, 1 dirty; a missing cycle counts
    dirty) and the cycle in which cal_en fell. The controller counts from
    the edge after the release, sees each sample through its two-flop
    synchroniser and shows the state one cycle later. None on a timeout."""
    for edge in range(release + samples, release + timeout):
        first = edge - samples - SAMPLE_DELAY + 1
        if not any(driven.get(cycle, 1) for cycle in range(first, edge - SAMPLE_DELAY + 1)):
            return edge + 1
    return None


def drift_ends(params, supplies, temperatures):
    """Supply and temperature at the slow and at the fast end of the ranges,
    from the signs of the corner's drift coefficients."""
    drift = params["drift"]
    supplies = sorted(supplies, reverse=drift["supply_coefficient"] < 0)
    temperatures = sorted(temperatures, reverse=drift["temp_coefficient"] < 0)
    return (supplies[0], temperatures[0]), (supplies[-1], temperatures[-1])


def unknown_bits(log):
    """X or Z bits in the reset test's log: outputs with rst_n held low and
    after its release, and reg_rdata at every register address. The log
    must be whole."""
    outputs = {"reset": {}, "released": {}}
    registers = {}
    finished = False
    for line in log.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == "output" and len(words) == 4:
            when, name, bits = words[1:]
            if when not in outputs or name not in RESET_OUTPUTS or len(bits) != RESET_OUTPUTS[name]:
                raise ValueError(f"reset log: output line not understood: {line!r}")
            outputs[when][name] = bits
        elif words[0] == "register" and len(words) == 3:
            address, bits = int(words[1]), words[2]
            if not 0 <= address < REGISTERS or len(bits) != 16:
                raise ValueError(f"reset log: register line not understood: {line!r}")
            registers[address] = bits
        elif words[0] == "done" and len(words) == 1:
            finished = True
    missing = [f"{when} {name}" for when, seen in outputs.items()
               for name in RESET_OUTPUTS if name not in seen]
    if missing or len(registers) != REGISTERS or not finished:
        raise ValueError(f"reset log is not whole: outputs missing {missing}, "
                         f"{len(registers)} of {REGISTERS} registers, finished {finished}")
    words = [bits for seen in outputs.values() for bits in seen.values()]
    for bits in words + list(registers.values()):
        if set(bits.lower()) - set("01xz"):
            raise ValueError(f"reset log: {bits!r} is no bit string")

    def unknown(bits):
        return sum(bit in "xXzZ" for bit in bits)

    return sum(unknown(bits) for bits in words), sum(unknown(bits) for bits in registers.values())


def read_records(text, cases):
    """Pass and fail of every case from the bench's records, one JSON object
    a line. A case without a record means that the simulation stopped."""
    records = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        record = json.loads(line)
        if set(record) != {"case", "passed", "notes"} or not isinstance(record["passed"], bool):
            raise ValueError(f"case record not understood: {line!r}")
        if record["case"] not in cases:
            raise ValueError(f"record of an unknown case {record['case']!r}")
        records[record["case"]] = record
    missing = [case for case in cases if case not in records]
    if missing:
        raise ValueError(f"no record of {len(missing)} cases, first {missing[0]}")
    return records
