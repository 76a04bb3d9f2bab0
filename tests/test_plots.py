import pytest

from perwa import plots, trim


def test_committed_trim_record_reads():
    points, typical = plots.read_trim_points()
    assert [point["point"] for point in points] == trim.TABLE_POINTS
    assert typical == pytest.approx(trim.read_table(trim.TABLE)[1], abs=0.01)


@pytest.mark.parametrize("line", ["tt,typ,3.907,8,0.000,8", "tt,typ,3.907,eight,0.000,8,0.000", "note: rerun"])
def test_an_unparsed_trim_line_fails(tmp_path, line):
    with open(plots.TRIM_POINTS) as file:
        lines = file.read().splitlines()
    lines[2] = line
    path = tmp_path / "trim_points.txt"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(plots.PlotError, match="unparsed line 3"):
        plots.read_trim_points(str(path))


def test_a_missing_trim_record_fails(tmp_path):
    with pytest.raises(plots.PlotError, match="no trim record"):
        plots.read_trim_points(str(tmp_path / "trim_points.txt"))
