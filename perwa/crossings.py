"""Recorded runs of the sp, startup and wakeup benches at the crossings of the corners."""

import math
import os
import re
import shutil
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass

from perwa import rf, wakeup
from perwa.spice import (ROOT, SCHEMATICS, SimulationError, holds_flat_macro, inner, kit_header, parse_figures,
                         simulate)
from perwa.trim import MID_CODE, TABLE, TEMPERATURE, bits, deck, lookup, point_result, read_table

WORKERS = int(os.environ.get("PERWA_WORKERS", "2"))
CONFIG = os.path.join(ROOT, "signoff", "perwa.toml")
# The start-up rows startup_leg and startup_reference stand in the bias block's configuration
BIAS_CONFIG = os.path.join(ROOT, "signoff", "bias.toml")
FOLDER = os.path.join(ROOT, "build", "crossings")

LOW_SUPPLY = 1.08
HIGH_SUPPLY = 1.32
COLD = -40
HOT = 85

# Codes of the sp bench's loop, in the order that it runs them
BENCH_CODES = (0, 15, 8)

# Judged figures and their rows
SP_ROWS = {"s21_min_db": "s21_band", "s11_max_db": "s11_band", "k_min": "stability_k", "delta_max": "stability_delta"}
STARTUP_ROWS = {"idd_ma": "startup", "startup_leg_pct": "startup_leg", "reference_change_pct": "startup_reference"}
WAKEUP_ROWS = {"pd_current_ua": "power_down", "wake_time_us": "wake_up"}
BENCH_ROWS = {"sp": SP_ROWS, "startup": STARTUP_ROWS, "wakeup": WAKEUP_ROWS}

# The specification asks for K above 1 and |delta| below 1, so equality misses.
STRICT_ROWS = ("stability_k", "stability_delta")

# Figure, column title, format and the name of a miss
COLUMNS = [
    ("s21_min_db", "Lowest S21 (dB)", "{:.2f}", "S21"),
    ("s11_max_db", "Highest S11 (dB)", "{:.2f}", "S11"),
    ("k_min", "Lowest K", "{:.3f}", "K"),
    ("delta_max", "Highest \\|delta\\|", "{:.3f}", "\\|delta\\|"),
    ("idd_ma", "Supply current (mA)", "{:.2f}", "start-up current"),
    ("startup_leg_pct", "Start-up leg (%)", "{:.3g}", "start-up leg"),
    ("reference_change_pct", "Reference change (%)", "{:.3g}", "reference change"),
    ("pd_current_ua", "Power-down current (uA)", "{:.3f}", "power-down current"),
    ("wake_time_us", "Wake-up (us)", "{:.3f}", "wake-up"),
    ("fast_settle_us", "Fast settle (us)", "{:.3f}", ""),
]


@dataclass
class Case:
    bench: str
    process: str
    passives: str
    temperature: float
    supply: float
    code: int = MID_CODE
    corner: str = ""
    from_table: bool = False

    def name(self):
        return f"{self.bench}_{self.process}_{self.passives}_{self.temperature:g}C_{self.supply:g}V_code{self.code}"


# Configuration

def configuration(path=CONFIG):
    """CI corners, spice options and spec rows of the sign-off configuration and its include, with
    the bias block's own rows."""
    with open(path, "rb") as file:
        main = tomllib.load(file)
    with open(os.path.join(ROOT, main["include"]), "rb") as file:
        limits = tomllib.load(file)
    with open(BIAS_CONFIG, "rb") as file:
        bias = tomllib.load(file)
    corners = main.get("corner", []) + limits.get("corner", [])
    rows = {row["name"]: row for row in bias.get("spec", []) + main.get("spec", []) + limits.get("spec", [])}
    return corners, main.get("spice", {}).get("options", ""), rows


def crossing_cases():
    cases = []
    for process, temperature in (("ss", COLD), ("ff", HOT)):
        for passives in ("bcs", "wcs"):
            cases += [Case(bench, process, passives, temperature, LOW_SUPPLY) for bench in ("sp", "startup")]
    for process in ("sf", "fs"):
        for temperature in (COLD, HOT):
            for passives in ("bcs", "wcs"):
                cases += [Case("sp", process, passives, temperature, supply) for supply in (LOW_SUPPLY, HIGH_SUPPLY)]
    cases += [Case("sp", "ss", passives, COLD, HIGH_SUPPLY) for passives in ("typ", "wcs")]

    # The most leakage and the slowest wake-up
    cases += [Case("wakeup", "ff", "bcs", HOT, HIGH_SUPPLY), Case("wakeup", "ss", "wcs", COLD, LOW_SUPPLY)]
    return cases


def corner_point(corner):
    """Process and passives of a CI corner, which kit_header writes as one passive corner for res, cap and hbt."""
    passives = {corner.get(kind, "typ") for kind in ("res", "cap", "hbt")}
    if len(passives) != 1 or "params" in corner:
        raise SimulationError(f"corner {corner['name']}: mixed passives or parameters, which kit_header cannot write")
    return corner["process"], passives.pop()


def corner_cases(corner, table_code):
    process, passives = corner_point(corner)
    return [Case("sp", process, passives, corner["temp"], corner["vdd"], code, corner["name"])
            for code in (0, 15)] + [
        Case("sp", process, passives, corner["temp"], corner["vdd"], table_code, corner["name"], True)] + [
        Case("wakeup", process, passives, temperature, corner["vdd"], code, corner["name"])
        for code in (0, 15) for temperature in (COLD, HOT)]


# Decks

def bench_deck(bench, header, supply, options, last_code=None, code=None, flat=False):
    """A bench's own deck on one corner's header, as signoff hands it over, at another supply.

    flat says whether the header holds the flat extracted macro, whose inner nets the deck then
    names as signoff renames them.
    """
    with open(os.path.join(ROOT, "benches", f"{bench}.sp")) as file:
        lines = file.read().splitlines()
    # The header holds the macro, so a deck's own copies go, as signoff drops them
    own = {os.path.relpath(path, ROOT) for path in SCHEMATICS}
    lines = [line for line in lines if not (re.match(r"\s*\.include\s", line, re.IGNORECASE)
                                            and line.split()[1] in own)]
    if flat:
        lines = [flat_names(line) for line in lines]
    title, body = lines[0], [absolute_include(line) for line in lines[1:]]
    if last_code is not None:
        body = codes_last(body, last_code)
    if code is not None:
        body = tied_code(body, code)
    ends = [index for index, line in enumerate(body) if line.strip().lower() == ".end"]
    if not ends:
        raise SimulationError(f"benches/{bench}.sp: no .end line")

    # The last .param of vdd wins, as in the decks that signoff writes.
    end = ends[-1]
    options = [f".options {options}"] if options else []
    return "\n".join([title, header, *options, *body[:end], f".param vdd={supply}", *body[end:]]) + "\n"


def flat_names(line):
    """A line with each net inside the macro's instance (xdut.xbias.pbias) named as in the flat macro."""
    return re.sub(r"\b(xdut)\.([\w.]+)", lambda match: f"{match.group(1)}.{inner(match.group(2), True)}", line,
                  flags=re.IGNORECASE)


def absolute_include(line):
    match = re.match(r"(\s*\.include\s+)(\S+)(.*)", line, re.IGNORECASE)
    if not match or os.path.isabs(match.group(2)):
        return line
    return match.group(1) + os.path.join(ROOT, match.group(2)) + match.group(3)


def codes_last(lines, code):
    """The sp bench's code loop with one code last, so that the operating point after it is that code's."""
    loop = "foreach code " + " ".join(str(each) for each in BENCH_CODES)
    found = [index for index, line in enumerate(lines) if line.strip() == loop]
    if len(found) != 1:
        raise SimulationError(f"sp bench: no single line '{loop}' to reorder")
    order = [each for each in BENCH_CODES if each != code] + [code]
    replacement = ["foreach code " + " ".join(str(each) for each in order)]
    if code not in BENCH_CODES:
        replacement += [f"  if $code = {code}"]
        replacement += [f"    alterparam {name}={value}" for name, value in bits(code).items()]
        replacement += ["  end"]
    index = found[0]
    return lines[:index] + replacement + lines[index + 1:]


def tied_code(lines, code):
    """A deck whose trim pins are tied through resistors, with the ties of another code."""
    found = 0
    result = []
    for line in lines:
        match = re.fullmatch(r"Rtrim(\d) trim\1 (vdd|0) 10k", line.strip())
        if match:
            found += 1
            line = f"Rtrim{match.group(1)} trim{match.group(1)} {'vdd' if bits(code)[f'bit{match.group(1)}'] else '0'} 10k"
        result.append(line)
    if found != 4:
        raise SimulationError(f"{found} tied trim pins in the deck, expected 4")
    return result


# Runs

def table_code(process, passives, rows, folder, netlist):
    """Code of the committed table for one process and passives, from the trim deck's reading."""
    where = os.path.join(folder, f"reading_{process}_{passives}")
    flat = holds_flat_macro(netlist)
    reading, _ = point_result(simulate(deck(kit_header(process, passives, TEMPERATURE, netlist), flat), where), where)
    code, note = lookup(rows, reading)
    return reading, code, note


def measure(case, options, folder, netlist):
    if case.code is None:
        raise SimulationError("no table code, since the reading failed")
    where = os.path.join(folder, case.name())
    header = kit_header(case.process, case.passives, case.temperature, netlist)
    flat = holds_flat_macro(netlist)
    if case.bench == "startup":
        printed = simulate(bench_deck("startup", header, case.supply, options, flat=flat), where)
        figures = {name: printed.get(name) for name in STARTUP_ROWS}
    elif case.bench == "wakeup":
        simulate(bench_deck("wakeup", header, case.supply, options, code=case.code, flat=flat), where)
        printed = wakeup.figures(wakeup.read(where))
        figures = {name: printed[name] for name in ("pd_current_ua", "wake_time_us", "fast_settle_us")}
    else:
        printed = simulate(bench_deck("sp", header, case.supply, options, case.code if case.corner else None, flat=flat),
                           where)
        figures = rf.code_figures(where, case.code) if case.corner else rf.sp_figures(where)
        figures = {name: figures[name] for name in SP_ROWS}
        figures["idd_ma"] = printed.get("idd_ma")
    for name, value in figures.items():
        if value is None:
            raise SimulationError(f"{where}: no {name} printed")
        if not math.isfinite(value):
            raise SimulationError(f"{where}: {name} is not a finite number ({value})")
    return figures


def misses(case, figures, rows):
    missed = []
    for figure, row_name in BENCH_ROWS[case.bench].items():
        row = rows[row_name]
        value = figures[figure]
        strict = row_name in STRICT_ROWS
        if "min" in row and (value < row["min"] or (strict and value == row["min"])):
            missed.append(figure)
        if "max" in row and (value > row["max"] or (strict and value == row["max"])):
            missed.append(figure)
    return missed


# Report

def case_cells(case):
    code = "none" if case.code is None else str(case.code)
    code += " (table)" if case.from_table else ""
    return [case.corner, case.bench, case.process, case.passives, f"{case.temperature:g} C", f"{case.supply:g} V", code]


def figure_cells(figures, missed):
    cells = []
    for name, _, form, _ in COLUMNS:
        if name not in figures:
            cells.append("")
        else:
            cells.append(form.format(figures[name]) + (" miss" if name in missed else ""))
    return cells


def guarded(work, *arguments):
    """The result of one case, or the error that stopped it, so that one failed case leaves the rest."""
    try:
        return work(*arguments), None
    except (ValueError, OSError, KeyError) as error:
        return None, str(error)


def print_table(header, rows):
    print("| " + " | ".join(header) + " |")
    print("|" + "---|" * len(header))
    for row in rows:
        print("| " + " | ".join(row) + " |")


def run(netlist=None, folder=FOLDER):
    corners, options, rows = configuration()
    table_rows, _ = read_table(TABLE)
    shutil.rmtree(folder, ignore_errors=True)
    os.makedirs(folder)

    # Table codes from the trim deck's reading
    points = sorted({corner_point(corner) for corner in corners})
    with ThreadPoolExecutor(WORKERS) as pool:
        readings = dict(zip(points, pool.map(lambda point: guarded(table_code, *point, table_rows, folder, netlist), points)))

    cases = crossing_cases()
    for corner in corners:
        result, _ = readings[corner_point(corner)]
        cases += corner_cases(corner, result[1] if result else None)
    with ThreadPoolExecutor(WORKERS) as pool:
        results = list(pool.map(lambda case: guarded(measure, case, options, folder, netlist), cases))

    print("Codes of the committed trim table, from the trim deck's reading at 1.2 V and 27 C:")
    print()
    lines = []
    failures = 0
    for (process, passives), (result, error) in readings.items():
        if error:
            failures += 1
            lines.append([process, passives, "", f"failed to run: {error}"])
        else:
            reading, code, note = result
            lines.append([process, passives, f"{reading:.3f}", f"{code}" + (f" ({note})" if note else "")])
    print_table(["Process", "Passives", "Reading (mA)", "Code"], lines)
    print()
    print("The sp rows without a CI corner give S21, S11 and the supply current at code 8, and K and |delta| "
          "over codes 0, 8 and 15, as the bench does in CI. The rows of a CI corner give every figure at "
          "their own code. The startup rows run at code 8. A figure that misses its row of the specification "
          "or a start-up goal of the sign-off configuration is marked as a miss.")
    print()

    lines = []
    missed_cases = 0
    failed_cases = 0
    for case, (figures, error) in zip(cases, results):
        if error:
            failed_cases += 1
            missed_cases += 1
            lines.append(case_cells(case) + [""] * len(COLUMNS) + [f"failed to run: {error}"])
            continue
        missed = misses(case, figures, rows)
        missed_cases += bool(missed)
        verdict = "misses " + ", ".join(label for name, _, _, label in COLUMNS if name in missed) if missed else "meets"
        lines.append(case_cells(case) + figure_cells(figures, missed) + [verdict])
    print_table(["CI corner", "Bench", "Process", "Passives", "Temperature", "Supply", "Code"]
                + [title for _, title, _, _ in COLUMNS] + ["Result"], lines)
    print()
    print(f"Cases: {len(cases)}. Misses: {missed_cases}, of which {failed_cases} failed to run.")
    return 1 if failures or failed_cases else 0


# Trim samples

def samples(folder):
    """Per-sample figures of a signoff sim run of the trim bench with mismatch samples."""
    runs = os.path.join(folder, "spec", "trim")
    found = []
    for name in os.listdir(runs) if os.path.isdir(runs) else []:
        match = re.fullmatch(r"(\w+?)_sample_(\d+)", name)
        if match:
            found.append((match.group(1), int(match.group(2)), name))
    if not found:
        raise SimulationError(f"{runs}: no sample runs")

    lines = []
    for corner, sample, name in sorted(found):
        where = os.path.join(runs, name)
        with open(os.path.join(where, "command.log")) as file:
            figures = parse_figures(file.read(), 0, where)
        values = [figures.get(key) for key in ("idd_ma", "code", "s21_spread_db", "s21_error_db")]
        if None in values:
            raise SimulationError(f"{where}: the trim bench printed {sorted(figures)}")
        reading, code, spread, error = values
        lines.append([corner, str(sample), f"{reading:.4f}", f"{code:.0f}", f"{spread:.4f}", f"{error:.4f}"])
    print()
    print_table(["Corner", "Sample", "Reading (mA)", "Code", "Error before trim (dB)", "Error after trim (dB)"], lines)


def main(argv):
    try:
        if argv[1:2] == ["run"] and len(argv) <= 3:
            return run(*argv[2:])
        if len(argv) == 3 and argv[1] == "samples":
            samples(argv[2])
            return 0
    except (ValueError, OSError, KeyError) as error:
        print(f"perwa.crossings: {error}", file=sys.stderr)
        return 1
    print("usage: python3 -m perwa.crossings run [NETLIST] | samples FOLDER", file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv))
