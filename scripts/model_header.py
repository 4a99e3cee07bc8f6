#!/usr/bin/env python3
"""Model headers of the specification's corners, for block testbenches run outside signoff."""

import os
import sys
import tomllib

LIMITS = "signoff/sopquint.limits.toml"
KIT = "sky130A/libs.tech/combined"


def header(corner, kit):
    res = corner.get("res", "typical")
    cap = corner.get("cap", "typical")
    process = corner["process"]
    rescap = f"res_{res}__cap_{cap}"
    parameters = [f"parameters_fet_{process}", f"parameters_res_{'nom' if res == 'typical' else res}",
                  f"parameters_cap_{'nom' if cap == 'typical' else cap}"]
    models = ["models_global", "models_fet", "models_bjt", "models_diodes", "models_resistors",
              "models_capacitors"]
    lines = [f"* {corner['name']}"]
    lines += [f".param {name}=1" if name.endswith("factor") else f".param {name}=0"
              for name in ("MC_MM_SWITCH", "MC_PR_SWITCH", "corner_factor", "process_mc_factor",
                           "mismatch_factor")]
    lines += [f".include {kit}/continuous/{name}.spice" for name in parameters + models]
    lines += [f".include {kit}/corners/{process}.spice",
              f".include {kit}/corners/{process}/specialized_cells.spice",
              f".include {kit}/rescap/{rescap}.spice",
              f".include {kit}/rescap/{rescap}__lin.spice",
              ".option seed=1",
              f".temp {corner['temp']}",
              f".param vdd={corner['vdd']}"]
    return "\n".join(lines) + "\n"


def main():
    folder, names = sys.argv[1], sys.argv[2:]
    root = os.environ.get("PDK_ROOT")
    if not root:
        sys.exit("error: PDK_ROOT is not set")
    kit = os.path.join(root, KIT)
    with open(LIMITS, "rb") as handle:
        corners = {corner["name"]: corner for corner in tomllib.load(handle)["corner"]}
    unknown = [name for name in names if name not in corners]
    if unknown:
        sys.exit(f"error: unknown corner {', '.join(unknown)}; allowed: {', '.join(corners)}")
    os.makedirs(folder, exist_ok=True)
    for name in names:
        with open(os.path.join(folder, f"{name}.spice"), "w") as handle:
            handle.write(header(corners[name], kit))


if __name__ == "__main__":
    main()
