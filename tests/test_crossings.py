import pytest

from perwa import crossings
from perwa.spice import ROOT, SimulationError

SP_LOOP = ["* codes", "foreach code 0 15 8", "  reset", "end", "op"]


# Decks

def test_table_code_runs_last_with_its_own_bits():
    lines = crossings.codes_last(SP_LOOP, 12)
    assert lines[1] == "foreach code 0 15 8 12"
    assert lines[2:8] == ["  if $code = 12", "    alterparam bit0=0", "    alterparam bit1=0",
                          "    alterparam bit2=1", "    alterparam bit3=1", "  end"]
    assert lines[8:] == SP_LOOP[2:]


def test_bench_code_moves_last_without_new_bits():
    assert crossings.codes_last(SP_LOOP, 0) == ["* codes", "foreach code 15 8 0", "  reset", "end", "op"]


def test_changed_loop_fails():
    with pytest.raises(SimulationError, match="foreach code 0 15 8"):
        crossings.codes_last(["foreach code 0 8 15", "end"], 12)


def test_sp_deck_takes_the_supply_last():
    text = crossings.bench_deck("sp", "* header", 1.08, "reltol=1e-4", 5)
    lines = text.splitlines()
    assert lines[1:3] == ["* header", ".options reltol=1e-4"]
    assert [line for line in lines if line.startswith(".include")] == [f".include {ROOT}/circuits/coils.spice"]
    assert lines[-2:] == [".param vdd=1.08", ".end"]
    assert "foreach code 0 15 8 5" in text


def test_deck_on_the_flat_macro_names_its_inner_nets_flat():
    lines = crossings.bench_deck("startup", "* header", 1.2, "", flat=True).splitlines()
    assert "save vdd#branch v(vdd) v(xdut.xbias_nres) v(xdut.xbias_start_return)" in lines
    assert not [line for line in lines if "xbias." in line.lower()]


def test_deck_on_the_schematics_keeps_the_hierarchy():
    lines = crossings.bench_deck("startup", "* header", 1.2, "").splitlines()
    assert "save vdd#branch v(vdd) v(xdut.xbias.nres) v(xdut.xbias.start_return)" in lines


@pytest.mark.parametrize("line, flat", [
    (".nodeset v(xdut.xbias.pbias)=0.65 v(Xdut.xbias.nbias)=0.55", ".nodeset v(xdut.xbias_pbias)=0.65 v(Xdut.xbias_nbias)=0.55"),
    ("save v(xdut.xcore.xm1.d) v(out)", "save v(xdut.xcore_xm1_d) v(out)"),
    ("Xdut in out vdd 0 perwa_lna", "Xdut in out vdd 0 perwa_lna"),
])
def test_flat_names(line, flat):
    assert crossings.flat_names(line) == flat


# Verdicts

@pytest.fixture(scope="module")
def rows():
    return crossings.configuration()[2]


SP = crossings.Case("sp", "ss", "wcs", -40, 1.08)
GOOD = {"s21_min_db": 12.0, "s11_max_db": -9.0, "k_min": 1.5, "delta_max": 0.9, "idd_ma": 6.0}


@pytest.mark.parametrize("changes, missed", [
    ({}, []),
    ({"s21_min_db": 10.0}, []),
    ({"s21_min_db": 9.99}, ["s21_min_db"]),
    ({"s11_max_db": -5.9}, ["s11_max_db"]),
    ({"k_min": 1.0}, ["k_min"]),
    ({"delta_max": 1.0}, ["delta_max"]),
    ({"idd_ma": 0.1}, []),
])
def test_sp_misses(rows, changes, missed):
    assert crossings.misses(SP, dict(GOOD, **changes), rows) == missed


def test_startup_misses(rows):
    case = crossings.Case("startup", "ff", "bcs", 85, 1.08)
    figures = {"idd_ma": 1.9, "startup_leg_pct": 1.5, "reference_change_pct": 0.5}
    assert crossings.misses(case, figures, rows) == ["idd_ma", "startup_leg_pct"]


# Trim samples

def write_sample(folder, name, text):
    run = folder / "spec" / "trim" / name
    run.mkdir(parents=True)
    (run / "command.log").write_text(text)


def test_samples_table(tmp_path, capsys):
    write_sample(tmp_path, "sf_sample_10", "idd_ma = 4.1\ncode = 8\ns21_spread_db = 0.3\ns21_error_db = 0.2\n")
    write_sample(tmp_path, "sf_sample_2", "idd_ma = 3.9\ncode = 9\ns21_spread_db = 0.5\ns21_error_db = 0.1\n")
    crossings.samples(str(tmp_path))
    lines = capsys.readouterr().out.splitlines()
    assert lines[-2:] == ["| sf | 2 | 3.9000 | 9 | 0.5000 | 0.1000 |", "| sf | 10 | 4.1000 | 8 | 0.3000 | 0.2000 |"]


def test_samples_without_runs_fail(tmp_path):
    with pytest.raises(SimulationError, match="no sample runs"):
        crossings.samples(str(tmp_path))


def test_sample_without_error_fails(tmp_path):
    write_sample(tmp_path, "fs_sample_1", "idd_ma = 4.1\ncode = 8\ns21_spread_db = 0.3\n")
    with pytest.raises(SimulationError, match="fs_sample_1"):
        crossings.samples(str(tmp_path))


# Wake-up cases

def test_wakeup_deck_takes_the_code_of_its_case():
    lines = crossings.bench_deck("wakeup", "* header", 1.32, "", code=15).splitlines()
    assert [line for line in lines if line.startswith("Rtrim")] == [
        "Rtrim3 trim3 vdd 10k", "Rtrim2 trim2 vdd 10k", "Rtrim1 trim1 vdd 10k", "Rtrim0 trim0 vdd 10k"]
    assert lines[-2:] == [".param vdd=1.32", ".end"]


def test_a_deck_without_its_four_trim_ties_fails():
    with pytest.raises(SimulationError, match="tied trim pins"):
        crossings.tied_code(["Rtrim3 trim3 vdd 10k", "Rtrim2 trim2 0 10k"], 5)


def test_every_ci_corner_runs_wakeup_at_codes_0_and_15_cold_and_hot():
    corner = {"name": "ss_cold", "process": "ss", "vdd": 1.08, "temp": -40, "res": "wcs", "cap": "wcs", "hbt": "wcs"}
    wakeups = [(case.code, case.temperature) for case in crossings.corner_cases(corner, 9) if case.bench == "wakeup"]
    assert sorted(wakeups) == [(0, -40), (0, 85), (15, -40), (15, 85)]


@pytest.mark.parametrize("changes, missed", [
    ({}, []),
    ({"pd_current_ua": 2.5}, ["pd_current_ua"]),
    ({"wake_time_us": 20.0}, ["wake_time_us"]),
])
def test_wakeup_verdicts(rows, changes, missed):
    case = crossings.Case("wakeup", "ff", "bcs", 85, 1.32)
    figures = dict({"pd_current_ua": 1.5, "wake_time_us": 0.5, "fast_settle_us": 0.3}, **changes)
    assert crossings.misses(case, figures, rows) == missed
