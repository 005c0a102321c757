"""Tolerance check table"""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "tools" / "tolerance_table.py"


def run_folder(tmp_path, name, lines):
    folder = tmp_path / name
    (folder / "spec").mkdir(parents=True)
    (folder / "spec" / "values.csv").write_text("row,where,value,unit,netlist\n" + "".join(line + "\n" for line in lines))
    return folder


def run(folders, out):
    return subprocess.run(
        [sys.executable, str(SCRIPT), *map(str, folders), "--out", str(out)], capture_output=True, text=True
    )


def test_pairs_and_differences(tmp_path):
    print("tolerance table: both values of a case in one line, with their difference")
    folder = run_folder(
        tmp_path,
        "log_settle",
        ["log_settling,typical tight=1,9.9400,ms,schematic", "log_settling,typical tight=0,9.9362,ms,schematic"],
    )
    out = tmp_path / "table.md"
    result = run([folder], out)
    assert result.returncode == 0, result.stderr
    line = [text for text in out.read_text().splitlines() if text.startswith("| log_settle")]
    assert line == ["| log_settle | log_settling | typical | 9.9362 | 9.94 | 0.0038 | ms |"]


def test_missing_value_is_listed_and_fails(tmp_path):
    print("tolerance table: a case without its tight run is written as no value and fails")
    first = run_folder(tmp_path, "leakage.tight0", ["leakage_inn_log,fast_hot logarithmic=1 tight=0,4.2,pA,schematic"])
    second = run_folder(tmp_path, "leakage.tight1", [])
    out = tmp_path / "table.md"
    result = run([first, second], out)
    assert result.returncode == 1
    assert "| leakage | leakage_inn_log | fast_hot logarithmic=1 | 4.2 | no value | none | pA |" in out.read_text()


def test_split_folders_pair_up(tmp_path):
    print("tolerance table: the two tight values of a bench run into two folders make one line")
    first = run_folder(tmp_path, "leakage.tight0", ["leakage_inn_log,fast_hot tight=0,4.2,pA,schematic"])
    second = run_folder(tmp_path, "leakage.tight1", ["leakage_inn_log,fast_hot tight=1,4.5,pA,schematic"])
    out = tmp_path / "table.md"
    assert run([first, second], out).returncode == 0
    assert "| leakage | leakage_inn_log | fast_hot | 4.2 | 4.5 | 0.3 | pA |" in out.read_text()


@pytest.mark.parametrize(
    "lines",
    [
        ["log_settling,typical,9.9,ms,schematic"],
        ["log_settling,typical tight=2,9.9,ms,schematic"],
        ["log_settling,typical tight=0,9.9x,ms,schematic"],
        [],
    ],
)
def test_garbled_cases_fail(tmp_path, lines):
    folder = run_folder(tmp_path, "log_settle", lines)
    result = run([folder], tmp_path / "table.md")
    assert result.returncode == 1
    assert "tolerance_table:" in result.stderr


def test_missing_folder_fails(tmp_path):
    result = run([tmp_path / "nothing"], tmp_path / "table.md")
    assert result.returncode == 1
