import math
import os
import re
from pathlib import Path

import numpy as np

import recalibration
import simulate
import thorncal_model as model

ROOT = Path(__file__).resolve().parents[1]
DECKS = ROOT / "model" / "decks"
BENCHES = ROOT / "benches"
TOP_LEVEL = ROOT / "spice" / "thorncal.spice"


class ModelInputError(Exception):
    pass


def value(figures, name):
    """A figure that a block run must have printed, as a finite number."""
    if name not in figures:
        raise ModelInputError(f"no {name} in the block run")
    number = figures[name]
    if not isinstance(number, float) or not math.isfinite(number):
        raise ModelInputError(f"{name} is not a finite number: {number!r}")
    return number


def series(figures, prefix):
    """Figures named prefix_0, prefix_1, ... in order; a gap or none at all is refused."""
    indices = sorted(int(match.group(1)) for name in figures
                     if (match := re.fullmatch(re.escape(prefix) + r"_(\d+)", name)))
    if not indices or indices != list(range(len(indices))):
        raise ModelInputError(f"no complete series {prefix}_N in the block run")
    return np.array([value(figures, f"{prefix}_{index}") for index in indices])


# block runs into model parameters
def dac_steps(figures):
    fixed = value(figures, "iout_fixed")
    steps = [value(figures, f"iout_code_{1 << bit}") for bit in range(8)]
    if fixed <= 0 or min(steps) <= 0:
        raise ModelInputError("a dac current is not positive")
    return model.nominal_dac(fixed, steps)


def ramp_terms(figures):
    per_volt = value(figures, "cap_per_volt_ff") * 1e-15
    parasitic = value(figures, "parasitic_ff") * 1e-15
    return model.Ramp(cap=per_volt - parasitic, parasitic=parasitic,
                      charge_start=value(figures, "charge_start_fc") * 1e-15,
                      charge_stop=value(figures, "charge_stop_fc") * 1e-15,
                      current_ratio=value(figures, "iramp_ratio"))


def comparator(offset_figures, noise_figures=None):
    noise = value(noise_figures, "noise_uv") * 1e-6 if noise_figures is not None else 0.0
    return model.Comparator(offset=value(offset_figures, "offset_mv") * 1e-3, noise=noise)


def corner(dac_figures, ramp_figures, comp_figures, noise_figures=None):
    return model.Corner(dac=dac_steps(dac_figures), ramp=ramp_terms(ramp_figures),
                        comparator=comparator(comp_figures, noise_figures),
                        vref=value(dac_figures, "vref"))


def drift_tables(figures):
    """Output current and vref against temperature and against supply, at the wait code."""
    return {
        "temp_c": series(figures, "temp_c"),
        "iout_temp": series(figures, "iout_temp"),
        "vref_temp": series(figures, "vref_temp"),
        "vdd_v": series(figures, "vdd_v"),
        "iout_vdd": series(figures, "iout_vdd"),
        "vref_vdd": series(figures, "vref_vdd"),
    }


# block runs
def top_level_wire(net):
    """The top level's wire estimate on a net, as a capacitor line for a block run."""
    for line in TOP_LEVEL.read_text().splitlines():
        words = line.split("$")[0].split()
        if len(words) == 4 and words[0].lower().startswith("c") and words[1] == net and words[2] == "vss":
            return f"{words[0]}_top {net} 0 {words[3]}"
    raise ModelInputError(f"no wire estimate on {net} in {TOP_LEVEL.name}")


def noise_names(netlist):
    """Instance paths in the comparator of the input pair's device on inp and of its load segments."""
    text = Path(netlist).read_text().lower()
    match = re.search(r"^\.subckt comp .*?^\.ends", text, re.M | re.S)
    if not match:
        raise ModelInputError(f"no comparator in {Path(netlist).name}")
    pairs, loads = [], []
    for line in match.group(0).splitlines():
        words = line.split()
        if not words or not words[0].startswith("x"):
            continue
        if len(words) > 5 and "nfet" in words[5] and words[2] == "inp":
            pairs.append(words[0])
        # the kit's fixed-width resistors wrap the plain one as x0, and dummies have both ends on vss
        elif len(words) > 4 and words[4].startswith("sky130_fd_pr__res_high_po") and words[1:3] != ["vss", "vss"]:
            loads.append(words[0] if words[4] == "sky130_fd_pr__res_high_po" else f"{words[0]}.x0")
    if len(pairs) != 1 or len(loads) != 8:
        raise ModelInputError(f"the comparator has {len(pairs)} input devices on inp and {len(loads)} load segments")
    return pairs[0], loads


def noise_deck(folder, netlist):
    """The noise deck with the instance paths of this netlist's comparator."""
    pair, loads = noise_names(netlist)
    text = (DECKS / "comp_noise.sp").read_text()
    for name, value in (("pair", pair), ("loads", f"( {' '.join(loads)} )")):
        text, found = re.subn(rf"^set {name} = .*$", f"set {name} = {value}", text, count=1, flags=re.M)
        if not found:
            raise ModelInputError(f"no 'set {name}' line in comp_noise.sp")
    deck = Path(folder) / "comp_noise.sp"
    deck.write_text(text)
    return deck


def run_corner(folder, header, netlist):
    """The model's terms of one corner, from block runs each in its own folder."""
    folder = Path(folder)
    dac = simulate.run(DECKS / "dac.sp", folder / "dac", header, [netlist])
    # the ramp bench's deck with the top level's wire on vramp, which the comparator sees
    ramp = simulate.run(BENCHES / "ramp.sp", folder / "ramp", header, [netlist], extra=[top_level_wire("vramp")])
    comp = simulate.run(BENCHES / "comp.sp", folder / "comp", header, [netlist])
    noise = simulate.run(noise_deck(folder, netlist), folder / "noise", header, [netlist])
    return corner(dac, ramp, comp, noise)


def run_drift(folder, header, netlist):
    return drift_tables(simulate.run(DECKS / "drift.sp", Path(folder) / "drift", header, [netlist]))


def run_top(folder, header, netlist):
    return simulate.run(BENCHES / "top.sp", Path(folder) / "top", header, [netlist, TOP_LEVEL],
                        expect=["code", "cal_error_pct"])


# mismatch from many separate instances in one run, since copies made with m share one draw
UNITS = 64
DACS = 12
CORES = 8

MISMATCH_DECK = """dac units, dac halves and core current, each from separate instances
vsupply vdd 0 {{vdd}}
xcore vdd vdd 0 pg pc iu core
viu iu 0 0.77
cwpg pg 0 300f
cwpc pc 0 150f
vcode_on on 0 {{vdd}}
vcode_off off 0 0

* units with their cascodes into a drain held near the switches
{units}

* dac instances at the calibrating code, iout at the mirror input level, iramp at mid-ramp
{dacs}

* cores, each into vgen's level
{cores}

.control
set num_threads=1
op
{prints}
.endc
.end
"""


def mismatch_deck(code):
    """Instance lines for the mismatch run; the dac instances are set to code."""
    levels = ["on" if code >> bit & 1 else "off" for bit in range(8)]
    units, dacs, cores, prints = [], [], [], []
    for index in range(UNITS):
        units += [f"xunit{index} unit_source{index} pg vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=16 "
                  "ad=0.1218 as=0.1218 pd=1.42 ps=1.42",
                  f"xcascode{index} unit_drain{index} pc unit_source{index} vdd sky130_fd_pr__pfet_01v8 "
                  "w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58",
                  f"vunit{index} unit_drain{index} 0 0.7"]
        prints.append(f'echo "unit_{index} = $&i(vunit{index})"')
    for index in range(DACS):
        dacs += [f"xdac{index} vdd 0 pg pc {' '.join(levels)} {' '.join(levels)} on out{index} ramp{index} trim_dac",
                 f"vout{index} out{index} 0 0.65",
                 f"vramp{index} ramp{index} 0 0.4"]
        prints += [f'echo "dac_out_{index} = $&i(vout{index})"',
                   f'echo "dac_ramp_{index} = $&i(vramp{index})"']
    for index in range(CORES):
        cores += [f"xcore{index} vdd vdd 0 core_pg{index} core_pc{index} core_iu{index} core",
                  f"vcore{index} core_iu{index} 0 0.77"]
        prints.append(f'echo "core_{index} = $&i(vcore{index})"')
    return MISMATCH_DECK.format(units="\n".join(units), dacs="\n".join(dacs),
                                cores="\n".join(cores), prints="\n".join(prints))


def run_mismatch(folder, header, netlist, code):
    folder = Path(folder) / "mismatch"
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "mismatch_source.sp"
    deck.write_text(mismatch_deck(code))
    return simulate.run(deck, folder, header, [netlist])


def relative_sigma(samples):
    samples = np.abs(samples)
    return float(np.std(samples, ddof=1) / np.mean(samples))


def mismatch(figures, code, offset_sigma):
    """Sigmas of the model from the instances of one mismatch run."""
    unit = relative_sigma(series(figures, "unit"))
    ratio = relative_sigma(series(figures, "dac_ramp") / series(figures, "dac_out"))
    from_units = unit * np.sqrt(1 / (model.FIXED_OUT_UNITS + code) + 1 / (model.FIXED_RAMP_UNITS + code))
    halves = float(np.sqrt(max(ratio ** 2 - from_units ** 2, 0.0)))
    core = relative_sigma(series(figures, "core"))
    if min(unit, ratio, core) < 1e-9:
        raise ModelInputError("a mismatch sigma is zero, so the run had no mismatch")
    return model.Mismatch(unit=unit, halves=halves, offset=offset_sigma, core=core), ratio


def nominal_header(header, folder):
    """The corner's header with mismatch off, for the systematic terms of a mismatch sample."""
    text = Path(header).read_text()
    switch = re.compile(r"^\.param MC_MM_SWITCH=\S+$", re.M)
    if not switch.search(text):
        raise ModelInputError(f"no MC_MM_SWITCH line in {header}")
    path = Path(folder) / "header_nominal.spice"
    path.write_text(switch.sub(".param MC_MM_SWITCH=0", text))
    return path


def run_offsets(folder, header, netlist):
    return simulate.run(DECKS / "comp_offsets.sp", Path(folder) / "offsets", header, [netlist])


def offset_sigma(figures):
    """Comparator offset sigma from the instances of one run, in volts."""
    offsets = [value(figures, name) for name in figures if re.fullmatch(r"offset_mv_\d+", name)]
    if len(offsets) < 8:
        raise ModelInputError(f"{len(offsets)} comparator offsets in the run, too few for a sigma")
    sigma = float(np.std(offsets, ddof=1)) * 1e-3
    if sigma < 1e-9:
        raise ModelInputError("the comparator offsets are all equal, so the run had no mismatch")
    return sigma


def yield_inputs(folder, header, netlist):
    """A mismatch sample's seed, its corner with mismatch off, and the sigmas of its own instances."""
    seed = os.environ.get("SIGNOFF_SEED", "")
    if not seed.isdigit():
        raise ModelInputError("no SIGNOFF_SEED, so this run has no mismatch to draw from")
    nominal = nominal_header(header, folder)
    corner_terms = run_corner(Path(folder) / "nominal", nominal, netlist)
    code = model.calibrate(corner_terms)
    sigma = offset_sigma(run_offsets(folder, header, netlist))
    sigmas, ratio = mismatch(run_mismatch(folder, header, netlist, code), code, sigma)
    return int(seed), corner_terms, sigmas, ratio, code


# background search
SEARCH_WIRES = ["vramp", "vref", "pg", "pc", "iramp", "iu"]


def search_supply(figures):
    """Supply terms of one background search from a run of the search charge deck."""
    # the deck's phases must be the logic's, or the charge belongs to another search
    for name, expected in (("wake_ns", recalibration.WAKE_TIME), ("bit_ns", recalibration.BIT_TIME)):
        if abs(value(figures, name) * 1e-9 - expected) > 5e-9:
            raise ModelInputError(f"{name} is {value(figures, name):g}, the logic's is {expected * 1e9:g}")
    if value(figures, "tail_ns") * 1e-9 < recalibration.RELEASE_TIME:
        raise ModelInputError("the run ends before the search's release")
    supply = recalibration.SearchSupply(idle=value(figures, "i_idle_ua") * 1e-6,
                                        wake=value(figures, "i_wake_ua") * 1e-6,
                                        bit=value(figures, "i_bit_ua") * 1e-6,
                                        release=value(figures, "q_release_fc") * 1e-15)
    if min(supply.idle, supply.wake, supply.bit) <= 0:
        raise ModelInputError("a supply current is not positive")
    return supply


def run_search_charge(folder, header, netlist, code):
    figures = simulate.run(DECKS / "search_charge.sp", Path(folder) / "search_charge", header, [netlist],
                           params={"code": int(code), "wake_cycles": model.BG_WAIT_CYCLES},
                           extra=[top_level_wire(net) for net in SEARCH_WIRES])
    return search_supply(figures)
