"""Controller trim rules"""

BITS = 6
TOP = (1 << BITS) - 1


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


def tracking(code, short_at, windows):
    """The controller's tracking rule while locked, until it turns back, pins at an end or the windows run out.

    Every window at the present code, gap_short seen moves the trim down one code, and no gap_short moves it up
    one code, so a code tried up that shows gap_short is left again in the next window. The bench stops at the
    first such return ("settled"), or when the rule would move past code 0 or the top code ("pinned"). Returns
    the code, how the run ended and one record a window.
    """
    steps = []
    for window in range(windows):
        short = bool(short_at(code))
        before = code
        steps.append({"window": window, "code": before, "gap_short": int(short),
                      "next": max(code - 1, 0) if short else min(code + 1, TOP)})
        code = steps[-1]["next"]
        if len(steps) > 1 and short and not steps[-2]["gap_short"] and steps[-2]["next"] == before:
            return code, "settled", steps
        if code == before:
            return code, "pinned", steps
    return code, "windows", steps


def write_sequence(path, title, steps):
    """Write the gap_short sequence and the decisions of one search or tracking run."""
    names = list(steps[0].keys()) if steps else []
    lines = [f"# {title}", "# " + " ".join(names)]
    lines += [" ".join(str(step[name]) for name in names) for step in steps]
    path.write_text("\n".join(lines) + "\n")
