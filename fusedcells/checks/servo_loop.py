# ----------------------------------------------------------------------------
# servo_loop.py : loop gain of the P gate servo, broken at its input
# ----------------------------------------------------------------------------

import argparse
import cmath
import math
import os
import shutil
import subprocess
import sys
import tempfile
import tomllib
from pathlib import Path

SERVO = ".SUBCKT fastlock_cp_servo"

# the servo's inputs on RPL, N pair and P pair, and the same broken off RPL
INPUTS = ("xm_in_p\n+ MA RPL T VSS", "xm_pin_p\n+ DA RPL TP VDD")
BROKEN_INPUTS = tuple(line.replace(" RPL ", " RPLI ") for line in INPUTS)

# RPLI follows RPL at DC through the choke and takes the AC drive through the capacitor
BREAK = "lbreak RPLI RPL 1e9\ncinj RPLI inj 1\nvinj inj 0 dc 0 ac 1\n"

LEVELS = (0.5, 0.9, 1.3)
MIN_MARGIN_DEG = 45.0

# the kit's corner sections, with the passives of the corner's own res and cap
MODELS = """.param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1
.include {kit}/continuous/parameters_fet_{process}.spice
.include {kit}/continuous/parameters_res_{res}.spice
.include {kit}/continuous/parameters_cap_{cap}.spice
.include {kit}/continuous/models_global.spice
.include {kit}/continuous/models_fet.spice
.include {kit}/continuous/models_bjt.spice
.include {kit}/continuous/models_diodes.spice
.include {kit}/continuous/models_resistors.spice
.include {kit}/continuous/models_capacitors.spice
.include {kit}/corners/{process}.spice
.include {kit}/corners/{process}/specialized_cells.spice
.include {kit}/rescap/res_{rescap_res}__cap_{rescap_cap}.spice
.include {kit}/rescap/res_{rescap_res}__cap_{rescap_cap}__lin.spice
"""
PASSIVES = {None: ("nom", "typical"), "high": ("high", "high"), "low": ("low", "low")}

DECK = """* servo loop gain at {corner}, CPOUT {cpout} V, UP steered to CPOUT
{models}
.temp {temp}
.param vdd={vdd} vddl={vddl} iref=10u
.include {netlist}
vdd  vdd   0 {{vdd}}
vddl vddl  0 {{vddl}}
iref vdd   iref {{iref}}
vcp  cpout 0 {cpout}
vup  up_l  0 {{vddl}}
vdn  dn_l  0 0
vfl  fl_l  0 0
rfl  rz    cpout 10k
xcp vdd vddl 0 iref up_l dn_l fl_l cpout rz fastlock_cp
.options klu
.control
ac dec 20 1k 1g
let loop = -v(xcp.rpl)
wrdata {data} loop
.endc
.end
"""


class LoopError(Exception):
    pass


def broken(netlist: str) -> str:
    """The block's netlist with the servo's input split from RPL and driven."""
    start = netlist.find(SERVO)
    end = netlist.find(".ENDS", start)
    if start < 0 or end < 0:
        raise LoopError("the netlist has no servo subcircuit")
    body = netlist[start:end]
    for line, broken_line in zip(INPUTS, BROKEN_INPUTS):
        if body.count(line) != 1 or netlist.count(line) != 1:
            raise LoopError(f"the servo's input {line.split()[0]} is not found exactly once")
        body = body.replace(line, broken_line)
    return netlist[:start] + body + BREAK + netlist[end:]


def margin(frequencies: list[float], gain: list[complex]) -> dict:
    """Gain at the lowest frequency, unity-gain frequency and phase margin at the first fall through 1."""
    if len(frequencies) < 2 or len(frequencies) != len(gain):
        raise LoopError("the loop gain has too few points")
    for frequency, value in zip(frequencies, gain):
        if not (math.isfinite(frequency) and math.isfinite(value.real) and math.isfinite(value.imag)):
            raise LoopError("the loop gain holds a value that is not finite")
    if any(b <= a for a, b in zip(frequencies, frequencies[1:])):
        raise LoopError("the frequencies are not rising")
    if abs(gain[0]) <= 1:
        raise LoopError(f"the loop gain starts at {abs(gain[0]):.3g}, not above 1")

    # phase unwrapped from the lowest frequency
    phases = [math.degrees(cmath.phase(gain[0]))]
    for value in gain[1:]:
        step = math.degrees(cmath.phase(value)) - phases[-1]
        phases.append(phases[-1] + step - 360 * round(step / 360))

    for k in range(1, len(gain)):
        high, low = abs(gain[k - 1]), abs(gain[k])
        if high >= 1 > low:
            share = math.log(high) / (math.log(high) - math.log(low))
            log_f = math.log(frequencies[k - 1]) + share * (math.log(frequencies[k]) - math.log(frequencies[k - 1]))
            phase = phases[k - 1] + share * (phases[k] - phases[k - 1])
            return {"low_gain": abs(gain[0]), "unity_mhz": math.exp(log_f) / 1e6, "phase_margin_deg": 180 + phase}
    raise LoopError("the loop gain never falls through 1")


def margin_misses(figures: dict, minimum: float = MIN_MARGIN_DEG) -> list[str]:
    value = figures.get("phase_margin_deg")
    if not isinstance(value, float) or not math.isfinite(value):
        return [f"phase margin not read ({value!r})"]
    if value < minimum:
        return [f"phase margin {value:.1f} deg below {minimum:g} deg"]
    return []


def read_data(path: Path) -> tuple[list[float], list[complex]]:
    frequencies, gain = [], []
    for line in path.read_text().splitlines():
        fields = line.split()
        if not fields:
            continue
        try:
            frequency, real, imag = (float(field) for field in fields)
        except ValueError:
            raise LoopError(f"{path}: line {line!r} is not a frequency and a complex gain") from None
        frequencies.append(frequency)
        gain.append(complex(real, imag))
    return frequencies, gain


def models(corner: dict, kit: Path) -> str:
    res, cap = corner.get("res"), corner.get("cap")
    if res not in PASSIVES or cap not in PASSIVES:
        raise LoopError(f"corner {corner.get('name')}: passives {res!r} and {cap!r} are not known")
    return MODELS.format(kit=kit, process=corner["process"], res=PASSIVES[res][0], cap=PASSIVES[cap][0],
                         rescap_res=PASSIVES[res][1], rescap_cap=PASSIVES[cap][1])


def run(netlist: Path, corner: dict, cpout: float, folder: Path, kit: Path) -> dict:
    if shutil.which("ngspice") is None:
        raise LoopError("ngspice is not on PATH")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "broken.spice").write_text(broken(netlist.read_text()))
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\n")
    data = folder / "loop.txt"
    deck = DECK.format(corner=corner["name"], cpout=cpout, models=models(corner, kit),
                       temp=corner["temp"], vdd=corner["vdd"], vddl=corner["params"]["vddl"],
                       netlist=folder / "broken.spice", data=data)
    (folder / "loop.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "loop.sp"], cwd=folder, capture_output=True, text=True, timeout=300)
    if done.returncode or not data.is_file():
        raise LoopError(f"ngspice failed at {corner['name']}, CPOUT {cpout} V: {done.stdout[-300:]}")
    return margin(*read_data(data))


def kit_models() -> Path:
    if "PDK_ROOT" not in os.environ:
        raise LoopError("PDK_ROOT is not set")
    kit = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined"
    if not (kit / "continuous" / "models_fet.spice").is_file():
        raise LoopError(f"{kit} holds no continuous models")
    return kit


def corners(limits: Path) -> list[dict]:
    found = tomllib.loads(limits.read_text()).get("corner", [])
    if not found:
        raise LoopError(f"{limits} has no corner")
    return found


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m fusedcells.checks.servo_loop")
    parser.add_argument("--netlist", default="netlists/fastlock_cp.spice")
    parser.add_argument("--limits", default="signoff/fastlock_cp.limits.toml")
    args = parser.parse_args(argv)
    misses = []
    try:
        kit = kit_models()
        with tempfile.TemporaryDirectory() as scratch:
            for corner in corners(Path(args.limits)):
                for cpout in LEVELS:
                    folder = Path(scratch) / f"{corner['name']}_{cpout}"
                    figures = run(Path(args.netlist).resolve(), corner, cpout, folder, kit)
                    print(f"servo_loop {corner['name']} CPOUT {cpout} V: gain_1khz={figures['low_gain']:.0f}, "
                          f"unity_mhz={figures['unity_mhz']:.2f}, phase_margin_deg={figures['phase_margin_deg']:.1f}")
                    misses += [f"{corner['name']} {cpout} V: {miss}" for miss in margin_misses(figures)]
    except (LoopError, OSError, tomllib.TOMLDecodeError, KeyError) as error:
        print(f"servo_loop: {error}", file=sys.stderr)
        return 2
    for miss in misses:
        print(f"servo_loop: {miss}", file=sys.stderr)
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
