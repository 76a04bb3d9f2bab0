import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "layout", "rules.py")
GENERATOR = os.path.join(ROOT, "tests", "cases", "rule_cases.py")

PASS, VIOLATION, CANNOT_RUN = 0, 1, 2

# Line wider than, parallel run above and minimum space in um, as the kit's layout rules state them
SPACING = {"M1.e": (0.3, 1.0, 0.22), "M1.f": (10.0, 10.0, 0.6), "TM2.bR": (5.0, 50.0, 5.0)}
for number in range(2, 6):
    SPACING[f"M{number}.e"] = (0.39, 1.0, 0.24)
    SPACING[f"M{number}.f"] = (10.0, 10.0, 0.6)

# Case, expected exit code and the rules that it must fail
LATCHUP = [
    ("LU.b_tie_19.99", PASS, set()),
    ("LU.b_tie_20.00", PASS, set()),
    ("LU.b_tie_20.01", VIOLATION, {"LU.b"}),
    ("LU.b_diagonal_19.98", PASS, set()),
    ("LU.b_diagonal_20.01", VIOLATION, {"LU.b"}),
    ("LU.b_no_tie", VIOLATION, {"LU.b"}),
    ("LU.b_strip_30", VIOLATION, {"LU.b"}),
    ("LU.b_nplus_in_nwell", PASS, set()),
    ("LU.b_tie_in_nwell", VIOLATION, {"LU.b"}),
    ("LU.b_tie_without_psd", VIOLATION, {"LU.b"}),
    ("LU.b_small_ring", PASS, set()),
    ("LU.b_wide_ring", VIOLATION, {"LU.b"}),
]


def spacing_cases():
    for rule, (width, run, space) in SPACING.items():
        yield f"{rule}_space_{space + 0.01:.2f}", PASS, set()
        yield f"{rule}_space_{space:.2f}", PASS, set()
        yield f"{rule}_space_{space - 0.01:.2f}", VIOLATION, {rule}

        # The following cases all sit 0.01 um under the space limit
        yield f"{rule}_width_{width - 0.01:.2f}", PASS, set()
        yield f"{rule}_width_{width:.2f}", PASS, set()
        yield f"{rule}_width_{width + 0.01:.2f}", VIOLATION, {rule}
        yield f"{rule}_run_{run - 0.01:.2f}", PASS, set()
        yield f"{rule}_run_{run:.2f}", PASS, set()
        yield f"{rule}_run_{run + 0.01:.2f}", VIOLATION, {rule}
    yield "TM2.bR_inductor", PASS, set()


CASES = LATCHUP + list(spacing_cases())
BROKEN = ["no_activ", "no_metal1", "two_top_cells", "not_gds"]


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    folder = tmp_path_factory.mktemp("rule_cases")
    subprocess.run([sys.executable, GENERATOR, str(folder)], check=True)
    return folder


def run(*arguments):
    return subprocess.run([sys.executable, SCRIPT, *map(str, arguments)],
                          capture_output=True, text=True)


def failing_rules(output):
    return {line.split()[0] for line in output.splitlines() if line.endswith(": fail")}


def test_generator_writes_exactly_the_listed_cases(cases):
    expected = {name for name, _, _ in CASES} | set(BROKEN)
    assert {name[:-4] for name in os.listdir(cases)} == expected


@pytest.mark.parametrize("name, code, rules", CASES, ids=[case[0] for case in CASES])
def test_case(cases, name, code, rules):
    result = run(cases / f"{name}.gds")
    assert result.returncode == code, result.stdout + result.stderr
    assert failing_rules(result.stdout) == rules
    assert len(result.stdout.splitlines()) == 1 + len(SPACING)


def test_latchup_reports_worst_distance(cases):
    result = run(cases / "LU.b_tie_19.99.gds")
    assert "LU.b worst 19.99 um (limit 20 um): pass" in result.stdout.splitlines()


def test_space_reports_worst_space(cases):
    result = run(cases / "M2.e_space_0.23.gds")
    assert "M2.e worst 0.230 um (limit 0.24 um): fail" in result.stdout.splitlines()


def test_missing_upper_metal_has_nothing_to_judge(cases):
    lines = run(cases / "LU.b_tie_19.99.gds").stdout.splitlines()
    assert "M3.e no Metal3 in the layout, nothing to judge (limit 0.24 um): pass" in lines


@pytest.mark.parametrize("name, missing", [("no_activ", "LU.b"), ("no_metal1", "M1.e")])
def test_missing_required_layer_cannot_run(cases, name, missing):
    result = run(cases / f"{name}.gds")
    assert result.returncode == CANNOT_RUN
    assert any(line.startswith(missing) and line.endswith(": error") for line in result.stdout.splitlines())


def test_missing_file_cannot_run(tmp_path):
    assert run(tmp_path / "absent.gds").returncode == CANNOT_RUN


def test_unreadable_file_cannot_run(cases):
    assert run(cases / "not_gds.gds").returncode == CANNOT_RUN


def test_missing_top_cell_cannot_run(cases):
    assert run(cases / "LU.b_tie_19.99.gds", "nocell").returncode == CANNOT_RUN


def test_two_top_cells_need_a_name(cases):
    assert run(cases / "two_top_cells.gds").returncode == CANNOT_RUN
    assert run(cases / "two_top_cells.gds", "other").returncode == PASS


def test_no_arguments_cannot_run():
    assert run().returncode == CANNOT_RUN
