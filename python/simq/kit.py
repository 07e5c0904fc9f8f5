"""SKY130 corner headers for benches run outside signoff."""

import os
from pathlib import Path

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
COMBINED = PDK_ROOT / "sky130A" / "libs.tech" / "combined"

# same corners as the locked limits
CORNERS = {
    "tt": dict(process="tt", vdd=1.8, temp=27, res="typical", cap="typical"),
    "ss": dict(process="ss", vdd=1.71, temp=125, res="high", cap="high"),
    "ff": dict(process="ff", vdd=1.89, temp=-40, res="low", cap="low"),
}

_PARAM_NAMES = {"typical": "nom", "high": "high", "low": "low"}


def header(corner, temp=None, vdd=None, seed=1, mismatch=False, params=None, passives=None):
    """Return the model, temperature and supply lines of one corner.

    temp, vdd and passives (the kit's resistor and capacitor corner, both alike) replace the
    corner's own where they are given.
    """
    if corner not in CORNERS:
        raise ValueError(f"unknown corner {corner!r}; known: {', '.join(CORNERS)}")
    if passives is not None and passives not in _PARAM_NAMES:
        raise ValueError(f"unknown passive corner {passives!r}; known: {', '.join(_PARAM_NAMES)}")
    spec = CORNERS[corner]
    process = spec["process"]
    res = cap = passives
    if passives is None:
        res, cap = spec["res"], spec["cap"]
    temp = spec["temp"] if temp is None else temp
    vdd = spec["vdd"] if vdd is None else vdd
    cont = COMBINED / "continuous"
    lines = [
        f"* {corner}",
        f".param MC_MM_SWITCH={1 if mismatch else 0}",
        ".param MC_PR_SWITCH=0",
        ".param corner_factor=1",
        ".param process_mc_factor=1",
        ".param mismatch_factor=1",
        f".include {cont}/parameters_fet_{process}.spice",
        f".include {cont}/parameters_res_{_PARAM_NAMES[res]}.spice",
        f".include {cont}/parameters_cap_{_PARAM_NAMES[cap]}.spice",
    ]
    for part in ("global", "fet", "bjt", "diodes", "resistors", "capacitors"):
        lines.append(f".include {cont}/models_{part}.spice")
    rescap = f"res_{res}__cap_{cap}"
    lines += [
        f".include {COMBINED}/corners/{process}.spice",
        f".include {COMBINED}/corners/{process}/specialized_cells.spice",
        f".include {COMBINED}/rescap/{rescap}.spice",
        f".include {COMBINED}/rescap/{rescap}__lin.spice",
        f".option seed={seed}",
        f".temp {temp}",
        f".param vdd={vdd}",
    ]
    for name, value in (params or {}).items():
        lines.append(f".param {name}={value}")
    return "\n".join(lines) + "\n"


def condition_options(parser):
    """Supply, temperature and passive corner options of a bench run by hand."""
    parser.add_argument("--vdd", type=float, help="supply in place of the corner's own")
    parser.add_argument("--temp", type=float, help="temperature in place of the corner's own")
    parser.add_argument("--passives", choices=sorted(_PARAM_NAMES),
                        help="the kit's resistor and capacitor corner in place of the corner's own")


def condition_label(corner, vdd=None, temp=None, passives=None):
    """A folder name for a corner with any of its supply, temperature or passives replaced."""
    def word(value):
        return f"{value:g}".replace("-", "m").replace(".", "p")

    parts = [corner]
    if vdd is not None:
        parts.append(f"vdd{word(vdd)}")
    if temp is not None:
        parts.append(f"temp{word(temp)}")
    if passives is not None:
        parts.append(f"rc_{passives}")
    return "_".join(parts)


def corner_from_env():
    """Corner, supply and temperature of a signoff command bench, or tt when run by hand."""
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    vdd = float(os.environ.get("SIGNOFF_VDD", CORNERS.get(corner, CORNERS["tt"])["vdd"]))
    temp = float(os.environ.get("SIGNOFF_TEMP", CORNERS.get(corner, CORNERS["tt"])["temp"]))
    return corner, vdd, temp
