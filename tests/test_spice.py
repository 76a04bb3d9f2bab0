import pytest

from perwa import spice


def test_kit_header_without_pdk_root_fails_clearly(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(spice.SimulationError, match="PDK_ROOT is not set"):
        spice.kit_header("tt", "typ", 27)


def test_simulate_without_pdk_root_runs_nothing(monkeypatch, tmp_path):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(spice.SimulationError, match="PDK_ROOT is not set"):
        spice.simulate("* empty\n.end\n", str(tmp_path / "run"))
    assert not (tmp_path / "run").exists()


def test_pdk_root_without_the_kit_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(spice.SimulationError, match="holds no ihp-sg13g2"):
        spice.kit_header("tt", "typ", 27)


def test_kit_header_includes_the_given_netlist(tmp_path):
    macro = tmp_path / "perwa_lna.spice"
    macro.write_text("* macro\n")
    header = spice.kit_header("ss", "wcs", -40, str(macro))
    includes = [line for line in header.splitlines() if line.startswith(".include")]
    assert includes == [f".include {macro}"]
    assert ".temp -40" in header


def test_kit_header_defaults_to_the_schematic_hierarchy():
    header = spice.kit_header("tt", "typ", 27)
    includes = [line.split()[1] for line in header.splitlines() if line.startswith(".include")]
    assert includes == list(spice.SCHEMATICS)
    assert not spice.is_flat(includes)


def test_kit_header_with_a_missing_netlist_fails(tmp_path):
    with pytest.raises(spice.SimulationError, match="no such netlist"):
        spice.kit_header("tt", "typ", 27, str(tmp_path / "missing.spice"))


# A flat macro placed at a deck's top level

FLAT = """* perwa_lna, extracted
.subckt perwa_lna rfin rfout vdd vss ib_out
X0 xcore_d2 xcore_g2 vss vss sg13_lv_nmos w=5u l=0.13u
+ ng=1
X1 rfin xcore_g2 cap_cmim w=10u l=10u
Cw0 xcore_g2 ib1 1.5e-15
R1 ib1 vss 1e3 ; feed
Rfloat1 net_1_2 0 1e15
X2 vdd vdd ib_out vdd sg13_lv_pmos w=1u l=1u
X3 xcore_d2 rfout cap_cmim w=45u l=45u
.ends perwa_lna
"""


def write(tmp_path, text, name="perwa_lna.spice"):
    path = tmp_path / name
    path.write_text(text)
    return str(path)


def test_placed_body_maps_its_ports_and_keeps_its_inner_nets(tmp_path):
    lines = spice.placed([write(tmp_path, FLAT)], {"rfin": "in", "rfout": "out", "vss": "0"})
    assert lines == [
        "X0 xcore_d2 xcore_g2 0 0 sg13_lv_nmos w=5u l=0.13u ng=1",
        "X1 in xcore_g2 cap_cmim w=10u l=10u",
        "Cw0 xcore_g2 ib1 1.5e-15",
        "R1 ib1 0 1e3",
        "Rfloat1 net_1_2 0 1e15",
        "X2 vdd vdd ib_out vdd sg13_lv_pmos w=1u l=1u",
        "X3 xcore_d2 out cap_cmim w=45u l=45u",
    ]


def test_placed_body_maps_a_port_named_in_capitals(tmp_path):
    lines = spice.placed([write(tmp_path, FLAT.replace("rfin rfout", "RFIN rfout"))], {"rfin": "in"})
    assert lines[1] == "X1 in xcore_g2 cap_cmim w=10u l=10u"


def test_missing_subcircuit_fails(tmp_path):
    with pytest.raises(spice.SimulationError, match="no subcircuit perwa_lna"):
        spice.placed([write(tmp_path, FLAT.replace("perwa_lna", "lna"))], {"rfin": "in"})


def test_mapping_an_unknown_port_fails(tmp_path):
    with pytest.raises(spice.SimulationError, match="no ports ib1"):
        spice.placed([write(tmp_path, FLAT)], {"ib1": "bias"})


def test_hierarchical_macro_is_not_placed(tmp_path):
    text = FLAT + ".subckt lna_core a b\nR1 a b 1k\n.ends lna_core\n"
    text = text.replace("X3 xcore_d2 rfout cap_cmim w=45u l=45u", "Xcore rfin rfout lna_core")
    path = write(tmp_path, text)
    assert not spice.is_flat([path])
    with pytest.raises(spice.SimulationError, match="not flat"):
        spice.placed([path], {})


def test_flat_macro_is_flat(tmp_path):
    assert spice.is_flat([write(tmp_path, FLAT)])


@pytest.mark.parametrize("damage, message", [
    (lambda text: text.replace("Rfloat1 net_1_2 0 1e15", "Q1 a b c qmodel"), "unparsed element"),
    (lambda text: text.replace("Rfloat1 net_1_2 0 1e15", "Rfloat1 net_1_2"), "unparsed element"),
    (lambda text: text.replace("Rfloat1 net_1_2 0 1e15", ".param a=1"), "unexpected line"),
    (lambda text: text.replace(".ends perwa_lna\n", ""), "has no .ends"),
])
def test_garbled_body_fails(tmp_path, damage, message):
    with pytest.raises(spice.SimulationError, match=message):
        spice.placed([write(tmp_path, damage(FLAT))], {})


@pytest.mark.parametrize("path, flat, name", [
    ("xbias.pbias", True, "xbias_pbias"),
    ("xbias.pbias", False, "xbias.pbias"),
    ("xcore.g2", True, "xcore_g2"),
])
def test_inner_net_names(path, flat, name):
    assert spice.inner(path, flat) == name


@pytest.mark.parametrize("bench", ["sp", "noise", "sp_package", "ring"])
def test_every_bench_places_the_same_pad_at_rfin(bench):
    with open(f"{spice.ROOT}/benches/{bench}.sp") as file:
        lines = file.read().splitlines()
    assert lines.count(spice.PAD[0]) == 1
    assert lines.count(spice.PAD[1]) == 1


# Parameters of a deck

@pytest.mark.parametrize("lines, expected", [
    (".param pad_capacitance=32f\n", 32e-15),
    (".param vdd=1.2 pad_capacitance = 1.5e-13\n", 1.5e-13),
    (".param pad_capacitance=32f\n.param vdd=1.2\n.PARAM pad_capacitance=0.05p\n", 50e-15),
])
def test_deck_parameter_takes_the_last_value(tmp_path, lines, expected):
    deck = tmp_path / "run.sp"
    deck.write_text("* run at tt\n" + lines)
    assert spice.deck_parameter(str(deck), "pad_capacitance") == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("lines, message", [
    ("Cpad in 0 {pad_capacitance}\n", "no .param pad_capacitance"),
    (".param pad_capacitance={2*16f}\n", "not a number"),
    (".param pad_capacitance=32x\n", "not a number"),
])
def test_deck_parameter_refuses_what_it_cannot_read(tmp_path, lines, message):
    deck = tmp_path / "run.sp"
    deck.write_text(lines)
    with pytest.raises(spice.SimulationError, match=message):
        spice.deck_parameter(str(deck), "pad_capacitance")


def test_deck_parameter_of_a_missing_deck(tmp_path):
    with pytest.raises(spice.SimulationError, match="file not found"):
        spice.deck_parameter(str(tmp_path / "run.sp"), "pad_capacitance")
