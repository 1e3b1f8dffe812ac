# ----------------------------------------------------------------------------
# trim_run.py
# Bridge residual at the kept trim code
# ----------------------------------------------------------------------------
"""Runs benches/trim.sp once for each of the 16 trim codes, each in its own
folder with the sample's header, and keeps the code with the least bridge
DNL by the product's trim procedure (model/trim.py).

Every run of a sample includes the same header, whose seed fixes the
mismatch, and the trim code changes no device, so all 16 runs see the same
instance. A run that stops with "timestep too small" reruns through the
whole-converter fallbacks (benches/converter.py), alone.
"""

import os
import sys

sys.path.insert(0, os.getcwd())

from benches import converter  # noqa: E402
from model.trim import CODES, bridge_dnl_lsb, choose_code, parse_steps  # noqa: E402

DECK = "benches/trim.sp"
CODE_LINE = ".param trimcode=8"


def write_decks(text):
    """One folder and deck for each trim code."""
    if CODE_LINE not in text:
        raise converter.RunError(f"{DECK}: no line '{CODE_LINE}' to set the trim code")
    title, body = text.split("\n", 1)
    folders = []
    for code in range(CODES):
        folder = os.path.join(os.environ["SIGNOFF_DIR"], f"code{code:02d}")
        os.makedirs(folder, exist_ok=True)
        with open(os.path.join(folder, "segment.sp"), "w") as handle:
            handle.write(f"{title}, trim code {code}\n"
                         f".include {os.environ['SIGNOFF_HEADER']}\n"
                         f".include {os.environ['SIGNOFF_NETLIST']}\n"
                         + body.replace(CODE_LINE, f".param trimcode={code}", 1))
        folders.append(folder)
    return folders


def steps_line(code, log):
    """The run's 'bridge_steps MSB LSB' line as 'trim_step CODE MSB LSB'."""
    lines = [line for line in log.splitlines() if line.startswith("bridge_steps")]
    if len(lines) != 1:
        raise converter.RunError(f"trim code {code}: {len(lines)} bridge_steps lines")
    return f"trim_step {code} " + lines[0].split(None, 1)[1]


def main():
    converter.check_supplies(os.environ["SIGNOFF_HEADER"])
    with open(DECK) as handle:
        folders = write_decks(handle.read())
    logs = converter.run_all(folders)
    lines = [steps_line(code, log) for code, log in enumerate(logs)]
    steps = parse_steps(lines)

    dnl = {code: bridge_dnl_lsb(*steps[code]) for code in range(CODES)}
    code, residual = choose_code(dnl)

    print(f"trim_code = {code}")
    print(f"residual_lsb = {abs(residual):.4f}")
    print(f"dnl_code0_lsb = {dnl[0]:.4f}")
    print(f"dnl_code15_lsb = {dnl[CODES - 1]:.4f}")
    print(f"fallback_runs = {converter.fallbacks(logs)}")
    print(f"cpu_s = {converter.children_cpu_s():.1f}")
    print("\n".join(lines))


if __name__ == "__main__":
    main()
