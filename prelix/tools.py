# ------------------------------------------------------------------------------
# tools.py     Tool and process-kit lookup
# ------------------------------------------------------------------------------

import os
import pathlib
import shutil
import sys

FLOW_TOOLS = ("magic", "netgen", "klayout", "ngspice", "sta", "yosys", "iverilog", "signoff")
KIT = "sky130A"


class ToolError(RuntimeError):
    """A tool or kit that the flow needs is not installed."""


def require(tool):
    path = shutil.which(tool)
    if path is None:
        raise ToolError(f"{tool} is not installed or not on PATH")
    return path


def kit_root(kit=None):
    """Folder of the process kit under PDK_ROOT; only sky130A is supported."""
    kit = kit or os.environ.get("PDK", KIT)
    if kit != KIT:
        raise ToolError(f"process kit {kit!r} is not supported; Prelix is drawn for {KIT}")
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise ToolError("PDK_ROOT is not set")
    path = pathlib.Path(root) / kit
    if not path.is_dir():
        raise ToolError(f"no process kit {kit} under {root}")
    return path


def main(argv=None):
    try:
        for tool in FLOW_TOOLS:
            require(tool)
        root = kit_root()
    except ToolError as error:
        sys.exit(f"prelix.tools: {error}")
    print(f"prelix.tools: {', '.join(FLOW_TOOLS)} found; kit {root}")


if __name__ == "__main__":
    main()
