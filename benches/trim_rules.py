"""Controller trim rules"""

from pathlib import Path

BITS = 6
TOP = (1 << BITS) - 1
# clean windows held under the ceiling before one window at the detector's raised threshold
RAISE_AFTER = 16

# columns of a recorded sequence, by kind
COLUMNS = {
    "search": ("bit", "trial", "gap_short", "kept", "code"),
    "tracking": ("window", "code", "gap_short", "next"),
}


class SequenceError(ValueError):
    """A recorded sequence file that cannot be read."""


def successive_trim(short_at, bits=BITS):
    """The controller's trim search from code 0: try each bit from the top, keep it unless gap_short was seen.

    short_at(code) runs one window at that code and says whether gap_short was seen high. Returns the final
    code and one record a step.
    """
    code = 0
    steps = []
    for bit in reversed(range(bits)):
        trial = code | (1 << bit)
        short = bool(short_at(trial))
        if not short:
            code = trial
        steps.append({"bit": bit, "trial": trial, "gap_short": int(short), "kept": int(not short), "code": code})
    return code, steps


def tracking(code, short_at, windows, ceiling=None):
    """The controller's tracking rule while locked, until it holds, pins at an end or the windows run out.

    Every window at the present code, gap_short seen moves the trim down one code and makes that code the ceiling;
    no gap_short moves it up one code only while the code above lies below the ceiling, so the rule never applies
    a code that has called short. The ceiling starts at the lowest code that the search dropped, code + 1 after a
    search (pass TOP + 1 where no code is known to call short). The bench stops at the first clean window held
    under the ceiling ("settled"), or when the rule would move past code 0 or the top code ("pinned"). Returns the
    code, how the run ended and one record a window. The window at the raised threshold that follows RAISE_AFTER
    held windows (tracking_raised) comes after that stop.
    """
    if ceiling is None:
        ceiling = code + 1
    steps = []
    for window in range(windows):
        short = bool(short_at(code))
        before = code
        if short:
            ceiling = code
            code = max(code - 1, 0)
        elif code + 1 < min(ceiling, TOP + 1):
            code += 1
        steps.append({"window": window, "code": before, "gap_short": int(short), "next": code})
        if code == before:
            return code, "settled" if not short and before < TOP and before + 1 == ceiling else "pinned", steps
    return code, "windows", steps


def tracking_raised(code, short_at, raised_at, windows, ceiling=None):
    """The whole tracking rule, with the detector's raised threshold, for a given number of windows.

    short_at(code) says whether a window at the threshold saw gap_short, raised_at(code) whether a window at the
    raised threshold (one code's step and a margin higher) did. A window at the threshold moves as tracking()
    does. After RAISE_AFTER clean windows held under the ceiling, one window reads the raised threshold: clean, the
    trim moves up one code and the ceiling to the code above that; short, nothing changes. The rule therefore
    never applies a code above the ceiling that no window has cleared. raised_at None is the controller built
    without the raised threshold (RaisedGap = 0, the product): a held window then holds again. Returns the code and
    one record a window, with "raised" 1 for a window at the raised threshold.
    """
    if not 0 <= code <= TOP or windows < 0:
        raise ValueError(f"code {code} outside 0 to {TOP} or a negative window count")
    if ceiling is None:
        ceiling = code + 1
    held = 0
    raise_next = False
    steps = []
    for window in range(windows):
        before = code
        raised = raise_next
        raise_next = False
        if raised:
            short = bool(raised_at(code))
            held = 0
            if not short and code < TOP:
                code += 1
                ceiling = code + 1
        else:
            short = bool(short_at(code))
            if short:
                ceiling = code
                code = max(code - 1, 0)
                held = 0
            elif code + 1 < min(ceiling, TOP + 1):
                code += 1
                held = 0
            elif raised_at is None:
                held = 0
            elif held == RAISE_AFTER - 1:
                held = 0
                raise_next = code < TOP
            else:
                held += 1
        steps.append({"window": window, "code": before, "gap_short": int(short), "next": code, "raised": int(raised)})
    return code, steps


def write_sequence(path, title, steps):
    """Write the gap_short sequence and the decisions of one search or tracking run."""
    names = list(steps[0].keys()) if steps else []
    lines = [f"# {title}", "# " + " ".join(names)]
    lines += [" ".join(str(step[name]) for name in names) for step in steps]
    path.write_text("\n".join(lines) + "\n")


def read_sequence(path):
    """Read a recorded search or tracking sequence: its kind, its title lines and one record a row.

    Every line before the first row is a title that begins with "#", and the last of them names the columns.
    """
    path = Path(path)
    if not path.is_file():
        raise SequenceError(f"{path}: no such file")
    titles, rows = [], []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        if line.startswith("#"):
            if rows:
                raise SequenceError(f"{path}:{number}: a title after the first row")
            titles.append(line[1:].strip())
            continue
        try:
            rows.append((number, [int(word) for word in line.split()]))
        except ValueError:
            raise SequenceError(f"{path}:{number}: not a row of integers") from None

    # kind from the column names
    names = tuple(titles[-1].split()) if titles else ()
    kinds = [kind for kind, columns in COLUMNS.items() if columns == names]
    if not kinds:
        raise SequenceError(f"{path}: the last title names no known columns")
    if not rows:
        raise SequenceError(f"{path}: no rows")

    # each row in range
    records = []
    for index, (number, values) in enumerate(rows):
        if len(values) != len(names):
            raise SequenceError(f"{path}:{number}: {len(values)} values for {len(names)} columns")
        record = dict(zip(names, values))
        codes = [record[name] for name in ("trial", "code", "next") if name in record]
        flags = [record[name] for name in ("gap_short", "kept") if name in record]
        if any(not 0 <= code <= TOP for code in codes) or any(flag not in (0, 1) for flag in flags):
            raise SequenceError(f"{path}:{number}: a code outside 0 to {TOP} or a flag other than 0 or 1")
        if record.get("bit", 0) not in range(BITS) or record.get("window", index) != index:
            raise SequenceError(f"{path}:{number}: a bit outside 0 to {BITS - 1} or a window out of order")
        records.append(record)

    # The replay answers gap_short by the code applied, so a code must show it one way only.
    seen = {}
    for record in records:
        code = record.get("trial", record["code"])
        if seen.setdefault(code, record["gap_short"]) != record["gap_short"]:
            raise SequenceError(f"{path}: code {code} shows gap_short both ways")
    return kinds[0], titles[:-1], records
