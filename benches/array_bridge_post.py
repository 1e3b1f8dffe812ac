# ----------------------------------------------------------------------------
# array_bridge_post.py
# Bridge DNL and extracted loads of the drawn array
# ----------------------------------------------------------------------------
"""Figures of the array bench for re-centring Ca.

The DNL at trim codes 7 and 8 comes from the bench's steps through the
trim procedure's own formula. The balance code is where the line through
them crosses zero. The capacitances are the extracted wiring of the array,
summed per node from the netlist that the run simulated: the devices
(cap_cmim) are left out, so only wiring, shield and substrate remain.
"""

import os
import re
import sys

sys.path.insert(0, os.getcwd())

from model.trim import bridge_dnl_lsb, parse_steps  # noqa: E402

CODES = (7, 8)
TARGET_CODE = 7.5

UNITS = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "": 1.0}


def spice_value(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([afpn]?)", text.strip().lower())
    if not match:
        raise ValueError(f"unreadable capacitance '{text}'")
    return float(match.group(1)) * UNITS[match.group(2)]


def array_capacitors(path):
    """Wiring capacitors (name, node, node, farad) of the cdac_array subcircuit."""
    with open(path) as handle:
        text = handle.read().replace("\n+", " ")
    inside = False
    capacitors = []
    for line in text.splitlines():
        fields = line.split()
        if not fields:
            continue
        word = fields[0].lower()
        if word == ".subckt" and len(fields) > 1 and fields[1].lower() == "cdac_array":
            inside = True
        elif word == ".ends" and inside:
            break
        elif inside and word.startswith("c") and len(fields) >= 4:
            capacitors.append((fields[0], fields[1], fields[2], spice_value(fields[3])))
    if not capacitors:
        sys.exit(f"array_bridge_post: no wiring capacitor of cdac_array in {path}")
    return capacitors


def between(capacitors, node, others):
    """Sum of the capacitors from node to any of others, in fF."""
    total = 0.0
    for _, first, second, value in capacitors:
        pair = {first.upper(), second.upper()}
        if node in pair and (pair - {node}) & others:
            total += value
    return total * 1e15


def main():
    run = os.environ["SIGNOFF_DIR"]
    with open(os.path.join(run, "run.log")) as handle:
        steps = parse_steps(handle.read().splitlines())
    missing = [code for code in CODES if code not in steps]
    if missing:
        sys.exit(f"array_bridge_post: trim codes {missing} missing from the run")

    dnl = {code: bridge_dnl_lsb(*steps[code]) for code in CODES}
    slope = dnl[8] - dnl[7]
    balance = 7 - dnl[7] / slope

    print(f"dnl_code8_abs_lsb = {abs(dnl[8]):.4f}")
    print(f"dnl_code8_lsb = {dnl[8]:.4f}")
    print(f"dnl_code7_lsb = {dnl[7]:.4f}")
    print(f"dnl_per_code_lsb = {slope:.4f}")
    print(f"balance_code = {balance:.3f}")
    print(f"balance_from_target_codes = {balance - TARGET_CODE:.3f}")

    # Extracted loads, per side
    capacitors = array_capacitors(os.path.join(run, "cells.spice"))
    ground = {"VSSA", "UNTIED_SUBSTRATE", "0"}
    for side in ("P", "N"):
        other = "N" if side == "P" else "P"
        top, vl = f"TOP{side}", f"VL{side}"
        print(f"top{side.lower()}_ground_ff = {between(capacitors, top, ground):.3f}")
        print(f"top{side.lower()}_to_top{other.lower()}_ff = {between(capacitors, top, {'TOP' + other}):.3f}")
        print(f"top{side.lower()}_to_vl{side.lower()}_ff = {between(capacitors, top, {vl}):.3f}")
        print(f"top{side.lower()}_to_vl{other.lower()}_ff = {between(capacitors, top, {'VL' + other}):.3f}")
        print(f"vl{side.lower()}_ground_ff = {between(capacitors, vl, ground):.3f}")
        print(f"vl{side.lower()}_to_vl{other.lower()}_ff = {between(capacitors, vl, {'VL' + other}):.3f}")


if __name__ == "__main__":
    main()
