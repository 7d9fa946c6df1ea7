# ------------------------------------------------------------------------------
# corner.py     Corners of the specification and the model header
# ------------------------------------------------------------------------------

import dataclasses
import pathlib
import tomllib

from prelix.char import CharError

LIMITS = pathlib.Path("signoff/prelix.limits.toml")

# the sign-off simulator's own start-up settings
SPICEINIT = (
    "set num_threads=1",
    "set ng_nomodcheck",
    "set norefvalue",
    "set numdgt=10",
    "set ngbehavior=hsa",
)

CONTINUOUS = (
    "parameters_fet_{process}.spice",
    "parameters_res_nom.spice",
    "parameters_cap_nom.spice",
    "models_global.spice",
    "models_fet.spice",
    "models_bjt.spice",
    "models_diodes.spice",
    "models_resistors.spice",
    "models_capacitors.spice",
)

RESCAP = (
    "res_typical__cap_typical.spice",
    "res_typical__cap_typical__lin.spice",
)


@dataclasses.dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


def corners(path=LIMITS):
    """Every [[corner]] of the limits file, by name."""
    path = pathlib.Path(path)
    try:
        limits = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CharError(f"cannot read {path}: {error}") from error

    found = {}
    for entry in limits.get("corner", []):
        try:
            corner = Corner(str(entry["name"]), str(entry["process"]), entry["vdd"],
                            entry["temp"])
        except (KeyError, TypeError) as error:
            raise CharError(f"{path}: corner {entry!r} is incomplete: {error}") from error
        for key in ("vdd", "temp"):
            value = getattr(corner, key)
            if isinstance(value, bool) or not isinstance(value, (int, float)):
                raise CharError(f"{path}: corner {corner.name} has {key} {value!r}")
        if corner.vdd <= 0:
            raise CharError(f"{path}: corner {corner.name} has vdd {corner.vdd}")
        found[corner.name] = corner
    if not found:
        raise CharError(f"{path}: no [[corner]] tables")
    return found


def corner(name, path=LIMITS):
    table = corners(path)
    if name not in table:
        raise CharError(f"{path}: no corner {name!r}; it has {', '.join(table)}")
    return table[name]


def number(value):
    """A value as SPICE reads it, without a trailing .0."""
    return f"{value:.12g}"


def header(corner, kit):
    """Model and corner lines that open every deck."""
    combined = pathlib.Path(kit) / "libs.tech" / "combined"
    files = [combined / "continuous" / name.format(process=corner.process)
             for name in CONTINUOUS]
    files += [combined / "corners" / f"{corner.process}.spice",
              combined / "corners" / corner.process / "specialized_cells.spice"]
    files += [combined / "rescap" / name for name in RESCAP]
    missing = [str(file) for file in files if not file.is_file()]
    if missing:
        raise CharError(f"model files missing for corner {corner.name}: {', '.join(missing)}")

    lines = [
        ".param MC_MM_SWITCH=0",
        ".param MC_PR_SWITCH=0",
        ".param corner_factor=1",
        ".param process_mc_factor=1",
        ".param mismatch_factor=1",
    ]
    lines += [f".include {file}" for file in files]
    lines += [
        ".option seed=1",
        f".temp {number(corner.temp)}",
        f".param vdd={number(corner.vdd)}",
    ]
    return "\n".join(lines) + "\n"


def write_spiceinit(folder):
    path = pathlib.Path(folder) / ".spiceinit"
    path.write_text("\n".join(SPICEINIT) + "\n")
    return path
