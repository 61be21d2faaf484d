#!/usr/bin/env python3
"""A later pass of a deck, started from an earlier pass's operating point.

ngspice solves the operating point again before every AC analysis, and on the
extracted core that solve needs gmin stepping or a transient (seconds to
minutes a solve), while Newton from the solved voltages of every node takes a
few iterations. A deck that holds the line `.param warm=0` solves the point
once, prints every node with `print all > FILE` and runs, through ngspice's
`shell`,

    python3 benches/warm_start.py OPFILE OUT PASS

which writes OUT: the deck with `.param warm=PASS` in place of `.param warm=0`
and a .nodeset for every node. The deck then `source`s OUT, whose control
section does what its pass number asks.

The deck is the one *.sp file in the current folder that holds `.param warm=0`
(signoff runs each deck in a folder of its own, under a name of its choosing). Exits non-zero, writing no OUT, when the deck or the operating
point is missing or garbled; the deck's `source OUT` then fails, and so does
its run.
"""
import glob
import re
import sys

MARKER = ".param warm=0"
NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")


class WarmError(Exception):
    pass


def find_deck(folder="."):
    """The one deck in `folder` that holds the first-pass marker."""
    decks = []
    for path in sorted(glob.glob(f"{folder}/*.sp")):
        with open(path) as handle:
            if any(line.strip() == MARKER for line in handle):
                decks.append(path)
    if len(decks) != 1:
        raise WarmError(f"{len(decks)} decks in {folder} hold '{MARKER}', expected one")
    return decks[0]


def node_voltages(path):
    """{node: volts} from `print all` of an operating point: `name = number` a line.

    Device-internal nodes (name#...) and branch currents are left out: a
    .nodeset cannot name them."""
    voltages = {}
    try:
        handle = open(path)
    except OSError:
        raise WarmError(f"{path}: missing")
    with handle:
        for number, line in enumerate(handle, 1):
            if not line.strip():
                continue
            words = line.split()
            if len(words) != 3 or words[1] != "=" or not NUMBER.match(words[2]):
                raise WarmError(f"{path}:{number}: not 'name = number': {line.strip()}")
            name = words[0]
            if "#" in name or name.startswith("i("):
                continue
            voltages[name] = float(words[2])
    if not voltages:
        raise WarmError(f"{path}: no node voltages")
    return voltages


def later_pass(deck_text, voltages, number):
    """The deck with the marker turned to warm=NUMBER and a .nodeset a node."""
    if number < 1:
        raise WarmError(f"pass {number}: a later pass is numbered from 1")
    lines = deck_text.split("\n")
    marks = [i for i, line in enumerate(lines) if line.strip() == MARKER]
    if len(marks) != 1:
        raise WarmError(f"{len(marks)} lines hold '{MARKER}', expected one")
    nodesets = [f".nodeset v({name})={value:.10e}" for name, value in voltages.items()]
    lines[marks[0]:marks[0] + 1] = [f".param warm={number}"] + nodesets
    return "\n".join(lines)


def pass_number(text):
    """PASS as ngspice prints a vector's value: 2, 2.0 or 2.000000e+00."""
    try:
        value = float(text)
    except ValueError:
        raise WarmError(f"pass '{text}' is not a number")
    if value != int(value):
        raise WarmError(f"pass '{text}' is not a whole number")
    return int(value)


def main(argv):
    if len(argv) != 4:
        print("usage: warm_start.py OPFILE OUT PASS", file=sys.stderr)
        return 2
    opfile, out = argv[1:3]
    try:
        number = pass_number(argv[3])
        deck = find_deck()
        with open(deck) as handle:
            text = later_pass(handle.read(), node_voltages(opfile), number)
    except OSError as error:
        print(f"warm_start: {error}", file=sys.stderr)
        return 1
    except WarmError as error:
        print(f"warm_start: {error}", file=sys.stderr)
        return 1
    with open(out, "w") as handle:
        handle.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
