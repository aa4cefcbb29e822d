"""Threshold mismatch of the kit's transistors, drawn from named seeds."""

import math
import random
import re

SIGMA_ONE_FIN_V = 0.010


class MismatchError(Exception):
    pass


def mismatched(text, subckt, seed, suffix, sigma=SIGMA_ONE_FIN_V):
    """One subcircuit of text, renamed with suffix, with a threshold offset on every kit transistor.

    The offset is drawn from a normal distribution of sigma / sqrt(nfin) seeded by the seed name and the
    subcircuit, so a seed gives the same devices on every run and every host."""
    match = re.search(rf"^\.subckt {subckt}\b.*?^\.ends[^\n]*$", text, flags=re.M | re.S)
    if not match:
        raise MismatchError(f"no subcircuit {subckt} in the cells")
    draw = random.Random(f"{seed}/{subckt}")
    lines = []
    for line in match[0].splitlines():
        if line.startswith("N"):
            fins = re.search(r"\bnfin=(\d+)", line)
            if not fins or "delvtrand" in line:
                raise MismatchError(f"cannot place a threshold offset on: {line}")
            body, _, comment = line.partition("$")
            offset = draw.gauss(0.0, sigma / math.sqrt(int(fins[1])))
            line = f"{body.rstrip()} delvtrand={offset:.4e}" + (f" ${comment}" if comment else "")
        lines.append(line)
    block = "\n".join(lines)
    return re.sub(rf"^(\.subckt|\.ends) {subckt}\b", rf"\g<1> {subckt}{suffix}", block, flags=re.M)


def devices(text, subckt, sigma=SIGMA_ONE_FIN_V):
    """Each kit transistor of one subcircuit of text, in order, with its threshold sigma."""
    match = re.search(rf"^\.subckt {subckt}\b.*?^\.ends[^\n]*$", text, flags=re.M | re.S)
    if not match:
        raise MismatchError(f"no subcircuit {subckt} in the cells")
    found = []
    for line in match[0].splitlines():
        if line.startswith("N"):
            fins = re.search(r"\bnfin=(\d+)", line)
            if not fins:
                raise MismatchError(f"no fin count on: {line}")
            found.append((line.split()[0], sigma / math.sqrt(int(fins[1]))))
    if not found:
        raise MismatchError(f"no transistors in {subckt}")
    return found


def shifted(text, subckt, device, offset, suffix):
    """One subcircuit of text, renamed with suffix, with a threshold offset on one transistor only."""
    match = re.search(rf"^\.subckt {subckt}\b.*?^\.ends[^\n]*$", text, flags=re.M | re.S)
    if not match:
        raise MismatchError(f"no subcircuit {subckt} in the cells")
    lines, hits = [], 0
    for line in match[0].splitlines():
        if line.split()[:1] == [device]:
            if "delvtrand" in line:
                raise MismatchError(f"cannot place a threshold offset on: {line}")
            body, _, comment = line.partition("$")
            line = f"{body.rstrip()} delvtrand={offset:.4e}" + (f" ${comment}" if comment else "")
            hits += 1
        lines.append(line)
    if hits != 1:
        raise MismatchError(f"{hits} transistors named {device} in {subckt}")
    block = "\n".join(lines)
    return re.sub(rf"^(\.subckt|\.ends) {subckt}\b", rf"\g<1> {subckt}{suffix}", block, flags=re.M)
