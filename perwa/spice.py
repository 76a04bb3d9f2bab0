"""Decks on the kit's corner libraries, run in ngspice one thread each."""

import os
import re
import subprocess

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CELLS = ("lna_core", "bias")


class SimulationError(ValueError):
    pass


def kit_models():
    """The kit's ngspice folder under PDK_ROOT; there is no default, so that no other copy is run."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SimulationError("PDK_ROOT is not set; point it at the folder that holds ihp-sg13g2")
    folder = os.path.join(root, "ihp-sg13g2", "libs.tech", "ngspice")
    if not os.path.isdir(folder):
        raise SimulationError(f"PDK_ROOT={root} holds no ihp-sg13g2 ngspice models ({folder})")
    return folder


def kit_header(process, passives, temperature, cells=None):
    """The kit's corner libraries and the cells, as signoff writes them for one corner.

    cells lists the netlist files that hold the leaf cells; the default is their schematics.
    """
    models = os.path.join(kit_models(), "models")
    diode = process if process in ("tt", "ss", "ff") else "tt"
    lines = [
        f".lib {models}/cornerMOSlv.lib mos_{process}",
        f".lib {models}/cornerMOShv.lib mos_{process}",
        f".lib {models}/cornerRES.lib res_{passives}",
        f".lib {models}/cornerCAP.lib cap_{passives}",
        f".lib {models}/cornerHBT.lib hbt_{passives}",
        f".lib {models}/cornerDIO.lib dio_{diode}",
        f".temp {temperature}",
    ]
    cells = cells or [os.path.join(ROOT, "circuits", f"{cell}.spice") for cell in CELLS]
    for path in cells:
        if not os.path.isfile(path):
            raise SimulationError(f"{path}: no such netlist")
        lines.append(f".include {os.path.abspath(path)}")
    return "\n".join(lines)


def signoff_header():
    """Corner and cells that signoff hands to a command bench."""
    return "\n".join(f".include {os.environ[name]}" for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"))


def top_includes():
    return "\n".join(f".include {ROOT}/circuits/{name}.spice" for name in ("coils", "perwa_lna"))


# The macro between in and out on the supply vdd, with the integrator's coils on its coil pins
MACRO = ["Xdut in out vdd 0 trim3 trim2 trim1 trim0 test pd xp xt g1 d1 pk perwa_lna",
         "Xcoils xp xt g1 d1 pk vdd coils"]


def simulate(text, folder, name="run", models=()):
    """Run one deck in its own folder and return the figures that it echoes as 'name = value'.

    models lists compiled Verilog-A models to load beside the kit's.
    """
    osdi = os.path.join(kit_models(), "osdi")
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, ".spiceinit"), "w") as file:
        file.write("set num_threads=1\nset ng_nomodcheck\n")
        for model in ("mosvar", "psp103", "psp103_nqs", "r3_cmc"):
            file.write(f"osdi {osdi}/{model}.osdi\n")
        for model in models:
            if not os.path.isfile(model):
                raise SimulationError(f"{model}: no compiled model; run make model")
            file.write(f"osdi {os.path.abspath(model)}\n")
    with open(os.path.join(folder, f"{name}.sp"), "w") as file:
        file.write(text)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    with open(os.path.join(folder, f"{name}.log"), "w") as file:
        file.write(log)
    return parse_figures(log, result.returncode, folder)


def parse_figures(log, returncode, where):
    errors = [line for line in log.splitlines() if re.match(r"\s*Error", line)]
    if returncode != 0 or errors:
        raise SimulationError(f"{where}: ngspice failed: {(errors or ['exit %d' % returncode])[0].strip()}")
    figures = {}
    for match in re.finditer(r"^(\w+) = (\S+)\s*$", log, re.MULTILINE):
        try:
            figures[match.group(1)] = float(match.group(2))
        except ValueError:
            raise SimulationError(f"{where}: unparsed figure line {match.group(0)!r}") from None
    return figures
