# ------------------------------------------------------------------------------
# picture.py     PNG pictures of drawn cells through KLayout
# ------------------------------------------------------------------------------

import argparse
import pathlib
import subprocess
import sys

from prelix import tools

SCRIPT = pathlib.Path(__file__).with_name("klayout_png.py")


def layer_properties():
    path = tools.kit_root() / "libs.tech/klayout/tech/sky130A.lyp"
    return str(path) if path.is_file() else ""


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m prelix.stick.picture")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--gds", default="build/gds")
    parser.add_argument("--out", default="build/png")
    options = parser.parse_args(argv)

    try:
        klayout = tools.require("klayout")
        properties = layer_properties()
    except tools.ToolError as error:
        sys.exit(f"prelix.stick.picture: {error}")
    out = pathlib.Path(options.out)
    out.mkdir(parents=True, exist_ok=True)
    for cell in options.cells:
        gds = pathlib.Path(options.gds) / f"{cell}.gds"
        if not gds.is_file():
            sys.exit(f"prelix.stick.picture: no layout {gds}")
        png = out / f"{cell}.png"
        command = [klayout, "-zz", "-r", str(SCRIPT), "-rd", f"gds={gds}",
                   "-rd", f"png={png}", "-rd", f"lyp={properties}"]
        result = subprocess.run(command, capture_output=True, text=True)
        if result.returncode != 0 or not png.is_file():
            sys.exit(f"prelix.stick.picture: klayout failed on {cell}: {result.stderr.strip()}")
        print(f"prelix.stick.picture: wrote {png}")


if __name__ == "__main__":
    main()
