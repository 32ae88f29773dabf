"""Value changes of the digital nodes that ngspice's eprvcd writes."""

import re


class VcdError(ValueError):
    """A change dump that can't be read."""


_SCALE = {"s": 1.0, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}


def read(text):
    """{name: [(seconds, value string), ...]} for every variable in the dump."""
    match = re.search(r"\$timescale\s+(\d+)\s*(\w+)\s+\$end", text)
    if not match or match[2] not in _SCALE:
        raise VcdError("no readable $timescale")
    scale = int(match[1]) * _SCALE[match[2]]
    names = {}
    for code, name in re.findall(r"\$var\s+\w+\s+\d+\s+(\S+)\s+(\S+)(?:\s+\[[^\]]*\])?\s+\$end", text):
        names[code] = name
    if not names:
        raise VcdError("the dump declares no variable")
    body = text.split("$enddefinitions", 1)
    if len(body) != 2:
        raise VcdError("the dump has no $enddefinitions")
    changes = {name: [] for name in names.values()}
    time = 0.0
    for word in body[1].split("$end", 1)[-1].split():
        if word.startswith("#"):
            try:
                time = int(word[1:]) * scale
            except ValueError as error:
                raise VcdError(f"bad time stamp {word}") from error
        elif word.startswith("$"):
            continue
        elif word[0] in "01xzXZ" and len(word) > 1:
            code = word[1:]
            if code not in names:
                raise VcdError(f"change of an undeclared variable {code}")
            changes[names[code]].append((time, word[0]))
        else:
            raise VcdError(f"unreadable word {word!r}")
    return changes


def bus(changes, names, at_least=0.0):
    """Times and integer values of the bus whose bits are names (most significant first), one entry per change."""
    missing = [name for name in names if name not in changes]
    if missing:
        raise VcdError(f"the dump lacks {', '.join(missing)}")
    events = sorted({time for name in names for time, _ in changes[name] if time >= at_least})
    values, history = [], []
    for time in events:
        word = 0
        for name in names:
            levels = [level for stamp, level in changes[name] if stamp <= time]
            if not levels or levels[-1] not in "01":
                raise VcdError(f"{name} is unknown at {time:g} s")
            word = word * 2 + int(levels[-1])
        if not values or values[-1] != word:
            history.append(time)
            values.append(word)
    return history, values
