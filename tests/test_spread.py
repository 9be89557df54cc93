# ------------------------------------------------------------------
# test_spread.py   corner spread of the rectifier slope
# ------------------------------------------------------------------

import math

import pytest

from ribbon_tally.measure import spread

LOCAL = 0.23
BASE  = 400.0


def slopes_for(logs_db, local=LOCAL):
    """Slopes whose -25 dBm values lie logs_db apart in dB of input, all with the same local slope."""
    found = {}
    for corner, offset in logs_db.items():
        upper = BASE * math.exp(local * offset)
        found[corner, -25.0] = upper
        found[corner, -35.0] = upper * math.exp(-10 * local)
    return found


def write_values(path, slopes, order=spread.CORNERS, netlist="layout", extra=()):
    lines = [",".join(spread.HEADER)]
    for power, row in spread.ROWS.items():
        for corner in order:
            if (corner, power) in slopes:
                lines.append(f"{row},{corner},{slopes[corner, power]!r},V/s,{netlist}")
    lines += list(extra)
    path.write_text("\n".join(lines) + "\n")
    return path


def run(capsys, *paths):
    code = spread.main([str(path) for path in paths])
    captured = capsys.readouterr()
    return code, captured.out, captured.err


def printed_spread(out):
    line = next(line for line in out.splitlines() if line.startswith("rectifier_spread_db = "))
    return float(line.split("=")[1])


# ------------------------------------------------------------------
# Figure
# ------------------------------------------------------------------

def test_spread_is_the_log_range_over_the_mean_local_slope():
    found = {("tt", -25.0): 400.0, ("tt", -35.0): 40.0,
             ("ss_cold", -25.0): 100.0, ("ss_cold", -35.0): 8.0,
             ("ff_hot", -25.0): 1600.0, ("ff_hot", -35.0): 200.0}
    locals_ = [math.log(10) / 10, math.log(12.5) / 10, math.log(8) / 10]
    expected = math.log(16) / (sum(locals_) / 3)
    figure, local, top, bottom = spread.spread_db(found)
    assert figure == pytest.approx(expected, rel=1e-12)
    assert local["ss_cold"] == pytest.approx(locals_[1])
    assert (top, bottom) == ("ff_hot", "ss_cold")


@pytest.mark.parametrize("offsets", [{"tt": 0.0, "ss_cold": -5.0, "ff_hot": 2.0},
                                     {"tt": 0.0, "ss_cold": 2.0, "ff_hot": -5.0},
                                     {"tt": 2.0, "ss_cold": 0.0, "ff_hot": -5.0}])
def test_widest_pair_is_found_whichever_corner_leads(offsets):
    figure, _, top, bottom = spread.spread_db(slopes_for(offsets))
    assert figure == pytest.approx(7.0, rel=1e-9)
    assert offsets[top] == 2.0 and offsets[bottom] == -5.0


@pytest.mark.parametrize("order", [("tt", "ss_cold", "ff_hot"), ("ff_hot", "ss_cold", "tt")])
def test_row_order_does_not_matter(tmp_path, capsys, order):
    values = write_values(tmp_path / "values.csv", slopes_for({"tt": 0.0, "ss_cold": -3.0, "ff_hot": 1.5}), order)
    code, out, _ = run(capsys, values)
    assert code == 0
    assert printed_spread(out) == pytest.approx(4.5, abs=1e-4)


def test_corners_from_separate_runs_are_joined(tmp_path, capsys):
    found = slopes_for({"tt": 0.0, "ss_cold": -3.0, "ff_hot": 1.5})
    paths = []
    for corner in spread.CORNERS:
        folder = tmp_path / corner
        folder.mkdir()
        one = {key: value for key, value in found.items() if key[0] == corner}
        paths.append(write_values(folder / "values.csv", one))
    code, out, _ = run(capsys, *paths)
    assert code == 0
    assert printed_spread(out) == pytest.approx(4.5, abs=1e-4)


# ------------------------------------------------------------------
# Limit
# ------------------------------------------------------------------

@pytest.mark.parametrize("width, code", [(8.99, 0), (9.01, 1)])
def test_limit_of_the_trim_range(tmp_path, capsys, width, code):
    values = write_values(tmp_path / "values.csv", slopes_for({"tt": 0.0, "ss_cold": width / 2, "ff_hot": -width / 2}))
    found, out, err = run(capsys, values)
    assert found == code
    assert printed_spread(out) == pytest.approx(width, abs=1e-6)
    assert ("exceeds the 9 dB" in err) == (code == 1)


# ------------------------------------------------------------------
# Refusals
# ------------------------------------------------------------------

@pytest.mark.parametrize("corner", spread.CORNERS)
def test_missing_corner_fails(tmp_path, capsys, corner):
    found = {key: value for key, value in slopes_for({"tt": 0.0, "ss_cold": -3.0, "ff_hot": 1.5}).items()
             if key[0] != corner}
    code, out, err = run(capsys, write_values(tmp_path / "values.csv", found))
    assert code == 2
    assert "rectifier_spread_db" not in out
    assert f"{corner}, -25 dBm: missing" in err and f"{corner}, -35 dBm: missing" in err


def test_missing_power_fails(tmp_path, capsys):
    found = slopes_for({"tt": 0.0, "ss_cold": -3.0, "ff_hot": 1.5})
    del found["tt", -35.0]
    code, out, err = run(capsys, write_values(tmp_path / "values.csv", found))
    assert code == 2
    assert "tt, -35 dBm" in err and "tt, -25 dBm" not in err


def test_unsettled_corner_says_so(tmp_path, capsys):
    found = {key: value for key, value in slopes_for({"tt": 0.0, "ss_cold": -3.0, "ff_hot": 1.5}).items()
             if key != ("ff_hot", -35.0)}
    values = write_values(tmp_path / "values.csv", found)
    log = tmp_path / "rectifier" / "ff_hot" / "post.log"
    log.parent.mkdir(parents=True)
    log.write_text("slope_m25dbm = 1200\nrectifier bench: not measured at -35 dBm: the output has not settled: "
                   "cycles 36 to 198 give 1580 V/s and cycles 198 to 360 give 1321 V/s, more than 2% apart\n")
    code, _, err = run(capsys, values)
    assert code == 2
    assert "ff_hot, -35 dBm: unsettled: the output has not settled" in err


def test_figure_that_signoff_dropped_says_so(tmp_path, capsys):
    found = {key: value for key, value in slopes_for({"tt": 0.0, "ss_cold": -3.0, "ff_hot": 1.5}).items()
             if key[1] != -35.0}
    values = write_values(tmp_path / "values.csv", found)
    log = tmp_path / "rectifier" / "tt" / "post.log"
    log.parent.mkdir(parents=True)
    log.write_text("slope_m35dbm = 38.39\n")
    code, _, err = run(capsys, values)
    assert code == 2
    assert "tt, -35 dBm: absent, although" in err and "38.39" in err


@pytest.mark.parametrize("text", [
    "",
    "row;where;value;unit;netlist\n",
    "row,where,value,unit,netlist\nrectifier_slope,tt,400\n",
    "row,where,value,unit,netlist\nrectifier_slope,tt,four hundred,V/s,layout\n",
    "row,where,value,unit,netlist\nrectifier_slope,tt,nan,V/s,layout\n",
    "row,where,value,unit,netlist\nrectifier_slope,tt,400,mV/s,layout\n",
    "row,where,value,unit,netlist\nrectifier_slope,\"tt, temp=85\",400,V/s,layout\n",
])
def test_garbled_values_fail(tmp_path, capsys, text):
    values = tmp_path / "values.csv"
    values.write_text(text)
    code, out, err = run(capsys, values)
    assert code == 2
    assert "rectifier_spread_db" not in out
    assert err.startswith("rectifier spread:")


def test_absent_file_fails(tmp_path, capsys):
    code, _, err = run(capsys, tmp_path / "values.csv")
    assert code == 2
    assert "cannot read" in err


def test_conflicting_files_fail(tmp_path, capsys):
    found = slopes_for({"tt": 0.0, "ss_cold": -3.0, "ff_hot": 1.5})
    (tmp_path / "a").mkdir()
    (tmp_path / "b").mkdir()
    first = write_values(tmp_path / "a" / "values.csv", found)
    found["tt", -25.0] *= 1.01
    second = write_values(tmp_path / "b" / "values.csv", found)
    code, _, err = run(capsys, first, second)
    assert code == 2
    assert "in different files" in err


def test_mixed_netlists_fail(tmp_path, capsys):
    found = slopes_for({"tt": 0.0, "ss_cold": -3.0, "ff_hot": 1.5})
    (tmp_path / "a").mkdir()
    (tmp_path / "b").mkdir()
    first = write_values(tmp_path / "a" / "values.csv", {k: v for k, v in found.items() if k[0] == "tt"})
    second = write_values(tmp_path / "b" / "values.csv", {k: v for k, v in found.items() if k[0] != "tt"},
                          netlist="schematic")
    code, _, err = run(capsys, first, second)
    assert code == 2
    assert "different netlists" in err


@pytest.mark.parametrize("bad", [0.0, -5.0])
def test_slope_that_is_not_positive_fails(bad):
    found = slopes_for({"tt": 0.0, "ss_cold": -3.0, "ff_hot": 1.5})
    found["ss_cold", -35.0] = bad
    with pytest.raises(spread.SpreadError, match="needs a positive one"):
        spread.spread_db(found)


def test_falling_slope_with_power_fails():
    found = {("tt", -25.0): 10.0, ("tt", -35.0): 20.0, ("ss_cold", -25.0): 5.0, ("ss_cold", -35.0): 9.0,
             ("ff_hot", -25.0): 30.0, ("ff_hot", -35.0): 31.0}
    with pytest.raises(spread.SpreadError, match="mean local slope"):
        spread.spread_db(found)


def test_other_rows_and_corners_are_passed_over(tmp_path, capsys):
    extra = ["rectifier_gate_share,tt,96.2,%,layout", "rectifier_slope,tt_hot,9999,V/s,layout"]
    values = write_values(tmp_path / "values.csv", slopes_for({"tt": 0.0, "ss_cold": -3.0, "ff_hot": 1.5}), extra=extra)
    code, out, _ = run(capsys, values)
    assert code == 0
    assert printed_spread(out) == pytest.approx(4.5, abs=1e-4)
