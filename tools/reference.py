#!/usr/bin/env python3
"""CPU time of the reference run: the osc run at tt of one fixed commit, rerun alone with one ngspice thread.

CI's CPU time is budgeted against this run, measured on the same machine on the same day, because
machines differ in speed by about two. The commit is built in a scratch folder from git, so the
reference does not move with the design.
"""

import argparse
import re
import resource
import shutil
import statistics
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
COMMIT = "7f8134f"
# the run's length as the bench chose it at that commit, from the operating point
LENGTH = 4.77261e-05
TSTOP = re.compile(r"(?m)^\.param tstop=(\S+)$")


class ReferenceError(Exception):
    """The reference run could not be built or run."""


def run(command, folder, log):
    done = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    Path(log).write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise ReferenceError(f"{' '.join(command)} failed in {folder} (exit {done.returncode}); see {log}")
    return done.stdout


def build(scratch, signoff, python):
    """The commit's tree in scratch, its core drawn and its osc bench run at tt; returns the run's folder."""
    if scratch.exists():
        shutil.rmtree(scratch)
    scratch.mkdir(parents=True)
    archive = subprocess.run(["git", "-C", str(ROOT), "archive", COMMIT], capture_output=True)
    if archive.returncode != 0:
        raise ReferenceError(f"git archive {COMMIT}: {archive.stderr.decode(errors='replace').strip()}")
    subprocess.run(["tar", "-x", "-C", str(scratch)], input=archive.stdout, check=True)
    run(["make", "layout", f"KLAYOUT_PYTHON={python}"], scratch, scratch / "layout.log")
    out = scratch / "build" / "signoff" / "reference"
    run([signoff, "sim", "signoff/azotick.toml", "osc", "--corner", "tt", "--samples", "0", "--out", str(out)],
        scratch, scratch / "signoff.log")
    folder = out / "spec" / "osc" / "tt" / "osc_tp27"
    deck = folder / "run.sp"
    if not deck.is_file():
        raise ReferenceError(f"{deck}: the osc bench wrote no deck")
    lengths = TSTOP.findall(deck.read_text())
    if not lengths or abs(float(lengths[-1]) - LENGTH) > 1e-10:
        raise ReferenceError(f"{deck}: the run lasts {lengths[-1] if lengths else 'no'} s, not {LENGTH:g} s")
    # the deck finds benches/fixture.sp and the kit's compiled models through signoff's .spiceinit
    shutil.copy(out / "spice" / ".spiceinit", folder / ".spiceinit")
    return folder


def cpu_seconds(folder, number):
    """User and system CPU of one ngspice run of the deck in folder."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    log = run(["ngspice", "-b", "run.sp"], folder, folder / f"rerun{number}.log")
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    if "num_threads=1" not in (folder / "run.sp").read_text() or "vh_start" not in log:
        raise ReferenceError(f"{folder}: the rerun is not the one-thread osc deck, or it gave no result")
    return (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)


def main(argv=None):
    parser = argparse.ArgumentParser(description="CPU time of the reference run (osc at tt of commit " + COMMIT + ")")
    parser.add_argument("--scratch", type=Path, default=ROOT / "build" / "reference")
    parser.add_argument("--runs", type=int, default=3, help="reruns, of which the median is taken")
    parser.add_argument("--signoff", default="signoff")
    parser.add_argument("--klayout-python", default="/opt/eda/bin/python3")
    options = parser.parse_args(argv)
    try:
        folder = build(options.scratch.resolve(), options.signoff, options.klayout_python)
        seconds = [cpu_seconds(folder, number) for number in range(1, options.runs + 1)]
    except (ReferenceError, subprocess.CalledProcessError) as error:
        print(f"reference: {error}", file=sys.stderr)
        return 1
    print(f"# osc run at tt of {COMMIT}, {LENGTH * 1e6:.1f} us from the operating point, rerun alone in {folder}")
    print("# cpu of each rerun: " + ", ".join(f"{value:.2f} s" for value in seconds))
    print(f"reference_cpu_s = {statistics.median(seconds):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
