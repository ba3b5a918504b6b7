"""The status table: every specification row placed as met, not met or not built from sign-off reports."""
import json
import shutil
from pathlib import Path

import pytest

from dldo_sizer import status

ROOT = Path(__file__).resolve().parent.parent
FIXTURES = Path(__file__).parent / "fixtures"


@pytest.fixture
def reports(tmp_path):
    """The two reports of a sign-off run of this project (comparator OPEN on offset_residual_drift, dldo OPEN)."""
    for config in status.CONFIGS:
        folder = tmp_path / config
        folder.mkdir()
        shutil.copy(FIXTURES / f"signoff_report_{config}.json", folder / "report.json")
    return tmp_path


def rows_by_name(reports):
    rows, runs, others = status.collect(reports=reports)
    return {f"{row.config}:{row.name}": row for row in rows}, runs, others


def test_every_row_is_placed(reports):
    rows, runs, others = rows_by_name(reports)
    assert rows["comparator:offset_residual"].state == "met"
    assert rows["comparator:offset_residual"].figure == "0.598145 mV at tt sample 13"
    assert rows["comparator:offset_residual_drift"].state == "not met"
    assert rows["comparator:offset_residual_drift"].reason.startswith("2.04 mV at fast_hot")
    assert rows["comparator:kickback"].state == "stretch, past its bar"
    assert rows["comparator:offset_sigma"].state == "stretch, within its bar"
    # the dldo report is the one of the .ci/run of a clean clone of 659b55a
    assert rows["dldo:ripple"].state == "met" and rows["dldo:ripple"].figure == "23.9997 mV at fast_hot iload=0.1m"
    assert rows["dldo:load_range"].state == "met" and rows["dldo:load_range"].figure == "1 at tt iload=0.1m"
    assert rows["dldo:mode"].state == "not met" and rows["dldo:mode"].figure == "0 at slow_cold iload=2m"
    assert rows["dldo:area"].state == "not built"
    assert [run[2] for run in runs] == ["OPEN", "OPEN"]
    assert any(key == "mission:noise" for key, _ in others)
    # every locked row of both configurations is in the table
    for config in status.CONFIGS:
        for row, origin in status.spec_rows(config, ROOT / "signoff"):
            assert f"{config}:{row['name']}" in rows


def test_missing_report_fails(reports):
    (reports / "dldo" / "report.json").unlink()
    with pytest.raises(status.StatusError, match="missing; run signoff run signoff/dldo.toml"):
        status.collect(reports=reports)


def test_garbled_report_fails(reports):
    path = reports / "comparator" / "report.json"
    path.write_text(path.read_text()[:200])
    with pytest.raises(status.StatusError, match="not JSON"):
        status.collect(reports=reports)


def edit(reports, config, change):
    path = reports / config / "report.json"
    data = json.loads(path.read_text())
    change(data)
    path.write_text(json.dumps(data))


def test_row_the_report_does_not_judge_fails(reports):
    edit(reports, "comparator", lambda d: d["checks"]["spec"]["items"].pop(0))
    with pytest.raises(status.StatusError, match="does not judge row offset_residual"):
        status.collect(reports=reports)


def test_unreadable_figure_fails(reports):
    def garble(data):
        data["checks"]["spec"]["items"][0]["text"] = "about half a millivolt"
    edit(reports, "comparator", garble)
    with pytest.raises(status.StatusError, match="cannot read the figure of row offset_residual"):
        status.collect(reports=reports)


def test_unknown_item_status_fails(reports):
    def skip(data):
        data["checks"]["spec"]["items"][0]["status"] = "skipped"
    edit(reports, "comparator", skip)
    with pytest.raises(status.StatusError, match="status 'skipped'"):
        status.collect(reports=reports)


def test_stretch_row_without_figure_fails(reports):
    edit(reports, "comparator", lambda d: d["figures"].pop("spec.kickback"))
    with pytest.raises(status.StatusError, match="stretch row kickback has no figure"):
        status.collect(reports=reports)


@pytest.mark.parametrize("value, state", [(1.0, "stretch, within its bar"), (1.0001, "stretch, past its bar")])
def test_stretch_bar_edge(reports, value, state):
    edit(reports, "comparator", lambda d: d["figures"].__setitem__("spec.kickback", value))
    rows, _, _ = rows_by_name(reports)
    assert rows["comparator:kickback"].state == state


def test_pending_line_without_reason_fails(tmp_path):
    path = tmp_path / "pending"
    path.write_text("dldo:spec:iq\n")
    with pytest.raises(status.StatusError, match="not KEY REASON"):
        status.read_pending(path)


def test_pending_reason_of_mode_prediction_names_the_sampled_model_as_built():
    reason = status.read_pending(ROOT / "signoff" / "pending")["dldo:spec:mode_prediction"]
    assert "sampled" in reason and "model is not built" not in reason


def test_command_fails_with_one_line(tmp_path, capsys):
    assert status.main(["--reports", str(tmp_path), "--out", str(tmp_path / "s.md")]) == 2
    assert len(capsys.readouterr().err.strip().splitlines()) == 1


def test_table_renders(reports, tmp_path):
    assert status.main(["--reports", str(reports), "--out", str(tmp_path / "s.md")]) == 0
    text = (tmp_path / "s.md").read_text()
    assert "| comparator:offset_residual_drift | project | not met | 2.03857 mV at fast_hot sample 19 |" in text


def test_run_is_named_when_given(reports, tmp_path):
    assert status.main(["--reports", str(reports), "--out", str(tmp_path / "s.md"), "--run", "run Q"]) == 0
    assert ", from run Q." in (tmp_path / "s.md").read_text()


@pytest.mark.parametrize("text, figure", [
    ("3.77785 uA (at most 6) at fast_hot iload=2m; 6 values", "3.77785 uA at fast_hot iload=2m"),
    ("1 (at least 1) at tt iload=0.1m; 6 values from 1 to 1", "1 at tt iload=0.1m"),
    ("0 (at least 1, at most 1) at slow_cold iload=2m; 1 outside", "0 at slow_cold iload=2m"),
    ("2.5e-05 V (at least 1e-06)", "2.5e-05 V"),
])
def test_figures_with_and_without_a_unit(reports, text, figure):
    def change(data):
        data["checks"]["spec"]["items"][0]["text"] = text
    edit(reports, "dldo", change)
    rows, _, _ = rows_by_name(reports)
    first = status.spec_rows("dldo", ROOT / "signoff")[0][0]["name"]
    assert rows[f"dldo:{first}"].figure == figure


@pytest.mark.parametrize("text", ["1 (at least)", "(at least 1) 1", "one (at least 1)", "1 uA (near 6)"])
def test_garbled_figures_fail(reports, text):
    def change(data):
        data["checks"]["spec"]["items"][0]["text"] = text
    edit(reports, "dldo", change)
    with pytest.raises(status.StatusError, match="cannot read the figure"):
        status.collect(reports=reports)
