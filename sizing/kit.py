"""Model headers for sky130A corners, shared by the sizing scripts and the model."""
import os

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
COMBINED = f"{PDK_ROOT}/sky130A/libs.tech/combined"
PASSIVE = {"nom": "typical", "high": "high", "low": "low"}


def header(process="tt", res="nom", cap=None, temp=27):
    """The .lib section of the combined library, with the passive corners swapped in."""
    cap = cap or res
    if process not in ("tt", "ss", "ff", "sf", "fs"):
        raise ValueError(f"unknown process corner {process}")
    if res not in PASSIVE or cap not in PASSIVE:
        raise ValueError(f"unknown passive corner {res}/{cap}")
    rescap = f"res_{PASSIVE[res]}__cap_{PASSIVE[cap]}"
    lines = [
        ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1",
        f".include {COMBINED}/continuous/parameters_fet_{process}.spice",
        f".include {COMBINED}/continuous/parameters_res_{res}.spice",
        f".include {COMBINED}/continuous/parameters_cap_{cap}.spice",
    ]
    for name in ("global", "fet", "bjt", "diodes", "resistors", "capacitors"):
        lines.append(f".include {COMBINED}/continuous/models_{name}.spice")
    lines += [
        f".include {COMBINED}/corners/{process}.spice",
        f".include {COMBINED}/corners/{process}/specialized_cells.spice",
        f".include {COMBINED}/rescap/{rescap}.spice",
        f".include {COMBINED}/rescap/{rescap}__lin.spice",
        f".temp {temp}",
    ]
    return "\n".join(lines) + "\n"
