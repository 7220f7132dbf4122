"""Runs one of the project's decks as a command bench, from the core's operating point unless it ramps the supplies."""

import argparse
import os
import re
import shutil
import sys

from . import runs

FIGURE = re.compile(r"^\w+ = -?[0-9.]+(e[+-]?[0-9]+)?$")


PARAM = re.compile(r"(?i)^\.param\s+(.*)$")


def swept(template):
    """Values that signoff sets for the deck's own parameters, such as a row's at = {vddd_delay = ...}.

    signoff's header comes before the deck, whose defaults would then win, so these go after it.
    """
    names = []
    for line in template.read_text().splitlines():
        found = PARAM.match(line.strip())
        if found:
            names += [item.split("=")[0].strip() for item in found.group(1).split() if "=" in item]
    values = {}
    for name in names:
        text = os.environ.get(f"SIGNOFF_{name.upper()}")
        if text is not None:
            try:
                values[name] = float(text)
            except ValueError:
                raise runs.SimulationError(f"$SIGNOFF_{name.upper()} is {text!r}, not a number") from None
    return values


def main(argv=None):
    parser = argparse.ArgumentParser(description="one deck of benches/ at the corner and sample that signoff sets")
    parser.add_argument("deck", help="deck under benches/, with its title line")
    parser.add_argument("--keep", action="append", default=[], help="file that the deck writes, copied to $SIGNOFF_DIR")
    parser.add_argument("--ramp", action="store_true", help="the deck ramps its own supplies, so no operating point is set")
    options = parser.parse_args(argv)
    try:
        header, netlist, folder = runs.bench_paths()
        template = runs.ROOT / options.deck
        if options.ramp:
            passed = runs.ngspice_retried(folder / "deck", runs.deck(template, header, netlist, **swept(template)))
        else:
            passed = runs.whole_circuit(folder / "deck", template, header, netlist)
        for name in options.keep:
            if (passed / name).is_file():
                shutil.copy(passed / name, folder / name)
    except runs.SimulationError as error:
        print(f"deck: {error}", file=sys.stderr)
        return 1
    log = (passed / "run.log").read_text().splitlines()
    if passed.name != "deck":
        print(f"# passed with the fallback in {passed.relative_to(folder)}")
    for line in log:
        if FIGURE.match(line.strip()) or line.startswith("# "):
            print(line.strip())
    return 0


if __name__ == "__main__":
    sys.exit(main())
