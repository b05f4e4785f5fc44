#!/usr/bin/env python3
"""Share of the added output noise by device group, from ngspice's integrated noise."""

import argparse
import re
import sys

# Groups of the 77 GHz path, first match wins
GROUPS = (
    ("input device", r"\.xcore\.xc77\.xqin\d+\."),
    ("input cascode", r"\.xcore\.xc77\.xqcas\d+\."),
    ("base feed and bias switch", r"\.xcore\.(xc77\.(xrfeed|xrref|xqref)\d*|xs77\.)"),
    ("coils", r"\.x(lg24|le24|lg77|le77|l1|l2|lpeak|lmatch)\."),
    ("load shunts", r"\.xload\."),
    ("buffer units", r"\.xbuffer\.xqout\d+\."),
    ("buffer cascode", r"\.xbuffer\.xqcas\d+\."),
    ("buffer bias and match", r"\.xbuffer\."),
    ("idle 24 GHz path", r"\.xcore\.(xc24|xs24)\."),
)
OTHER = "other"
LINE = re.compile(r"^onoise_total(?:_(?P<name>.+?))?\s*=\s*(?P<value>\S+)\s*$")
# The kit's poly resistors report a device total a few percent above the sum
# of their parts, which lifts the devices' sum over ngspice's total (1.03 at
# ss_hot), so the shares are taken of the devices' sum
SUM_TOLERANCE = 0.05


class BreakdownError(Exception):
    pass


def read_totals(path):
    """Total output noise and each generator's integrated output noise, in V rms."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise BreakdownError(f"cannot read {path}: {error.strerror}")
    total, generators = None, {}
    for line in lines:
        match = LINE.match(line.strip())
        if not match:
            continue
        try:
            value = float(match["value"])
        except ValueError:
            raise BreakdownError(f"{path}: not a number in '{line.strip()}'")
        if match["name"] is None:
            total = value
        else:
            generators[match["name"]] = value
    if total is None or total <= 0:
        raise BreakdownError(f"{path}: no positive onoise_total")
    if not generators:
        raise BreakdownError(f"{path}: no noise generators")
    return total, generators


def device_totals(generators):
    """Each device's own total, leaving out its sub-generators (NAME_rb, NAME_ic, ...)."""
    names = set(generators)

    def is_part(name):
        return any(name[:index] in names for index, letter in enumerate(name) if letter in "_ ")

    return {name: value for name, value in generators.items() if not is_part(name)}


# Roles of the npn13G2 instances of the drawn cells by (collector, base, emitter)
TERMINAL_ROLES = {
    "cascode77": ({("mid", "in", "emit"): "input device", ("out", "vcc", "mid"): "input cascode"},
                  "base feed and bias switch"),
    "output_buffer": ({("mid", "base", "emit"): "buffer units", ("col", "vcc", "mid"): "buffer cascode"},
                      "buffer bias and match"),
}


def core_roles(path):
    """Groups of the 77 GHz cascode's and the buffer's instances by their terminals.

    An extracted cell names its devices X0, X1, ..., so the input device, the
    cascode and the buffer units are told apart by collector, base and emitter.
    Keys are (cell, instance).
    """
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise BreakdownError(f"cannot read {path}: {error.strerror}")
    roles, cell = {}, None
    for line in lines:
        words = line.lower().split()
        if not words:
            continue
        if words[0] == ".subckt":
            cell = words[1] if len(words) > 1 and words[1] in TERMINAL_ROLES else None
        elif words[0] == ".ends":
            cell = None
        elif cell and words[0].startswith("x"):
            by_terminals, rest = TERMINAL_ROLES[cell]
            role = by_terminals.get(tuple(words[1:4])) if "npn13g2" in words else None
            roles[(cell, words[0])] = role or rest
    if not any(role == "input device" for role in roles.values()):
        raise BreakdownError(f"{path}: no input device of cascode77")
    return roles


def group_of(device, roles=None):
    for cell, pattern in (("cascode77", r"\.xcore\.xc77\.([^.]+)\."), ("output_buffer", r"\.xbuffer\.([^.]+)\.")):
        instance = re.search(pattern, device)
        if roles and instance and (cell, instance.group(1)) in roles:
            return roles[(cell, instance.group(1))]
    for group, pattern in GROUPS:
        if re.search(pattern, device):
            return group
    return OTHER


def breakdown(total, generators, roles=None):
    """Share of the total noise power per group. The devices' powers must add up to the total."""
    devices = device_totals(generators)
    power = sum(value ** 2 for value in devices.values())
    if abs(power / total ** 2 - 1.0) > SUM_TOLERANCE:
        raise BreakdownError(
            "device contributions add up to %.3f of the total noise power" % (power / total ** 2))
    shares = {group: 0.0 for group, _ in GROUPS}
    shares[OTHER] = 0.0
    for device, value in devices.items():
        shares[group_of(device, roles)] += value ** 2 / power
    return shares


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("files", nargs="+", help="'print all' of the integrated noise plot, LABEL=PATH")
    parser.add_argument("--netlist", help="cells.spice of the run, to group the extracted core's devices")
    args = parser.parse_args(argv)
    columns = []
    try:
        roles = core_roles(args.netlist) if args.netlist else None
        for item in args.files:
            label, _, path = item.rpartition("=")
            columns.append((label or path, breakdown(*read_totals(path), roles)))
    except BreakdownError as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    print("| group | " + " | ".join(label for label, _ in columns) + " |")
    print("|---|" + "---|" * len(columns))
    for group in [name for name, _ in GROUPS] + [OTHER]:
        print(f"| {group} | " + " | ".join("%.1f %%" % (100 * shares[group]) for _, shares in columns) + " |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
