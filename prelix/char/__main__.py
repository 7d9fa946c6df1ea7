# ------------------------------------------------------------------------------
# __main__.py     Characterise cells at one corner
# ------------------------------------------------------------------------------

import argparse
import concurrent.futures
import os
import sys
import time

from prelix import logic
from prelix.char import CharError, deck
from prelix.char import corner as corner_module
from prelix.char import record as record_module
from prelix.char.run import characterise
from prelix.logic import LogicError
from prelix.tools import ToolError


def arguments(argv):
    parser = argparse.ArgumentParser(prog="python -m prelix.char",
                                     description="Characterise cells for the Liberty tables.")
    parser.add_argument("--corner", required=True, help="corner of the limits file (tt, ss)")
    parser.add_argument("--netlists", required=True, help="folder of extracted CELL.spice")
    parser.add_argument("--out", required=True, help="records go to OUT/CORNER/CELL.json")
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1,
                        help="cells simulated at once (default: the core count)")
    parser.add_argument("cells", nargs="+", metavar="CELL")
    options = parser.parse_args(argv)
    if options.jobs < 1:
        parser.error("--jobs must be at least 1")
    return options


def _worst(path):
    """Worst delay at the delay bench's point, for the log."""
    arcs = record_module.read(path)["arcs"]
    if not arcs:
        return f"{'no arcs':<28}"
    delay, related, pin, table = record_module.worst_arc(arcs)
    return f"{delay * 1000:7.1f} ps {related}->{pin} {table:<10}"


def _size(cell):
    """Copies in the cell's deck, so the largest decks start first."""
    try:
        return len(deck.plan(logic.cell(cell)).copies)
    except (CharError, LogicError):
        return 0


def main(argv=None):
    options = arguments(sys.argv[1:] if argv is None else argv)
    try:
        corner = corner_module.corner(options.corner)
    except CharError as error:
        sys.exit(f"prelix.char: {error}")

    started = time.monotonic()
    failed = []
    jobs = min(options.jobs, len(options.cells))
    with concurrent.futures.ProcessPoolExecutor(max_workers=jobs) as pool:
        futures = {pool.submit(characterise, cell, corner, options.netlists, options.out): cell
                   for cell in sorted(options.cells, key=_size, reverse=True)}
        for future in concurrent.futures.as_completed(futures):
            cell = futures[future]
            try:
                path, seconds = future.result()
            except (CharError, LogicError, ToolError) as error:
                failed.append(cell)
                print(f"{cell:<18} {corner.name}  FAILED  {error}", flush=True)
                continue
            print(f"{cell:<18} {corner.name}  {seconds:6.1f} s  {_worst(path)}  {path}",
                  flush=True)

    print(f"prelix.char: {len(options.cells) - len(failed)} of {len(options.cells)} cells "
          f"at {corner.name} in {time.monotonic() - started:.1f} s", flush=True)
    if failed:
        sys.exit(f"prelix.char: failed: {' '.join(failed)}")


if __name__ == "__main__":
    main()
