"""Decks on the kit's corner libraries, run in ngspice one thread each."""

import os
import re
import subprocess

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TOP = "perwa_lna"
SCHEMATICS = tuple(os.path.join(ROOT, "circuits", f"{cell}.spice") for cell in ("lna_core", "bias", TOP))
EXTRACTED = os.path.join(ROOT, "build", "extracted", f"{TOP}.spice")

# Nodes of each element letter that a placed body may hold; X takes all but its last positional token
NODE_COUNTS = {"c": 2, "d": 2, "i": 2, "l": 2, "r": 2, "v": 2, "m": 4}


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


def kit_header(process, passives, temperature, netlist=None):
    """The kit's corner libraries and the macro, as signoff writes them for one corner.

    netlist is the flat extracted macro; the default is the schematic hierarchy.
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
    for path in [netlist] if netlist else SCHEMATICS:
        if not os.path.isfile(path):
            raise SimulationError(f"{path}: no such netlist")
        lines.append(f".include {os.path.abspath(path)}")
    return "\n".join(lines)


def signoff_header():
    """Corner and cells that signoff hands to a command bench."""
    return "\n".join(f".include {os.environ[name]}" for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"))


def top_includes():
    return f".include {ROOT}/circuits/coils.spice"


# The macro between in and out on the supply vdd, with the integrator's coils on its coil pins
COILS = "Xcoils xp xt g1 d1 pk vdd coils"
MACRO = ["Xdut in out vdd 0 trim3 trim2 trim1 trim0 test pd xp xt g1 d1 pk perwa_lna", COILS]

# The integrator's bond pad at rfin, as every bench places it (datasheet, Input port)
PAD_CAPACITANCE = 32e-15
PAD = [f".param pad_capacitance={PAD_CAPACITANCE * 1e15:g}f", "Cpad in 0 {pad_capacitance}"]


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


# Netlists

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def deck_parameter(path, name):
    """Value of a .param in a deck as ngspice takes it, from the last line that sets it."""
    if not os.path.isfile(path):
        raise SimulationError(f"{path}: file not found")
    values = []
    with open(path) as file:
        for line in file:
            if line.lower().startswith(".param"):
                values += re.findall(rf"\b{name}\s*=\s*(\S+)", line, flags=re.IGNORECASE)
    if not values:
        raise SimulationError(f"{path}: no .param {name}")
    match = re.fullmatch(r"([0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)([fpnum]?)", values[-1].lower())
    if not match:
        raise SimulationError(f"{path}: {name}={values[-1]} is not a number with a scale letter")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def subcircuits(paths):
    """Ports and body lines of each subcircuit in the netlist files, by lower-case name.

    Continuation lines are joined and comments dropped.
    """
    found = {}
    for path in paths:
        if not os.path.isfile(path):
            raise SimulationError(f"{path}: no such netlist")
        with open(path) as file:
            lines = []
            for line in file.read().splitlines():
                line = line.split(";", 1)[0].rstrip()
                if line.startswith("+") and lines:
                    lines[-1] += " " + line[1:].strip()
                elif line.strip() and not line.lstrip().startswith("*"):
                    lines.append(line.strip())
        current = None
        for line in lines:
            tokens = line.split()
            keyword = tokens[0].lower()
            if keyword == ".subckt":
                if current or len(tokens) < 2:
                    raise SimulationError(f"{path}: unparsed subcircuit line {line!r}")
                current = tokens[1].lower()
                found[current] = ([token for token in tokens[2:] if "=" not in token], [])
            elif keyword == ".ends":
                current = None
            elif current:
                found[current][1].append(line)
        if current:
            raise SimulationError(f"{path}: subcircuit {current} has no .ends")
    return found


def element_nodes(line):
    """Node tokens of one element line, and the subcircuit that an X line instantiates."""
    tokens = line.split()
    letter = tokens[0][0].lower()
    if letter == "x":
        positional = [token for token in tokens[1:] if "=" not in token]
        if len(positional) < 2:
            raise SimulationError(f"unparsed instance {line!r}")
        return positional[:-1], positional[-1].lower()
    if letter not in NODE_COUNTS or len(tokens) <= NODE_COUNTS[letter]:
        raise SimulationError(f"unparsed element {line!r}")
    return tokens[1:NODE_COUNTS[letter] + 1], None


def is_flat(paths, name=TOP):
    """Whether the macro in the netlist files instantiates none of their other subcircuits."""
    circuits = subcircuits(paths)
    if name not in circuits:
        raise SimulationError(f"{', '.join(paths)}: no subcircuit {name}")
    return not any(line[0].lower() == "x" and element_nodes(line)[1] in circuits for line in circuits[name][1])


def holds_flat_macro(netlist):
    """Whether a netlist is given and holds the macro flat; without one a header holds the schematics."""
    return bool(netlist) and is_flat([netlist])


def inner(path, flat):
    """A net inside the macro by its schematic path (xbias.pbias), as the flat extracted macro joins it (xbias_pbias)."""
    return path.replace(".", "_") if flat else path


def placed(paths, nets, name=TOP):
    """The body of a flat subcircuit at a deck's top level, so that its inner nets can be forced.

    nets maps ports to the deck's nets; a port not in it keeps its name, and inner nets keep theirs.
    """
    circuits = subcircuits(paths)
    if name not in circuits:
        raise SimulationError(f"{', '.join(paths)}: no subcircuit {name}")
    ports, body = circuits[name]
    lower = [port.lower() for port in ports]
    unknown = [port for port in nets if port.lower() not in lower]
    if unknown:
        raise SimulationError(f"{name} has no ports {', '.join(unknown)}")
    renamed = {port: nets.get(port, port) for port in lower}
    lines = []
    for line in body:
        if line.startswith("."):
            raise SimulationError(f"{name}: unexpected line {line!r} in the body")
        nodes, instance = element_nodes(line)
        if instance in circuits:
            raise SimulationError(f"{name} is not flat: it instantiates {instance}")
        tokens = line.split()
        mapped = [renamed.get(node.lower(), node) for node in nodes]
        lines.append(" ".join([tokens[0], *mapped, *tokens[1 + len(nodes):]]))
    return lines
