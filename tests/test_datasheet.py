import shutil
from pathlib import Path

import pytest

from dldo_sizer import datasheet, status

FIXTURES = Path(__file__).parent / "fixtures"
HEADER = "row,where,value,unit,netlist\n"
POINT = ("loop_light_none 0.10000 mA: preset 0, predicted mode 1 ripple 8.09 mV (df 7.53 mV); measured decisions 32 "
         "regulated 1 ripple_mv 15.74 dc_error_mv 1.709 dc_error_signed_mv 1.709 iq_ua 3.234 mode {mode} "
         "ripple_settled_mv 8.097")


def reports_folder(path):
    for config in status.CONFIGS:
        (path / config).mkdir(parents=True, exist_ok=True)
        shutil.copy(FIXTURES / f"signoff_report_{config}.json", path / config / "report.json")
    return path


@pytest.fixture
def reports(tmp_path):
    folder = reports_folder(tmp_path / "signoff")
    (folder / "comparator" / "spec").mkdir()
    (folder / "comparator" / "spec" / "values.csv").write_text(
        HEADER + "offset_residual,tt sample 1,0.5,mV,layout\noffset_residual,tt sample 2,0.3,mV,layout\n"
        "offset_residual,tt sample 3,0.4,mV,layout\n")
    (folder / "dldo" / "spec").mkdir()
    (folder / "dldo" / "spec" / "values.csv").write_text(
        HEADER + "iq,tt iload=0.1m,3.2,uA,layout\niq,slow_cold iload=0.1m,2.8,uA,layout\n"
        "iq,fast_hot iload=0.1m,3.7,uA,layout\niq,tt iload=2m,3.3,uA,layout\narea,the bounding box of dldo,119475,um2,layout\n")
    for name, mode in (("tt_iload_0.1m", 1), ("tt_iload_0.1m_sample_2", 2)):
        run = folder / "dldo" / "spec" / "loop" / name
        run.mkdir(parents=True)
        (run / "command.log").write_text("trim code -3, threshold +0.16 mV at 27 C\n" + POINT.format(mode=mode) + "\n")
    template = tmp_path / "datasheet.in.md"
    template.write_text("# dldo\n\n@run@\n\n@spec_table@\n\n@mode_table@\n")
    return folder, template


def lines_by_key(text):
    return {tuple(cell.strip() for cell in line.split("|")[1:3]): line for line in text.splitlines()
            if line.startswith("| dldo:") or line.startswith("| comparator:")}


def test_build_places_least_typical_and_greatest(reports):
    folder, template = reports
    text = datasheet.build(folder, template, "a test run")
    table = lines_by_key(text)
    light = [cell.strip() for cell in table[("dldo:iq", "0.1 mA")].split("|")]
    assert light[3:6] == ["2.8", "3.2", "3.7"]
    heavy = [cell.strip() for cell in table[("dldo:iq", "2 mA")].split("|")]
    assert heavy[3:6] == ["3.3", "3.3", "3.3"]
    samples = [cell.strip() for cell in table[("comparator:offset_residual", "")].split("|")]
    assert samples[3:6] == ["0.3", "0.4 (median)", "0.5"]
    area = [cell.strip() for cell in table[("dldo:area", "")].split("|")]
    assert area[3:6] == ["1.195e+05", "1.195e+05", "1.195e+05"]
    assert "a test run" in text
    assert "The measured mode equals the predicted one at 1 of 2 points." in text


@pytest.mark.parametrize("order", [(2.8, 3.7), (3.7, 2.8)])
def test_least_and_greatest_in_both_orders(reports, order):
    folder, template = reports
    first, second = order
    (folder / "dldo" / "spec" / "values.csv").write_text(
        HEADER + f"iq,slow_cold iload=0.1m,{first},uA,layout\niq,fast_hot iload=0.1m,{second},uA,layout\n")
    table = lines_by_key(datasheet.build(folder, template, "run"))
    cells = [cell.strip() for cell in table[("dldo:iq", "0.1 mA")].split("|")]
    assert cells[3:6] == ["2.8", "none at tt", "3.7"]


@pytest.mark.parametrize("where, expected", [
    ("tt iload=0.1m sample 3", ("tt", "iload=0.1m", "3")),
    ("fast_hot", ("fast_hot", "", None)),
    ("tt sample 12", ("tt", "", "12")),
    ("the bounding box of dldo", None),
])
def test_split_where(where, expected):
    assert datasheet.split_where(where) == expected


@pytest.mark.parametrize("body, message", [
    ("iq,tt iload=0.1m,three,uA,layout\n", "not a number"),
    ("iq,tt iload=0.1m,nan,uA,layout\n", "not finite"),
    ("iq,tt iload=0.1m\n", "wrong number of fields"),
    ("", "no values"),
    ("noise,tt,1,uV,layout\n", "does not hold"),
])
def test_garbled_values_fail(reports, body, message):
    folder, template = reports
    (folder / "dldo" / "spec" / "values.csv").write_text(HEADER + body)
    with pytest.raises(datasheet.DatasheetError, match=message):
        datasheet.build(folder, template, "run")


def test_missing_or_foreign_table_fails(reports):
    folder, template = reports
    (folder / "dldo" / "spec" / "values.csv").write_text("a,b\n1,2\n")
    with pytest.raises(datasheet.DatasheetError, match="not the table"):
        datasheet.build(folder, template, "run")
    (folder / "dldo" / "spec" / "values.csv").unlink()
    with pytest.raises(datasheet.DatasheetError, match="missing"):
        datasheet.build(folder, template, "run")


def test_garbled_point_line_fails(reports):
    folder, template = reports
    log = folder / "dldo" / "spec" / "loop" / "tt_iload_0.1m" / "command.log"
    log.write_text("loop_light_none 0.10000 mA: preset zero, predicted mode 1\n")
    with pytest.raises(datasheet.DatasheetError, match="garbled point line"):
        datasheet.build(folder, template, "run")
    log.write_text("trim code -3\n")
    with pytest.raises(datasheet.DatasheetError, match="no point lines"):
        datasheet.build(folder, template, "run")
    log.unlink()
    with pytest.raises(datasheet.DatasheetError, match="missing"):
        datasheet.build(folder, template, "run")


def test_unknown_run_folder_fails(reports):
    folder, template = reports
    (folder / "dldo" / "spec" / "loop" / "scratch").mkdir()
    with pytest.raises(datasheet.DatasheetError, match="not a loop run"):
        datasheet.build(folder, template, "run")


def test_point_without_mode_reads_none(reports):
    folder, template = reports
    log = folder / "dldo" / "spec" / "loop" / "tt_iload_0.1m_sample_2" / "command.log"
    log.write_text(POINT.format(mode=1).rsplit(" mode 1", 1)[0] + "; the window holds 1 rising CLK edges\n")
    text = datasheet.build(folder, template, "run")
    assert "| 0.10000 | 0 | 1 | none | 8.09 | none |" in text


@pytest.mark.parametrize("template_text, message", [
    ("@run@ @spec_table@", "@mode_table@"),
    ("@run@ @spec_table@ @mode_table@ @mode_table@", "@mode_table@"),
])
def test_template_fields(reports, template_text, message):
    folder, template = reports
    template.write_text(template_text)
    with pytest.raises(datasheet.DatasheetError, match=message):
        datasheet.build(folder, template, "run")


def test_run_must_be_named(reports):
    folder, template = reports
    with pytest.raises(datasheet.DatasheetError, match="name the run"):
        datasheet.build(folder, template, "")
