from pathlib import Path

import pytest

from dldo_sizer.units import (CONDITIONS, HEADER, VOUT_POINTS, UnitDataError, check_conditions, read_probe,
                              read_unit_table, unit_conditions)

ROOT = Path(__file__).resolve().parent.parent
COMMITTED = ROOT / "design" / "unit_current.txt"


def rows(process="tt", temp=27, vin=0.9, scale=1.0):
    return [f"{process} {temp} {vin:.3f} 1.80 {vout:.3f} {scale * (1.2e-5 - 5e-5 * (vout - 0.7)):.6e} "
            f"{scale * 1.05 * (1.2e-5 - 5e-5 * (vout - 0.7)):.6e} 1e-13" for vout in VOUT_POINTS]


def write(tmp_path, lines):
    path = tmp_path / "units.txt"
    path.write_text("# made by the test\n" + " ".join(HEADER) + "\n" + "\n".join(lines) + "\n")
    return path


def test_committed_table_covers_every_condition():
    table = check_conditions(read_unit_table(COMMITTED))
    assert len(table.points) == len(unit_conditions(CONDITIONS)) == 7


def test_unit_and_coarse_error_by_hand(tmp_path):
    table = read_unit_table(write(tmp_path, rows()))
    # at 0.8 V the fine unit carries 12 - 5 = 7 uA per um, the coarse one 5 % more
    assert table.per_um(("tt", 27.0, 0.9)) == pytest.approx(7e-6)
    assert table.coarse_error(("tt", 27.0, 0.9)) == pytest.approx(0.05)
    unit = table.fine(("tt", 27.0, 0.9), 0.5)
    current, slope = unit.at(0.8)
    assert current == pytest.approx(3.5e-6) and slope == pytest.approx(-2.5e-5)


def test_missing_vout_point_fails(tmp_path):
    lines = rows()
    del lines[5]
    with pytest.raises(UnitDataError, match=r"has no point at VOUT 0\.750 V"):
        read_unit_table(write(tmp_path, lines))


def test_missing_condition_fails_with_its_name(tmp_path):
    table = read_unit_table(write(tmp_path, rows()))
    with pytest.raises(UnitDataError, match=r"no data for ss, -40 C, VIN 0\.882 V"):
        check_conditions(table)


@pytest.mark.parametrize("bad", ["tt 27 0.900 1.80 0.800 x 1e-5 1e-13", "tt 27 0.900 1.80 0.800 1e-5",
                                 "nokit 27 0.900 1.80 0.800 1e-5 1e-5 1e-13",
                                 "tt 27 0.900 1.80 0.800 -1e-5 1e-5 1e-13"])
def test_garbled_line_fails(tmp_path, bad):
    lines = rows()
    lines[10] = bad
    with pytest.raises(UnitDataError, match="line 13"):
        read_unit_table(write(tmp_path, lines))


def test_duplicate_rising_and_headerless_tables_fail(tmp_path):
    lines = rows()
    with pytest.raises(UnitDataError, match="twice"):
        read_unit_table(write(tmp_path, lines + [lines[3]]))
    rising = rows()
    rising[4], rising[5] = rising[5].replace("0.750", "0.740"), rising[4].replace("0.740", "0.750")
    with pytest.raises(UnitDataError, match="does not fall"):
        read_unit_table(write(tmp_path, rising))
    path = tmp_path / "bare.txt"
    path.write_text("\n".join(rows()) + "\n")
    with pytest.raises(UnitDataError, match="header"):
        read_unit_table(path)
    with pytest.raises(UnitDataError, match="missing"):
        read_unit_table(tmp_path / "none.txt")


def test_extracted_unit_agrees_with_the_probe():
    # the probe simulated the kit's device alone before layout, at L = 0.35 um and VOUT = 0.8 V
    ours = read_unit_table(COMMITTED)
    probe = read_probe()
    for process, temp, vin in (("tt", 27.0, 0.9), ("ff", -40.0, 0.918), ("sf", -40.0, 0.882)):
        ratio = ours.per_um((process, temp, vin)) / probe[(process, temp, vin, 0.35)]
        assert 0.85 < ratio < 1.15
