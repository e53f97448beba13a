#!/usr/bin/env python3
"""Corner header for the block design benches"""

import sys

COMBINED = "$PDK_ROOT/sky130A/libs.tech/combined"
CORNERS = {
    "tt": ("tt", "nom", "nom", "typical", "typical", 25, 1.80),
    "ss": ("ss", "high", "high", "high", "high", 110, 1.71),
    "ff": ("ff", "low", "low", "low", "low", -40, 1.89),
}


def header(name):
    process, res, cap, res_corner, cap_corner, temp, vdd = CORNERS[name]
    import os
    combined = COMBINED.replace("$PDK_ROOT", os.environ.get("PDK_ROOT", "/opt/pdk"))
    lines = [f"* {name}"]
    lines += [f".param {key}={value}" for key, value in (
        ("MC_MM_SWITCH", 0), ("MC_PR_SWITCH", 0), ("corner_factor", 1),
        ("process_mc_factor", 1), ("mismatch_factor", 1))]
    lines += [f".include {combined}/continuous/{part}.spice" for part in (
        f"parameters_fet_{process}", f"parameters_res_{res}", f"parameters_cap_{cap}",
        "models_global", "models_fet", "models_bjt", "models_diodes", "models_resistors",
        "models_capacitors")]
    lines += [f".include {combined}/corners/{process}.spice",
              f".include {combined}/corners/{process}/specialized_cells.spice",
              f".include {combined}/rescap/res_{res_corner}__cap_{cap_corner}.spice",
              f".include {combined}/rescap/res_{res_corner}__cap_{cap_corner}__lin.spice",
              f".temp {temp}", f".param vdd={vdd}"]
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    if len(sys.argv) != 2 or sys.argv[1] not in CORNERS:
        print("usage: header.py tt|ss|ff", file=sys.stderr)
        sys.exit(2)
    sys.stdout.write(header(sys.argv[1]))
