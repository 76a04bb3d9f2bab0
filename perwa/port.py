"""Gain, match and noise figure of the input-port bench, with port 1 at the package pin."""

import os
import sys

from perwa import rf, spice

# Cases as the deck names its files, with the wire's inductance in pH
APPLICATION = "application"
WIRES = {f"wire_{picohenry}ph": picohenry * 1e-12 for picohenry in (0, 300, 600, 1000, 1500)}
CASES = (*WIRES, APPLICATION)
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot")

PORT_VECTORS = ("v(p1)", "v(p2)", "v(pin)", "v(out)")
PACKAGE_PIN = "v(pin)"
FIGURES = (("s21_min_db", "Lowest S21 (dB)"), ("s11_max_db", "Highest S11 (dB)"),
           ("nf_max_db", "Highest NF (dB)"))
WORST = {"s21_min_db": min, "s11_max_db": max, "nf_max_db": max}


def case_figures(directory, case):
    files = [os.path.join(directory, f"{case}_port{port}.txt") for port in (1, 2)]
    port1, port2 = (rf.read_table(path, PORT_VECTORS, complex_values=True) for path in files)
    rf.check_points(port1, rf.BAND)
    s = rf.s_parameters(port1, port2, input_vector=PACKAGE_PIN)

    noise = rf.read_table(os.path.join(directory, f"{case}_noise.txt"), rf.NOISE_VECTORS,
                          complex_values=False)
    rf.check_points(noise, rf.BAND)
    nf = rf.noise_figure_db(noise.vectors["inoise_spectrum"])
    return {
        "s21_min_db": rf.band_min(port1.frequency, rf.db(s[:, 1, 0]), *rf.BAND),
        "s11_max_db": rf.band_max(port1.frequency, rf.db(s[:, 0, 0]), *rf.BAND),
        "nf_max_db": rf.band_max(noise.frequency, nf, *rf.BAND),
    }


def figures(directory):
    return {case: case_figures(directory, case) for case in CASES}


# Record of runs at the five corners

def board_capacitance(folder):
    """The board capacitor of a run, as set in the deck that signoff ran."""
    return spice.deck_parameter(os.path.join(folder, "run.sp"), "board_capacitance")


def corner_runs(folder):
    """Run folders of the bench in a signoff sim output, one for each corner, in CORNERS order."""
    bench = os.path.join(folder, "spec", "input_port")
    if not os.path.isdir(bench):
        raise rf.RfError(f"{bench}: no runs of input_port")
    runs = {}
    for entry in sorted(os.listdir(bench)):
        corner = next((corner for corner in CORNERS if entry == corner or entry.startswith(corner + "_")), None)
        if corner is None or corner in runs:
            raise rf.RfError(f"{bench}: run folder {entry} is not one run of a known corner")
        runs[corner] = os.path.join(bench, entry)
    missing = [corner for corner in CORNERS if corner not in runs]
    if missing:
        raise rf.RfError(f"{bench}: no run at {', '.join(missing)}")
    return {corner: runs[corner] for corner in CORNERS}


def case_title(case, capacitance):
    if case == APPLICATION:
        return f"Application, 1 nH of wire with {capacitance * 1e15:g} fF at the package pin"
    return f"Wire of {WIRES[case] * 1e9:g} nH, no board capacitor"


def case_label(case, capacitance):
    if case == APPLICATION:
        return f"1 nH, {capacitance * 1e15:g} fF"
    return f"{WIRES[case] * 1e9:g} nH"


def worst(results):
    return {name: WORST[name](figures[name] for figures in results.values()) for name, _ in FIGURES}


def table(folder):
    runs = corner_runs(folder)
    capacitances = {board_capacitance(path) for path in runs.values()}
    if len(capacitances) != 1:
        raise rf.RfError(f"{folder}: the corners ran with different board capacitors")
    capacitance = capacitances.pop()
    results = {corner: figures(path) for corner, path in runs.items()}

    def row(label, values):
        return f"{label:14}" + "".join(f"{values[name]:19.2f}" for name, _ in FIGURES)

    titles = "".join(f"{title:>19}" for _, title in FIGURES)
    lines = []
    worst_rows = {}
    for case in CASES:
        by_corner = {corner: results[corner][case] for corner in CORNERS}
        worst_rows[case] = worst(by_corner)
        lines += [case_title(case, capacitance), f"{'Corner':14}{titles}"]
        lines += [row(corner, values) for corner, values in by_corner.items()]
        lines += [row("worst", worst_rows[case]), ""]

    lines += ["Worst over the five corners", f"{'Case':14}{titles}"]
    lines += [row(case_label(case, capacitance), worst_rows[case]) for case in CASES]
    return "\n".join(lines) + "\n"


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    if arguments[:1] == ["table"]:
        if len(arguments) != 2:
            print("usage: python3 -m perwa.port table FOLDER", file=sys.stderr)
            return 2
        try:
            text = table(arguments[1])
        except (ValueError, OSError) as error:
            print(f"perwa.port: {error}", file=sys.stderr)
            return 1
        print(text, end="")
        return 0

    if len(arguments) > 1:
        print("usage: python3 -m perwa.port [DIR] | table FOLDER", file=sys.stderr)
        return 2
    directory = arguments[0] if arguments else os.environ.get("SIGNOFF_DIR") or "."
    try:
        results = figures(directory)
    except (ValueError, OSError) as error:
        print(f"perwa.port: {error}", file=sys.stderr)
        return 1
    for case, values in results.items():
        for name, value in values.items():
            print(f"{case}_{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
