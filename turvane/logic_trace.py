"""Change dumps of the logic: reading one scope of a VCD, finding a quiet start in LOCKED, and writing a short case."""

import re
from dataclasses import dataclass, field

LOCKED = 4
_SCALE = {"s": 1.0, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}


class TraceError(ValueError):
    """A change dump that can't be read or holds no usable window."""


@dataclass
class Signal:
    width: int
    changes: list = field(default_factory=list)

    def at(self, time):
        """Value at time (None when unknown or before the first change)."""
        value = None
        for stamp, level in self.changes:
            if stamp > time:
                break
            value = level
        return value

    def edges(self, rising=True):
        """Times at which a one-bit signal goes to 1 (rising) or to 0."""
        wanted = 1 if rising else 0
        return [stamp for (stamp, level), (_, before) in zip(self.changes[1:], self.changes[:-1])
                if level == wanted and before == 1 - wanted]


def read(text, scope):
    """{name relative to scope: Signal} for every variable at or below the dotted scope of a VCD."""
    match = re.search(r"\$timescale\s+(\d+)\s*(\w+)\s+\$end", text)
    if not match or match[2] not in _SCALE:
        raise TraceError("no readable $timescale")
    scale = int(match[1]) * _SCALE[match[2]]
    head, separator, body = text.partition("$enddefinitions")
    if not separator:
        raise TraceError("the dump has no $enddefinitions")

    # declarations
    path, codes, signals = [], {}, {}
    prefix = scope.split(".")
    for words in (line.split() for line in head.splitlines()):
        if words[:2] == ["$scope", "module"] and len(words) >= 3:
            path.append(words[2])
        elif words[:1] == ["$upscope"]:
            if not path:
                raise TraceError("$upscope without $scope")
            path.pop()
        elif words[:1] == ["$var"]:
            if len(words) < 6:
                raise TraceError(f"unreadable declaration {' '.join(words)}")
            if path[:len(prefix)] != prefix:
                continue
            name = ".".join(path[len(prefix):] + [words[4]])
            signals[name] = Signal(int(words[2]))
            codes.setdefault(words[3], []).append(name)
    if not signals:
        raise TraceError(f"the dump declares no variable under {scope}")

    # changes
    time = 0.0
    words = iter(body.split("$end", 1)[-1].split())
    for word in words:
        if word[0] == "#":
            try:
                time = int(word[1:]) * scale
            except ValueError as error:
                raise TraceError(f"bad time stamp {word}") from error
            continue
        if word[0] in "bB":
            bits, code = word[1:], next(words, None)
            if code is None:
                raise TraceError(f"vector change {word} has no code")
        elif word[0] in "01xzXZ" and len(word) > 1:
            bits, code = word[0], word[1:]
        elif word[0] == "$":
            continue
        elif word[0] in "rR":
            next(words, None)
            continue
        else:
            raise TraceError(f"unreadable word {word!r}")
        if code not in codes:
            continue
        value = None if re.search(r"[xzXZ]", bits) else int(bits, 2)
        for name in codes[code]:
            changes = signals[name].changes
            if changes and changes[-1][0] == time:
                changes[-1] = (time, value)
            elif not changes or changes[-1][1] != value:
                changes.append((time, value))
    return signals


def duration(text):
    """Time of the last stamp of a VCD, in seconds."""
    match = re.search(r"\$timescale\s+(\d+)\s*(\w+)\s+\$end", text)
    stamps = re.findall(r"^#(\d+)\s*$", text, re.M)
    if not match or match[2] not in _SCALE or not stamps:
        raise TraceError("the dump has no readable timescale or time stamp")
    return int(stamps[-1]) * int(match[1]) * _SCALE[match[2]]


def _need(signals, *names):
    missing = [name for name in names if name not in signals]
    if missing:
        raise TraceError(f"the dump lacks {', '.join(missing)}")


def locked_since(signals, state="u_control.state"):
    """Time from which the logic stays in LOCKED to the end of the dump."""
    _need(signals, state)
    changes = signals[state].changes
    if not changes or changes[-1][1] != LOCKED:
        raise TraceError("the logic does not end in LOCKED")
    index = len(changes) - 1
    while index > 0 and changes[index - 1][1] == LOCKED:
        index -= 1
    return changes[index][0]


def quiet_start(signals, after, clear, clocks=("clk_log", "ref_clk")):
    """Middle of the first stretch after 'after', at least twice clear long, in which every clock is low."""
    _need(signals, *clocks)
    edges = sorted(stamp for name in clocks for stamp, _ in signals[name].changes)
    for begin, end in zip(edges[:-1], edges[1:]):
        middle = (begin + end) / 2
        if middle > after and end - begin >= 2 * clear and all(signals[name].at(middle) == 0 for name in clocks):
            return middle
    raise TraceError(f"no stretch with every clock low after {after:g} s")


def steady(signals, name, start, stop):
    """The one value that a signal holds from start to stop; an error if it changes or is unknown."""
    _need(signals, name)
    value = signals[name].at(start)
    if value is None or any(start < stamp <= stop for stamp, _ in signals[name].changes):
        raise TraceError(f"{name} does not hold one value from {start:g} to {stop:g} s")
    return value


def write(signals, start, stop, recorded, comment):
    """A VCD of scope tvn_logic in ps from start: every signal's value at start, and the changes of the recorded
    signals up to stop."""
    _need(signals, *recorded)
    names = sorted(signals)
    unknown = [name for name in names if signals[name].at(start) is None]
    if unknown:
        raise TraceError(f"unknown at the start: {', '.join(unknown[:5])}")
    codes = {name: _code(index) for index, name in enumerate(names)}
    lines = [f"$comment {comment} $end", "$timescale 1ps $end", "$scope module tvn_logic $end"]
    lines += [f"$var wire {signals[name].width} {codes[name]} {name} $end" for name in names]
    lines += ["$upscope $end", "$enddefinitions $end", "#0", "$dumpvars"]
    lines += [_value(signals[name], signals[name].at(start), codes[name]) for name in names]
    lines.append("$end")
    events = sorted((round((stamp - start) * 1e12), name, value) for name in recorded
                    for stamp, value in signals[name].changes if start < stamp <= stop)
    if any(value is None for _, _, value in events):
        raise TraceError("a recorded signal goes unknown in the window")
    last = 0
    for stamp, name, value in events:
        if stamp != last:
            lines.append(f"#{stamp}")
            last = stamp
        lines.append(_value(signals[name], value, codes[name]))
    lines.append(f"#{round((stop - start) * 1e12)}")
    return "\n".join(lines) + "\n"


def _code(index):
    characters = [chr(33 + index % 94)]
    index //= 94
    while index:
        characters.append(chr(33 + index % 94))
        index //= 94
    return "".join(characters)


def _value(signal, value, code):
    if signal.width == 1:
        return f"{value}{code}"
    return f"b{value:0{signal.width}b} {code}"


def bit(signals, name, index=0):
    """Value at the start (time 0) of one bit of a signal of a written case."""
    _need(signals, name)
    value = signals[name].at(0.0)
    if value is None:
        raise TraceError(f"{name} is unknown at the start")
    if not 0 <= index < signals[name].width:
        raise TraceError(f"{name} has no bit {index}")
    return (value >> index) & 1
