# ----------------------------------------------------------------------------
# vcd_window.py
# Cuts a time window out of a VCD
# ----------------------------------------------------------------------------
"""python3 flow/vcd_window.py RECORD WINDOW START_PS END_PS

OpenROAD's read_vcd averages over the whole file, from the time before its
$dumpvars to its last time, and has no window of its own. This script
writes WINDOW with RECORD's header, every variable's value at START_PS as
the initial values, the changes after START_PS up to and with END_PS, and
END_PS as its last time. A change at START_PS belongs to the time before
the window, so a window of whole clock periods holds each edge once.
RECORD must be in ps, as Icarus writes it for a 1 ps precision."""

import sys


class WindowError(Exception):
    pass


def cut(text, start, end):
    """The window's VCD text from a record's text."""
    if not 0 <= start < end:
        raise WindowError(f"window {start} to {end} ps is empty")

    # Header
    marker = "$enddefinitions"
    head_end = text.find(marker)
    if head_end < 0:
        raise WindowError(f"no {marker}")
    head_end = text.index("$end", head_end + len(marker)) + len("$end")
    header = text[:head_end]
    timescale = header.split("$timescale", 1)[-1].split("$end", 1)[0].split()
    if "".join(timescale) != "1ps":
        raise WindowError(f"timescale {' '.join(timescale)}, not 1 ps")

    # Values up to the start, changes in the window
    # Vector and real values carry their identifier as the next token;
    # comments, such as Icarus's before its parameter values, are skipped.
    values = {}
    changes = []
    time = 0
    last_time = None
    window_time = start
    tokens = iter(text[head_end:].split())
    for token in tokens:
        if token[0] == "#":
            time = int(token[1:])
            last_time = time
            if time > end:
                break
            if time > start:
                changes.append(token)
                window_time = time
        elif token == "$comment":
            while next(tokens) != "$end":
                pass
        elif token[0] == "$":
            continue
        else:
            if token[0] in "bBrR":
                identifier = next(tokens)
                change = f"{token} {identifier}"
            else:
                identifier = token[1:]
                change = token
            if time <= start:
                values[identifier] = change
            else:
                changes.append(change)
    if last_time is None or last_time < end:
        raise WindowError(f"the record ends at {last_time} ps, before the window's end at {end} ps")
    if not values:
        raise WindowError(f"no values at {start} ps")

    lines = [header, f"#{start}", "$dumpvars", *values.values(), "$end", *changes]
    if window_time != end:
        lines.append(f"#{end}")
    return "\n".join(lines) + "\n"


def main():
    if len(sys.argv) != 5:
        sys.exit("usage: vcd_window.py RECORD WINDOW START_PS END_PS")
    record, window = sys.argv[1], sys.argv[2]
    try:
        with open(record) as file:
            text = cut(file.read(), int(sys.argv[3]), int(sys.argv[4]))
    except (OSError, ValueError, WindowError) as error:
        sys.exit(f"vcd_window: {record}: {error}")
    with open(window, "w") as file:
        file.write(text)


if __name__ == "__main__":
    main()
