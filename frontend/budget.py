"""CPU budget of a signoff run, read from the file times of its run folders."""

import argparse
import sys
from collections import defaultdict
from pathlib import Path

# signoff writes the command line of a run just before it starts and its log until it ends. A
# command bench runs decks of its own, side by side, each beside its log.
DECK_RUN = ("run.log.cmd", "run.log")
COMMAND_RUN = ("command.log.cmd", "command.log")


class BudgetError(Exception):
    pass


def span(start, end):
    if not end.is_file():
        raise BudgetError(f"{start.parent} has no {end.name}")
    seconds = end.stat().st_mtime - start.stat().st_mtime
    if seconds < 0:
        raise BudgetError(f"{end} is older than {start.name}")
    return seconds


def run_seconds(folder):
    """CPU seconds of one run, at one thread a simulation: from its start to the last line of its
    log, or for a command bench the sum of its own simulations, each from its deck to its log."""
    if (folder / DECK_RUN[0]).is_file():
        return span(*(folder / name for name in DECK_RUN))
    decks = [deck for deck in sorted(folder.glob("*.sp")) if deck.with_suffix(".log").is_file()]
    if not decks:
        return span(*(folder / name for name in COMMAND_RUN))
    return sum(span(deck, deck.with_suffix(".log")) for deck in decks)


def collect(top):
    """Runs under one signoff folder, grouped by bench: the path of a run's folder less its own
    name (the corner or sample)."""
    top = Path(top)
    starts = sorted([*top.rglob(DECK_RUN[0]), *top.rglob(COMMAND_RUN[0])])
    if not starts:
        raise BudgetError(f"{top} holds no run")
    groups = defaultdict(list)
    for start in starts:
        folder = start.parent
        groups[str(folder.parent.relative_to(top))].append((folder.name, run_seconds(folder)))
    return dict(groups)


def table(groups):
    rows = []
    for bench, runs in sorted(groups.items()):
        seconds = [time for _, time in runs]
        name, longest = max(runs, key=lambda run: run[1])
        rows.append((bench, len(runs), sum(seconds) / len(runs), longest, name, sum(seconds) / 60))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folders", nargs="+", help="signoff output folders, such as build/signoff/frontend")
    args = parser.parse_args(argv)

    total = 0.0
    print("folder, bench: runs, mean s, longest s (run), CPU min")
    try:
        for top in args.folders:
            for bench, runs, mean, longest, name, minutes in table(collect(top)):
                print(f"{Path(top).name}, {bench}: {runs}, {mean:.0f}, {longest:.0f} ({name}), {minutes:.1f}")
                total += minutes
    except (BudgetError, OSError) as error:
        print(f"budget: {error}", file=sys.stderr)
        return 1
    print(f"runs in all: {total:.1f} CPU min")
    return 0


if __name__ == "__main__":
    sys.exit(main())
