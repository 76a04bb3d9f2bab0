import numpy as np
import pytest

from perwa import review


def test_slow_start_figures():
    time = np.linspace(0, 1e-3, 1001)
    supply = np.minimum(time / 0.8e-3, 1.0)
    current = np.minimum(supply, 0.9) * 10e-3
    waveform = {"time": time, "supply": supply, "current": current,
                "leg": np.full(time.size, 1e-9), "reference": np.full(time.size, 1e-6)}
    figures = review.slow_start(waveform)
    assert figures["current"] == pytest.approx(9e-3)
    assert figures["supply_at"] == pytest.approx([0.45, 0.891])
    assert figures["settled"] == pytest.approx(0.7128e-3)
    assert figures["leg_pct"] == pytest.approx(0.1)


# Deck

def test_ramp_deck():
    lines = review.ramp_bench("* header", "method=gear reltol=1e-4", 1.08, 8, 10e-3, False).splitlines()
    assert lines[1:3] == ["* header", ".options method=gear reltol=1e-4"]
    assert "Vdd vdd 0 pwl(0 0 0.01 {vdd} 0.0102 {vdd})" in lines
    assert ["Rtrim0 trim0 0 10k", "Rtrim1 trim1 0 10k", "Rtrim2 trim2 0 10k", "Rtrim3 trim3 vdd 10k"] == \
        [line for line in lines if line.startswith("Rtrim")]
    assert "set num_threads=1" in lines
    assert "tran 1e-05 0.0102" in lines
    assert "wrdata ramp.txt supply current leg reference" in lines
    assert "save vdd#branch v(vdd) v(xdut.xbias.nres) v(xdut.xbias.start_return)" in lines


def test_ramp_deck_on_the_flat_macro():
    lines = review.ramp_bench("* header", "", 1.2, 8, 1e-3, True).splitlines()
    assert "save vdd#branch v(vdd) v(xdut.xbias_nres) v(xdut.xbias_start_return)" in lines
    assert "let reference = v(xdut.xbias_nres)" in lines


def test_usage():
    assert review.main(["review", "stages", "extra"]) == 2
    assert review.main(["review"]) == 2
