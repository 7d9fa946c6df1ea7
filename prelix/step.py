# ------------------------------------------------------------------------------
# step.py     Run one flow step and record its time
# ------------------------------------------------------------------------------

import os
import pathlib
import subprocess
import sys
import time

from prelix.tools import ToolError, require

RECORD = pathlib.Path(os.environ.get("PRELIX_STEPS", "build/steps.txt"))


def main(argv=None):
    argv = list(sys.argv[1:] if argv is None else argv)
    if len(argv) < 3 or argv[1] != "--":
        sys.exit("usage: python -m prelix.step NAME -- COMMAND ...")
    name, command = argv[0], argv[2:]

    try:
        require(command[0])
    except ToolError as error:
        sys.exit(f"step {name}: {error}")

    start = time.monotonic()
    code = subprocess.call(command)
    seconds = time.monotonic() - start

    RECORD.parent.mkdir(parents=True, exist_ok=True)
    with RECORD.open("a") as record:
        record.write(f"{name:<12} {seconds:8.1f} s  exit {code}\n")
    print(f"step {name}: {seconds:.1f} s, exit {code}", flush=True)
    sys.exit(code)


if __name__ == "__main__":
    main()
