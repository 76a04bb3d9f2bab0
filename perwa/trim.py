"""Production trim of Perwa from one supply-current reading."""

import csv
import io
import os
import re
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
KIT_MODELS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "ngspice")
TABLE = os.path.join(ROOT, "trim", "table.csv")
BUILT_TABLE = os.path.join(ROOT, "build", "trim", "table.csv")
POINTS = os.path.join(ROOT, "build", "trim", "points.csv")

MID_CODE = 8
CODES = range(16)
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
PASSIVES = ("typ", "bcs", "wcs")
SUPPLY = 1.2
TEMPERATURE = 27
LIMIT_DB = 1.0
WORKERS = int(os.environ.get("PERWA_WORKERS", "4"))


class TrimError(ValueError):
    pass


# Decks

def kit_header(process, passives):
    """The kit's corner libraries, as signoff writes them for one corner."""
    models = os.path.join(KIT_MODELS, "models")
    dio = process if process in ("tt", "ss", "ff") else "tt"
    return "\n".join([
        f".lib {models}/cornerMOSlv.lib mos_{process}",
        f".lib {models}/cornerMOShv.lib mos_{process}",
        f".lib {models}/cornerRES.lib res_{passives}",
        f".lib {models}/cornerCAP.lib cap_{passives}",
        f".lib {models}/cornerHBT.lib hbt_{passives}",
        f".lib {models}/cornerDIO.lib dio_{dio}",
        f".temp {TEMPERATURE}",
        f".include {ROOT}/circuits/lna_core.spice",
        f".include {ROOT}/circuits/bias.spice",
    ])


def bits(code):
    return {f"bit{bit}": (code >> bit) & 1 for bit in range(4)}


def deck(header, reading=True, codes=CODES):
    """Mid-code reading in test mode, then S21 at 6.5 GHz at each code in normal mode."""
    parameters = " ".join(f"{name}={value}" for name, value in bits(MID_CODE).items())
    lines = [
        "Perwa trim point",
        header,
        f".param vdd={SUPPLY} test_level=1 {parameters}",
        f".include {ROOT}/circuits/coils.spice",
        f".include {ROOT}/circuits/lna.spice",
        "Vdd vdd 0 dc {vdd} pwl(0 0 100u {vdd} 300u {vdd})",
        "Xdut in out vdd 0 trim3 trim2 trim1 trim0 test lna",
    ]
    for bit in range(4):
        lines.append(f"Vtrim{bit} drive{bit} 0 {{vdd*bit{bit}}}")
        lines.append(f"Rtrim{bit} drive{bit} trim{bit} 10k")
    lines += [
        "Vtest drive_test 0 {vdd*test_level}",
        "Rtest drive_test test 10k",
        "Vport1 p1 0 dc 0 ac 1",
        "Rport1 p1 in 50",
        "Rport2 out 0 50",
        "Cmixer out 0 100f",
        ".nodeset v(xdut.xbias.pbias)=0.65 v(xdut.xbias.nbias)=0.55",
        ".control",
        "set num_threads=1",
    ]
    if reading:
        lines += [
            "tran 1u 300u",
            "meas tran idd_average avg i(vdd) from=250u to=300u",
            "let reading = -idd_average*1000",
            'echo "reading_ma = $&reading"',
        ]
    lines.append("alterparam test_level=0")
    for code in codes:
        lines += [f"alterparam {name}={value}" for name, value in bits(code).items()]
        lines += [
            "reset",
            "ac lin 1 6.5G 6.5G",
            "let gain = db(2*v(out))",
            f'echo "s21_code{code}_db = $&gain"',
        ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def simulate(text, folder):
    """Run one deck in its own folder and return the figures that it echoes."""
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, ".spiceinit"), "w") as file:
        file.write("set num_threads=1\nset ng_nomodcheck\n")
        for model in ("mosvar", "psp103", "psp103_nqs", "r3_cmc"):
            file.write(f"osdi {KIT_MODELS}/osdi/{model}.osdi\n")
    with open(os.path.join(folder, "trim.sp"), "w") as file:
        file.write(text)
    result = subprocess.run(["ngspice", "-b", "trim.sp"], cwd=folder, capture_output=True, text=True)
    with open(os.path.join(folder, "trim.log"), "w") as file:
        file.write(result.stdout + result.stderr)
    return parse_figures(result.stdout + result.stderr, result.returncode, folder)


def parse_figures(log, returncode, where):
    errors = [line for line in log.splitlines() if re.match(r"\s*Error", line)]
    if returncode != 0 or errors:
        raise TrimError(f"{where}: ngspice failed: {(errors or ['exit %d' % returncode])[0].strip()}")
    figures = {}
    for match in re.finditer(r"^(\w+) = (\S+)\s*$", log, re.MULTILINE):
        try:
            figures[match.group(1)] = float(match.group(2))
        except ValueError:
            raise TrimError(f"{where}: unparsed figure line {match.group(0)!r}") from None
    return figures


def point_result(figures, where):
    if "reading_ma" not in figures:
        raise TrimError(f"{where}: no reading")
    missing = [code for code in CODES if f"s21_code{code}_db" not in figures]
    if missing:
        raise TrimError(f"{where}: no S21 at codes {missing}")
    gains = np.array([figures[f"s21_code{code}_db"] for code in CODES])
    if not np.all(np.isfinite(gains)) or not np.isfinite(figures["reading_ma"]):
        raise TrimError(f"{where}: figure not finite")
    return figures["reading_ma"], gains


# Table

def best_code(gains, target):
    return int(np.argmin(np.abs(np.asarray(gains) - target)))


def fit(readings, codes):
    """Least-squares line of best code against reading; a line is monotonic by construction."""
    readings = np.asarray(readings, dtype=float)
    codes = np.asarray(codes, dtype=float)
    if len(readings) < 2 or np.ptp(readings) == 0:
        raise TrimError("readings do not spread, so they cannot select a code")
    slope, intercept = np.polyfit(readings, codes, 1)
    return slope, intercept


def table_rows(slope, intercept):
    """Reading intervals in which the rounded fit gives each code."""
    rows = []
    for code in CODES:
        edges = sorted(((code - 0.5 - intercept) / slope, (code + 0.5 - intercept) / slope))
        if code == CODES[0] or code == CODES[-1]:
            # The end codes take every reading beyond them.
            outward = (code == CODES[0]) == (slope > 0)
            edges = [-np.inf, edges[1]] if outward else [edges[0], np.inf]
        rows.append((edges[0], edges[1], code))
    return sorted(rows)


def write_table(path, rows, typical_db):
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w", newline="") as file:
        file.write("# Generated by python3 -m perwa.trim table from schematic runs at 1.2 V and 27 C. Do not edit.\n")
        file.write(f"# typical_s21_db = {typical_db:.2f}\n")
        writer = csv.writer(file, lineterminator="\n")
        writer.writerow(["reading_min_ma", "reading_max_ma", "code"])
        for low, high, code in rows:
            writer.writerow([f"{low:.3f}", f"{high:.3f}", code])


def read_table(path):
    """Rows and the typical S21; a missing, garbled or gapped table fails."""
    if not os.path.isfile(path):
        raise TrimError(f"{path}: no trim table")
    with open(path) as file:
        text = file.read()
    typical = re.search(r"^# typical_s21_db = (\S+)$", text, re.MULTILINE)
    if not typical:
        raise TrimError(f"{path}: no typical S21 line")
    body = [line for line in text.splitlines() if not line.startswith("#")]
    reader = csv.reader(io.StringIO("\n".join(body)))
    if next(reader, None) != ["reading_min_ma", "reading_max_ma", "code"]:
        raise TrimError(f"{path}: wrong header")
    rows = []
    for number, row in enumerate(reader, start=2):
        try:
            low, high, code = float(row[0]), float(row[1]), int(row[2])
        except (ValueError, IndexError):
            raise TrimError(f"{path}: unparsed row {number}: {row}") from None
        if len(row) != 3 or not low < high or code not in CODES:
            raise TrimError(f"{path}: bad row {number}: {row}")
        rows.append((low, high, code))
    if len(rows) != len(CODES):
        raise TrimError(f"{path}: {len(rows)} rows, expected {len(CODES)}")
    for (_, high, _), (low, _, _) in zip(rows, rows[1:]):
        if not np.isclose(high, low, atol=1e-3):
            raise TrimError(f"{path}: rows leave a gap or overlap at {high} mA")
    return rows, float(typical.group(1))


def lookup(rows, reading):
    """The code for one reading; outside the table the nearest end is taken and said."""
    for low, high, code in rows:
        if low <= reading < high:
            note = ""
            if np.isinf(low) or np.isinf(high):
                note = f"reading {reading:.3f} mA lies at an end of the table, code {code} taken"
            return code, note
    raise TrimError(f"reading {reading} mA not covered by the table")


# Commands

def build_table(out=BUILT_TABLE, points_out=POINTS):
    corners = [(process, passives) for process in PROCESSES for passives in PASSIVES]
    work = tempfile.mkdtemp(prefix="perwa-trim-")

    def run(corner):
        folder = os.path.join(work, "_".join(corner))
        return point_result(simulate(deck(kit_header(*corner)), folder), folder)

    with ThreadPoolExecutor(WORKERS) as pool:
        results = list(pool.map(run, corners))

    typical = results[corners.index(("tt", "typ"))][1][MID_CODE]
    readings = [reading for reading, _ in results]
    best = [best_code(gains, typical) for _, gains in results]
    slope, intercept = fit(readings, best)
    rows = table_rows(slope, intercept)
    write_table(out, rows, typical)

    # Points, residuals and the identification rule
    least_significant = abs(1 / slope)
    lines = ["process,passives,reading_ma,best_code,untrimmed_error_db,table_code,trimmed_error_db"]
    worst_residual = worst_error = 0.0
    for (process, passives), (reading, gains), code in zip(corners, results, best):
        table_code, _ = lookup(rows, reading)
        untrimmed = gains[MID_CODE] - typical
        trimmed = gains[table_code] - typical
        worst_residual = max(worst_residual, abs(intercept + slope * reading - code))
        worst_error = max(worst_error, abs(trimmed))
        lines.append(f"{process},{passives},{reading:.3f},{code},{untrimmed:.3f},{table_code},{trimmed:.3f}")
    clashes = []
    for i in range(len(corners)):
        for j in range(i + 1, len(corners)):
            if abs(readings[i] - readings[j]) < least_significant and abs(best[i] - best[j]) > 1:
                clashes.append(f"{'/'.join(corners[i])} and {'/'.join(corners[j])}")
    with open(points_out, "w") as file:
        file.write("\n".join(lines) + "\n")
    print("\n".join(lines))
    print(f"typical_s21_db = {typical:.4f}")
    print(f"fit_slope_codes_per_ma = {slope:.4f}")
    print(f"worst_fit_residual_codes = {worst_residual:.4f}")
    print(f"worst_trimmed_error_db = {worst_error:.4f}")
    print(f"identification_clashes = {len(clashes)}")
    for clash in clashes:
        print(f"  reading cannot tell {clash} apart")
    return worst_error


def check(folder=None, table=TABLE):
    """The trim bench: read, look up, simulate S21 at the code, compare with typical."""
    folder = folder or os.environ.get("SIGNOFF_DIR") or os.getcwd()
    header = "\n".join(f".include {os.environ[name]}" for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"))
    rows, typical = read_table(table)
    reading_figures = simulate(deck(header, reading=True, codes=[MID_CODE]), os.path.join(folder, "reading"))
    if "reading_ma" not in reading_figures or f"s21_code{MID_CODE}_db" not in reading_figures:
        raise TrimError("reading run gave no figures")
    reading = reading_figures["reading_ma"]
    code, note = lookup(rows, reading)
    if note:
        print(f"note: {note}", file=sys.stderr)
    trimmed = simulate(deck(header, reading=False, codes=[code]), os.path.join(folder, "trimmed"))
    if f"s21_code{code}_db" not in trimmed:
        raise TrimError("trimmed run gave no S21")
    print(f"idd_ma = {reading:.4f}")
    print(f"code = {code}")
    print(f"s21_spread_db = {abs(reading_figures[f's21_code{MID_CODE}_db'] - typical):.4f}")
    print(f"s21_error_db = {abs(trimmed[f's21_code{code}_db'] - typical):.4f}")


def main(argv):
    try:
        if argv[1:] == ["table"]:
            build_table()
        elif argv[1:] == ["check"]:
            check()
        else:
            print("usage: python3 -m perwa.trim table|check", file=sys.stderr)
            return 2
    except (TrimError, OSError, KeyError) as error:
        print(f"perwa.trim: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
