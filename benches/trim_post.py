# ----------------------------------------------------------------------------
# trim_post.py
# Bridge residual at the kept trim code
# ----------------------------------------------------------------------------

import os
import sys

sys.path.insert(0, os.getcwd())

from model.trim import CODES, bridge_dnl_lsb, choose_code, parse_steps  # noqa: E402


def main():
    log = os.path.join(os.environ["SIGNOFF_DIR"], "run.log")
    with open(log) as handle:
        steps = parse_steps(handle.read().splitlines())
    if len(steps) != CODES:
        sys.exit(f"trim_post: {len(steps)} of {CODES} trim codes in {log}")

    dnl = {code: bridge_dnl_lsb(*steps[code]) for code in range(CODES)}
    code, residual = choose_code(dnl)

    print(f"trim_code = {code}")
    print(f"residual_lsb = {abs(residual):.4f}")
    print(f"dnl_code0_lsb = {dnl[0]:.4f}")
    print(f"dnl_code15_lsb = {dnl[CODES - 1]:.4f}")


if __name__ == "__main__":
    main()
