"""Record of the ranging delay from signoff sim runs of the sp bench."""

import os
import re
import sys
import tomllib

import numpy as np

from perwa import rf, spice

CONFIG = os.path.join(spice.ROOT, "benches", "ranging_delay.toml")
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot")
SAMPLES = 10
SAMPLE_CORNER = "tt"

# ss_cold shares ss_hot's process, passives and supply, so ss_hot alone is run at both temperatures.
TEMPERATURE_CORNERS = ("tt", "ss_hot", "ff_cold", "ff_hot")
COLD = -40.0
HOT = 85.0

DELAYS = (("group_delay_6g5_ps", "Group delay at 6.5 GHz (ps)"), ("band_delay_ps", "Band delay (ps)"))
SHAPE = (("s21_ripple_db", "Gain ripple (dB)"), ("group_delay_variation_ps", "Group delay variation (ps)"))


class RangingError(ValueError):
    pass


# Runs and their decks

def configured_corners(path=CONFIG):
    with open(path, "rb") as file:
        corners = {corner["name"]: corner for corner in tomllib.load(file).get("corner", [])}
    missing = [name for name in CORNERS if name not in corners]
    if missing:
        raise RangingError(f"{path}: no corner {', '.join(missing)}")
    return corners


def bench_runs(folder, names):
    """Run folders of the sp bench in a signoff sim output, by name, exactly the names given."""
    bench = os.path.join(folder, "spec", "sp")
    if not os.path.isdir(bench):
        raise RangingError(f"{bench}: no runs of sp")
    found = set(os.listdir(bench))
    unknown = sorted(found - set(names))
    if unknown:
        raise RangingError(f"{bench}: run folder {unknown[0]} is not one of this record's runs")
    missing = [name for name in names if name not in found]
    if missing:
        raise RangingError(f"{bench}: no run {', '.join(missing)}")
    return {name: os.path.join(bench, name) for name in names}


def deck(folder):
    """Temperature, supply, seed and the kit's model sections of the deck that signoff ran."""
    path = os.path.join(folder, "run.sp")
    if not os.path.isfile(path):
        raise RangingError(f"{path}: file not found")
    with open(path) as file:
        text = file.read()
    temperatures = re.findall(r"^\.temp\s+(\S+)", text, flags=re.MULTILINE | re.IGNORECASE)
    seeds = re.findall(r"^\.option\b.*\bseed=(\d+)", text, flags=re.MULTILINE | re.IGNORECASE)
    sections = re.findall(r"^\.lib\s+\S*/corner\w+\.lib\s+(\w+)", text, flags=re.MULTILINE | re.IGNORECASE)
    if len(temperatures) != 1 or len(seeds) != 1 or not sections:
        raise RangingError(f"{path}: not one .temp, one seed and the kit's corner sections")
    return {"temperature": float(temperatures[0]), "supply": spice.deck_parameter(path, "vdd"),
            "seed": int(seeds[0]), "sections": sections}


def check_deck(folder, corner, temperature, mismatch):
    found = deck(folder)
    if found["temperature"] != temperature or abs(found["supply"] - corner["vdd"]) > 1e-9:
        raise RangingError(f"{folder}: ran at {found['temperature']:g} C and {found['supply']:g} V, "
                           f"expected {temperature:g} C and {corner['vdd']:g} V")
    process = [section for section in found["sections"] if section.startswith("mos_")]
    expected = f"mos_{corner['process']}" + ("_mismatch" if mismatch else "")
    if not process or set(process) != {expected}:
        raise RangingError(f"{folder}: transistor sections {process}, expected {expected}")
    if not mismatch and any(section.endswith("_mismatch") for section in found["sections"]):
        raise RangingError(f"{folder}: mismatch sections {found['sections']} in a run without samples")
    return found


def figures(folder):
    frequency, s = rf.code_run(folder, 8)
    return rf.delay_figures(frequency, s[:, 1, 0])


# Record

def markdown(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    return lines + ["| " + " | ".join(row) + " |" for row in rows]


def spread(values):
    return max(values) - min(values)


def corner_section(corners, runs):
    results = {name: figures(runs[name]) for name in CORNERS}
    columns = DELAYS + SHAPE
    rows = [[name] + [f"{results[name][key]:.2f}" for key, _ in columns] for name in CORNERS]
    rows.append(["spread"] + [f"{spread([results[name][key] for name in CORNERS]):.2f}" for key, _ in DELAYS]
                + ["", ""])
    return ["Corners, code 8", ""] + markdown(["Corner"] + [title for _, title in columns], rows)


def sample_section(corners, runs):
    names = [f"{SAMPLE_CORNER}_sample_{sample}" for sample in range(1, SAMPLES + 1)]
    decks = [check_deck(runs[name], corners[SAMPLE_CORNER], corners[SAMPLE_CORNER]["temp"], True)
             for name in names]
    seeds = [found["seed"] for found in decks]
    if len(set(seeds)) != SAMPLES:
        raise RangingError(f"the {SAMPLES} mismatch samples ran with seeds {seeds}, which repeat")
    sections = sorted({section for found in decks for section in found["sections"] if section.endswith("_mismatch")})

    results = [figures(runs[name]) for name in names]
    rows = [[str(sample)] + [f"{values[key]:.2f}" for key, _ in DELAYS]
            for sample, values in enumerate(results, start=1)]
    for label, statistic in (("spread", spread), ("standard deviation", lambda values: np.std(values, ddof=1))):
        rows.append([label] + [f"{statistic([values[key] for values in results]):.2f}" for key, _ in DELAYS])
    drawn = (f"Mismatch, {SAMPLES} samples at {SAMPLE_CORNER}, code 8. Each sample is one run of the deck with the "
             f"kit's sections {', '.join(sections)} and ngspice seed {min(seeds)} to {max(seeds)}, one a sample.")
    return [drawn, ""] + markdown(["Sample"] + [title for _, title in DELAYS], rows)


def temperature_section(corners, runs):
    rows = []
    changes = {key: [] for key, _ in DELAYS}
    for name in TEMPERATURE_CORNERS:
        corner = corners[name]
        cold = figures(runs[f"{name}_temp_{COLD:.1f}"])
        hot = figures(runs[f"{name}_temp_{HOT:.1f}"])
        passives = corner.get("res", "typical")
        row = [f"{corner['process']}, {passives} passives, {corner['vdd']:g} V"]
        for key, _ in DELAYS:
            change = hot[key] - cold[key]
            changes[key].append(change)
            row += [f"{cold[key]:.2f}", f"{hot[key]:.2f}", f"{change:+.2f}"]
        rows.append(row)
    rows.append(["largest \\|change\\|"] + sum(([" ", " ", f"{max(map(abs, changes[key])):.2f}"]
                                                for key, _ in DELAYS), []))
    header = ["Process point"]
    for _, title in DELAYS:
        figure, unit = title.rsplit(" ", 1)
        header += [f"{figure} at -40 C {unit}", f"at 85 C {unit}", f"change {unit}"]
    return ["Change from -40 to 85 C, code 8", ""] + markdown(header, rows)


def table(folder, config=CONFIG):
    corners = configured_corners(config)
    corner_folder = os.path.join(folder, "corners")
    temperature_folder = os.path.join(folder, "temperature")
    sample_names = [f"{SAMPLE_CORNER}_sample_{sample}" for sample in range(1, SAMPLES + 1)]
    corner_runs = bench_runs(corner_folder, [*CORNERS, *sample_names])
    temperature_runs = bench_runs(temperature_folder, [f"{name}_temp_{temperature:.1f}"
                                                       for name in TEMPERATURE_CORNERS for temperature in (COLD, HOT)])

    # Each run at its corner's supply, and at its temperature, with mismatch in the samples alone
    for name in CORNERS:
        check_deck(corner_runs[name], corners[name], corners[name]["temp"], False)
    for name in TEMPERATURE_CORNERS:
        for temperature in (COLD, HOT):
            check_deck(temperature_runs[f"{name}_temp_{temperature:.1f}"], corners[name], temperature, False)

    lines = corner_section(corners, corner_runs) + [""] + sample_section(corners, corner_runs) + [""]
    lines += temperature_section(corners, temperature_runs)
    return "\n".join(lines) + "\n"


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    if len(arguments) != 2 or arguments[0] != "table":
        print("usage: python3 -m perwa.ranging table FOLDER", file=sys.stderr)
        return 2
    try:
        text = table(arguments[1])
    except (ValueError, OSError) as error:
        print(f"perwa.ranging: {error}", file=sys.stderr)
        return 1
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
