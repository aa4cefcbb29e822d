"""Behavioural pieces for the stand-ins that the deck tests put in place of a transistor block."""


def sense(name, node, out, threshold="v(vdd)/2", width=0.01):
    """A 0 to 1 copy of node, switched where it crosses threshold."""
    return f"b{name} {out} vss v = 0.5+0.5*tanh((v({node})-({threshold}))/{width:g})\n"


def delay(name, source, out, rise, fall):
    """A 0 to 1 copy of the 0 to 1 node source, its rising edge rise and its falling edge fall seconds later.

    Two matched lines in a row hold both delays, and the later rising or falling edge is kept by taking the
    smaller or larger of the two taps."""
    first, second = sorted((rise, fall))
    lines = [f"r{name}in {source} {name}0 50", f"t{name}1 {name}0 vss {name}1 vss z0=50 td={first:.6g}"]
    if second > first:
        lines += [f"t{name}2 {name}1 vss {name}2 vss z0=50 td={second - first:.6g}", f"r{name}end {name}2 vss 50",
                  f"b{name} {out} vss v = 2*{'max' if rise < fall else 'min'}(v({name}1), v({name}2))"]
    else:
        lines += [f"r{name}end {name}1 vss 50", f"b{name} {out} vss v = 2*v({name}1)"]
    return "\n".join(lines) + "\n"


def settle(name, source, out, tau):
    """The 0 to 1 node source through one pole of time constant tau, which puts its 10 to 90% edge at
    ln(9) tau and its half-way point ln(2) tau late."""
    return f"b{name} {name}0 vss v = v({source})\nr{name} {name}0 {out} 1k\nc{name} {out} vss {tau / 1e3:.6g}\n"
