"""The fine-step term: the recorded code sequences in LOCKED (make finestep) and the phase that they move."""

from pathlib import Path

import numpy as np

from turvane import jitter

CASES = ("constant", "drift")
EVENTS = ("start", "change", "end")
COLUMNS = "case event time_us coarse fine trim"
# the record must cover the length it claims, to one clk_log cycle and its printing
LENGTH_TOLERANCE_US = 0.1


class RecordError(ValueError):
    pass


def crossing_slope(time, difference):
    """Median magnitude of the slope (V/s) of a differential signal at its zero crossings."""
    time = np.asarray(time, dtype=float)
    difference = np.asarray(difference, dtype=float)
    if time.shape != difference.shape or time.size < 3 or not np.all(np.isfinite(difference)):
        raise RecordError("a differential waveform needs matching finite time and value columns")
    sign = np.signbit(difference)
    places = np.nonzero(sign[1:] != sign[:-1])[0]
    if places.size < 2:
        raise RecordError("the differential waveform crosses zero fewer than twice")
    slopes = np.abs(np.diff(difference)[places] / np.diff(time)[places])
    return float(np.median(slopes))


def integrated_noise(frequencies, density, integration):
    """rms (V) of a one-sided input noise density (V/rtHz) seen through an integration of the given length,
    whose power response is sinc^2(f T)."""
    frequencies = np.asarray(frequencies, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequencies.shape != density.shape or frequencies.size < 2:
        raise RecordError("a noise spectrum needs matching frequency and density columns")
    if not (np.all(np.isfinite(density)) and np.all(density >= 0) and np.all(np.diff(frequencies) > 0)):
        raise RecordError("a noise spectrum with a bad density or a frequency that does not rise")
    if not integration > 0 or frequencies[-1] * integration < 10:
        raise RecordError(f"the sweep must reach well past 1/T for an integration of {integration} s")
    response = np.sinc(frequencies * integration) ** 2
    return float(np.sqrt(np.trapezoid(density ** 2 * response, frequencies)))


def parse_bench(text, span_us):
    """{'start': (coarse, fine, trim), 'changes': [(time_us, coarse, fine, trim)], 'end': ..., 'length_us',
    'outside_locked'} from the logic bench's +finestep_us output."""
    start, end, changes, outside = None, None, [], None
    for line in text.splitlines():
        words = line.split()
        if not words or not words[0].startswith("finestep."):
            continue
        kind = words[0][len("finestep."):]
        if kind == "error":
            raise RecordError(f"the fine-step run failed: {' '.join(words[1:])}")
        if kind in ("start", "change", "end"):
            try:
                moment, coarse, fine, trim = float(words[1]), int(words[2]), int(words[3]), int(words[4])
            except (IndexError, ValueError) as error:
                raise RecordError(f"an unreadable line: {line!r}") from error
            if kind == "start":
                start = (coarse, fine, trim)
            elif kind == "change":
                changes.append((moment, coarse, fine, trim))
            else:
                end = (moment, coarse, fine, trim)
        elif kind == "outside_locked_cycles":
            outside = int(words[2])
    if start is None or end is None or outside is None:
        raise RecordError("the fine-step run printed no start, end or lock count")
    if end[0] < span_us - LENGTH_TOLERANCE_US:
        raise RecordError(f"the fine-step run ended after {end[0]} of {span_us} us")
    return {"start": start, "changes": changes, "end": end, "length_us": end[0], "outside_locked": outside}


def format_record(header, sequences, span_us):
    """The text of doc/finestep_<corner>.txt."""
    lines = [f"# {line}" for line in header]
    lines += [f"# outside_locked_cycles {name} {sequence['outside_locked']}" for name, sequence in sequences.items()]
    lines.append(COLUMNS)
    for name, sequence in sequences.items():
        lines.append(f"{name} start 0.000000 {' '.join(str(value) for value in sequence['start'])}")
        for moment, coarse, fine, trim in sequence["changes"]:
            lines.append(f"{name} change {moment:.6f} {coarse} {fine} {trim}")
        moment, coarse, fine, trim = sequence["end"]
        lines.append(f"{name} end {moment:.6f} {coarse} {fine} {trim}")
    return "\n".join(lines) + "\n"


def read_record(path):
    """{case: {'start': (coarse, fine), 'changes': [(time_s, coarse, fine)], 'length_s'}} of a recorded file;
    a missing file, an unreadable row or an incomplete case fails."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"no recorded fine-step sequence {path}")
    found = {}
    header_seen = False
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        if not header_seen:
            if line.split() != COLUMNS.split():
                raise RecordError(f"{path}:{number}: expected the column line '{COLUMNS}'")
            header_seen = True
            continue
        words = line.split()
        try:
            name, event = words[0], words[1]
            moment, coarse, fine = float(words[2]) * 1e-6, int(words[3]), int(words[4])
            int(words[5])
        except (IndexError, ValueError) as error:
            raise RecordError(f"{path}:{number}: unreadable row {line!r}") from error
        if len(words) != 6 or name not in CASES or event not in EVENTS or not np.isfinite(moment):
            raise RecordError(f"{path}:{number}: unreadable row {line!r}")
        case = found.setdefault(name, {"start": None, "changes": [], "length_s": None})
        if case["length_s"] is not None:
            raise RecordError(f"{path}:{number}: a row after the end of case {name}")
        if event == "start":
            if case["start"] is not None or moment != 0.0:
                raise RecordError(f"{path}:{number}: a second or late start of case {name}")
            case["start"] = (coarse, fine)
            continue
        if case["start"] is None:
            raise RecordError(f"{path}:{number}: case {name} has no start")
        last = case["changes"][-1][0] if case["changes"] else 0.0
        if moment < last:
            raise RecordError(f"{path}:{number}: time runs backwards in case {name}")
        if event == "change":
            case["changes"].append((moment, coarse, fine))
        else:
            if moment <= 0:
                raise RecordError(f"{path}:{number}: case {name} ends at {moment} s")
            case["length_s"] = moment
    missing = [name for name in CASES if name not in found or found[name]["length_s"] is None]
    if not header_seen or missing:
        raise RecordError(f"{path} lacks the column line or the whole of case {', '.join(missing) or '?'}")
    return found


def phase_steps(case, frequency_of, seconds_per_hz):
    """Times (s) and sizes (s) of the phase steps of one recorded case. frequency_of(coarse, fine) gives a
    code's frequency, and seconds_per_hz turns a frequency step into the phase that it moves in lock."""
    previous = frequency_of(*case["start"])
    times, sizes = [], []
    for moment, coarse, fine in case["changes"]:
        now = frequency_of(coarse, fine)
        times.append(moment)
        sizes.append((now - previous) * seconds_per_hz)
        previous = now
    return np.array(times), np.array(sizes)


def fine_step_term(record, frequency_of, seconds_per_hz):
    """{case: band rms (s)} of each recorded case, and the larger of them."""
    terms = {}
    for name in CASES:
        times, sizes = phase_steps(record[name], frequency_of, seconds_per_hz)
        terms[name] = jitter.step_sequence(times, sizes, record[name]["length_s"])
    return terms, max(terms.values())
