import os

import pytest

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
COMBINED = os.path.join(PDK_ROOT, "sky130A", "libs.tech", "combined")
CONTINUOUS = ["parameters_fet_tt", "parameters_res_nom", "parameters_cap_nom", "models_global", "models_fet",
              "models_bjt", "models_diodes", "models_resistors", "models_capacitors"]


@pytest.fixture
def header(tmp_path):
    """Typical corner at 25 C and 1.2 V from the kit's model files."""
    lines = [f".param {name}={value}" for name, value in
             [("MC_MM_SWITCH", 0), ("MC_PR_SWITCH", 0), ("corner_factor", 1), ("process_mc_factor", 1),
              ("mismatch_factor", 1)]]
    lines += [f".include {COMBINED}/continuous/{name}.spice" for name in CONTINUOUS]
    lines += [f".include {COMBINED}/corners/tt.spice", f".include {COMBINED}/corners/tt/specialized_cells.spice",
              ".temp 25", ".param vdd=1.2"]
    for line in lines:
        if line.startswith(".include") and not os.path.isfile(line.split()[1]):
            pytest.fail(f"model file {line.split()[1]} is missing")
    path = tmp_path / "header.spice"
    path.write_text("\n".join(lines) + "\n")
    return str(path)
