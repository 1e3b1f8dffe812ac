# ----------------------------------------------------------------------------
# codes.py
# Reading and writing converter code files
# ----------------------------------------------------------------------------
"""A code file holds one decimal output code a line.

Lines that start with '#' are comments. The first comment line names the
record, for example '# codes 64', and gives the number of codes that follow,
so that a truncated file is caught.
"""

import os

BITS = 10
FULL_CODE = 2 ** BITS - 1


class CodeFileError(ValueError):
    """A code file is missing, truncated or garbled."""


def write_codes(path, codes, note=""):
    with open(path, "w") as handle:
        handle.write(f"# codes {len(codes)}\n")
        if note:
            handle.write(f"# {note}\n")
        for code in codes:
            handle.write(f"{int(code)}\n")


def read_codes(path):
    if not os.path.isfile(path):
        raise CodeFileError(f"{path}: no such code file")
    with open(path) as handle:
        lines = handle.read().splitlines()
    if not lines or not lines[0].startswith("# codes "):
        raise CodeFileError(f"{path}: first line is not '# codes N'")
    try:
        expected = int(lines[0].split()[2])
    except (IndexError, ValueError):
        raise CodeFileError(f"{path}: bad count in '{lines[0]}'") from None

    codes = []
    for number, line in enumerate(lines[1:], start=2):
        text = line.strip()
        if text.startswith("#"):
            continue
        if not text.isdigit():
            raise CodeFileError(f"{path}:{number}: '{line}' is not a code")
        code = int(text)
        if code > FULL_CODE:
            raise CodeFileError(f"{path}:{number}: code {code} exceeds {FULL_CODE}")
        codes.append(code)

    if len(codes) != expected:
        raise CodeFileError(f"{path}: {len(codes)} codes where the header gives {expected}")
    return codes
