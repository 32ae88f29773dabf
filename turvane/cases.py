"""Event times from the case lines that the logic bench prints."""

import re

# A time for a case that never reached its event: beyond every row's limit and every case's own wait.
NEVER_US = 1000.0

_CASE = re.compile(r"^(?P<name>\S+)\s+(?P<verdict>pass|MISS)\s\s(?P<key>.*)$")
_MISS = re.compile(r"^ {30,}(?P<text>\S.*)$")
_COUNT = re.compile(r"^logic\.(?P<name>cases|failures) = (?P<value>\d+)$")

# the logic bench's key text for each event, with its time in us
EVENTS = {
    "cold start": ("lock", re.compile(r"^lock (?P<us>-?\d+(?:\.\d+)?) us \(")),
    "harmonic flag": ("flag", re.compile(r"\bflag (?P<us>-?\d+(?:\.\d+)?) us after ACQUIRE\b")),
    "loss flag": ("flag", re.compile(r"^flag (?P<us>-?\d+(?:\.\d+)?) us after the first missing edge\b")),
}


class CaseError(ValueError):
    """A logic bench log that does not give the figure asked for."""


class Case:
    def __init__(self, name, verdict, key):
        self.name = name
        self.passed = verdict == "pass"
        self.key = key
        self.misses = []


def read_log(text):
    """{name: Case} and the counts (cases, failures) from a logic bench log.

    Every case line must be followed by its MISS lines only, and the log must end with both counts, which must
    agree with the case lines."""
    cases, counts, last = {}, {}, None
    for line in text.splitlines():
        found = _CASE.match(line)
        if found:
            if found["name"] in cases:
                raise CaseError(f"case {found['name']} appears twice")
            last = cases[found["name"]] = Case(found["name"], found["verdict"], found["key"])
            continue
        found = _MISS.match(line)
        if found and last is not None and not line.startswith("logic."):
            last.misses.append(found["text"])
            continue
        found = _COUNT.match(line)
        if found:
            counts[found["name"]] = int(found["value"])
    if set(counts) != {"cases", "failures"}:
        raise CaseError("the log lacks logic.cases or logic.failures")
    failed = sum(not case.passed for case in cases.values())
    if counts["cases"] != len(cases) or counts["failures"] != failed:
        raise CaseError(f"the log counts {counts['cases']} cases and {counts['failures']} failures, but holds "
                        f"{len(cases)} case lines with {failed} misses")
    for case in cases.values():
        if not case.passed and not case.misses:
            raise CaseError(f"case {case.name} missed without a reason under it")
    return cases, counts


def event_us(case, event):
    """Time of a case's event (us), or None when the case never reached it (the bench prints a negative time)."""
    _, pattern = EVENTS[event]
    found = pattern.search(case.key)
    if not found:
        raise CaseError(f"case {case.name} prints no {event} time: {case.key!r}")
    value = float(found["us"])
    return None if value < 0 else value


def worst_us(cases, names, event, whole=False):
    """The latest event time (us) over the named cases, with a note for each case that missed or never got there.

    A case that never reached its event counts as NEVER_US, so the figure fails its row. With whole, so does a
    case that missed any of its checks: a lock that slips or lands off the zero-error code is no lock."""
    notes, times = [], []
    for name in names:
        if name not in cases:
            raise CaseError(f"case {name} is missing from the log")
        case = cases[name]
        value = event_us(case, event)
        if value is None or (whole and not case.passed):
            notes.append(f"{name} did not reach its {event}, counted as {NEVER_US:g} us: {'; '.join(case.misses)}")
            value = NEVER_US
        elif not case.passed:
            notes.append(f"{name} missed: {'; '.join(case.misses)}")
        times.append(value)
    return max(times), notes
