"""Results tables of the README and the datasheet"""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "tools" / "results_table.py"
README_MARKER = "<!-- results table: tools/results_table.py from the CI run's spec/table.md -->"
DATASHEET_MARKER = ".. results table: tools/results_table.py from the CI run's spec/table.md"
HEADER = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"


def documents(tmp_path):
    readme = tmp_path / "README.md"
    readme.write_text(f"# part\n\n{README_MARKER}\n{HEADER}| old | 1 | 2 | V | typical | 2 | 2 | met |\n\nafter\n")
    datasheet = tmp_path / "datasheet.rst"
    datasheet.write_text(
        f"Title\n\n{DATASHEET_MARKER}\n.. list-table::\n   :header-rows: 1\n\n   * - old\n     - x\n\nafter\n"
    )
    return readme, datasheet


def run(table, readme, datasheet):
    return subprocess.run(
        [sys.executable, str(SCRIPT), str(table), "--readme", str(readme), "--datasheet", str(datasheet)],
        capture_output=True,
        text=True,
    )


def test_tables_replaced_and_text_kept(tmp_path):
    print("results table: the new rows replace the old ones, the text around them stays")
    table = tmp_path / "table.md"
    table.write_text(HEADER + "| Gain | at least 60 | 76.8 | dB | slow_cold | 76.8 | 89.3 | met on the schematic |\n")
    readme, datasheet = documents(tmp_path)
    result = run(table, readme, datasheet)
    assert result.returncode == 0, result.stderr
    text = readme.read_text()
    assert "| old |" not in text
    assert "| Gain | at least 60 | 76.8 | dB | slow_cold | 76.8 | 89.3 | met on the schematic |\n\nafter" in text
    sheet = datasheet.read_text()
    assert "* - old" not in sheet
    assert "   * - Gain\n     - at least 60\n     - 76.8\n     - dB\n     - slow_cold\n     - met on the schematic\n\nafter" in sheet


@pytest.mark.parametrize(
    "content",
    [
        "",
        "| Row | Limit |\n|---|---|\n| a | b |\n",
        HEADER + "| Gain | at least 60 | 76.8 |\n",
        HEADER.replace("|---|---|---|---|---|---|---|---|", "| x |") + "| a | b | c | d | e | f | g | h |\n",
    ],
)
def test_garbled_tables_fail_and_leave_documents(tmp_path, content):
    table = tmp_path / "table.md"
    table.write_text(content)
    readme, datasheet = documents(tmp_path)
    before = readme.read_text(), datasheet.read_text()
    result = run(table, readme, datasheet)
    assert result.returncode == 1
    assert "results_table:" in result.stderr
    assert (readme.read_text(), datasheet.read_text()) == before


def test_missing_marker_fails(tmp_path):
    table = tmp_path / "table.md"
    table.write_text(HEADER + "| Gain | at least 60 | 76.8 | dB | slow_cold | 76.8 | 89.3 | met |\n")
    readme, datasheet = documents(tmp_path)
    readme.write_text("# part\n\nno marker\n")
    assert run(table, readme, datasheet).returncode == 1
