"""Logic bench: band tables, result parsing, the reset test and the planted fault"""

import shutil
import subprocess
from pathlib import Path

import pytest

from daplaneclock.benches import logic
from daplaneclock.benches.logic import (LogicBenchError, parse_reset_log, read_band_table,
                                        read_results, write_band_table)

ROOT = Path(__file__).resolve().parent.parent
POINTS = [0.45, 0.84, 1.35]
ROWS = [[400.0 + 30 * band, 450.0 + 30 * band, 560.0 + 30 * band] for band in range(16)]


def table_file(tmp_path, rows=ROWS, points=POINTS, preset=0.84):
    path = tmp_path / "bands.csv"
    write_band_table(path, "tt", 1.8, 25, preset, points, rows, "a test")
    return path


# band tables

def test_band_table_round_trip(tmp_path):
    table = read_band_table(table_file(tmp_path))
    assert table["corner"] == "tt"
    assert table["vdd_v"] == 1.8 and table["temp_c"] == 25 and table["preset_v"] == 0.84
    assert table["vctrl_v"] == POINTS
    assert table["frequencies_mhz"][15] == [850.0, 900.0, 1010.0]
    assert table["frequencies_mhz"][0] == [400.0, 450.0, 560.0]


def test_committed_band_tables_read():
    for corner in ("tt", "ss", "ff"):
        table = read_band_table(ROOT / logic.BAND_FILE.format(corner=corner))
        assert table["corner"] == corner
        assert len(table["frequencies_mhz"]) == 16


def test_band_table_refuses_a_wrong_row_count(tmp_path):
    with pytest.raises(LogicBenchError):
        write_band_table(tmp_path / "bands.csv", "tt", 1.8, 25, 0.84, POINTS, ROWS[:15], "a test")


@pytest.mark.parametrize("change", [
    lambda text: text.replace("# generated", "# typed"),
    lambda text: text.replace("band_07_mhz,", "band_7_mhz,"),
    lambda text: text.replace("band_03_mhz,490", "band_03_mhz,four hundred"),
    lambda text: text.replace("vctrl_v,0.45,0.84,1.35", "vctrl_v,0.45,1.35,0.84"),
    lambda text: text.replace("preset_v,0.84", "preset_v,1.5"),
    lambda text: text.replace("band_02_mhz,460,510,620", "band_02_mhz,460,510"),
    lambda text: text + "band_02_mhz,1,2,3\n",
    lambda text: "",
])
def test_band_table_refuses_garbled_files(tmp_path, change):
    path = table_file(tmp_path)
    path.write_text(change(path.read_text()))
    with pytest.raises(LogicBenchError):
        read_band_table(path)


def test_band_table_refuses_a_missing_file(tmp_path):
    with pytest.raises(LogicBenchError):
        read_band_table(tmp_path / "none.csv")


# results

def test_reset_log_gives_its_count():
    assert parse_reset_log("# checks\nreset_unknown_outputs = 3\n") == 3
    assert parse_reset_log("reset_unknown_outputs = 0\n") == 0


@pytest.mark.parametrize("text", ["", "# checks\n", "reset_unknown_outputs = x\n",
                                  "reset_unknown_outputs = 1\nreset_unknown_outputs = 0\n"])
def test_reset_log_refuses_missing_or_garbled_counts(text):
    with pytest.raises(LogicBenchError):
        parse_reset_log(text)


XML = """<testsuites><testsuite name="all" tests="3">
<testcase name="first"/><testcase name="second"><failure/></testcase><testcase name="third"/>
</testsuite></testsuites>"""


def results_files(tmp_path, xml=XML, records=None):
    if records is None:
        records = ['{"case": "first", "checks": 5, "failed": []}',
                   '{"case": "second", "checks": 4, "failed": ["a", "b"]}',
                   '{"case": "third", "checks": 2, "failed": []}']
    (tmp_path / "results.xml").write_text(xml)
    (tmp_path / "records.jsonl").write_text("\n".join(records) + "\n")
    return tmp_path / "results.xml", tmp_path / "records.jsonl"


def test_results_count_failed_checks_of_each_case(tmp_path):
    results = read_results(*results_files(tmp_path))
    assert [case for case, _, _ in results] == ["first", "second", "third"]
    assert [len(failed) for _, _, failed in results] == [0, 2, 0]
    assert [checks for _, checks, _ in results] == [5, 4, 2]


def test_a_case_without_a_record_is_a_failure(tmp_path):
    records = ['{"case": "first", "checks": 5, "failed": []}',
               '{"case": "third", "checks": 2, "failed": []}']
    results = read_results(*results_files(tmp_path, records=records))
    assert [len(failed) for _, _, failed in results] == [0, 1, 0]


def test_results_refuse_a_missing_or_empty_run(tmp_path):
    with pytest.raises(LogicBenchError):
        read_results(tmp_path / "results.xml", tmp_path / "records.jsonl")
    with pytest.raises(LogicBenchError):
        read_results(*results_files(tmp_path, xml="<testsuites><testsuite/></testsuites>"))
    with pytest.raises(LogicBenchError):
        read_results(*results_files(tmp_path, xml="<testsuites><testsuite>"))


def test_results_refuse_a_garbled_record(tmp_path):
    with pytest.raises(LogicBenchError):
        read_results(*results_files(tmp_path, records=['{"case": "first", "checks": 5}']))
    with pytest.raises(LogicBenchError):
        read_results(*results_files(tmp_path, records=["first passed"]))


# reset test in Icarus

def test_reset_test_finds_no_unknown_output(tmp_path):
    assert logic.run_reset_test(tmp_path) == 0


def test_reset_test_finds_an_output_left_unreset(tmp_path):
    rtl = tmp_path / "rtl"
    shutil.copytree(ROOT / "rtl", rtl)
    registers = rtl / "registers.sv"
    text = registers.read_text()
    reset = "    if (!rst_n)\n      rdata <= '0;\n    else if (read)"
    assert text.count(reset) == 1
    registers.write_text(text.replace(reset, "    if (read)"))
    assert logic.run_reset_test(tmp_path / "run", rtl) == 1


def test_reset_test_fails_on_rtl_that_does_not_compile(tmp_path):
    rtl = tmp_path / "rtl"
    shutil.copytree(ROOT / "rtl", rtl)
    (rtl / "sequencer.sv").write_text("module sequencer (\n")
    with pytest.raises(LogicBenchError):
        logic.run_reset_test(tmp_path / "run", rtl)


# planted fault

def test_fault_patch_applies_to_the_controller(tmp_path):
    shutil.copytree(ROOT / "rtl", tmp_path / "rtl")
    patch = ROOT / "tests" / "faults" / "logic_lock_clean_count.patch"
    assert patch.read_text().startswith("This patch is a deliberate test bug")
    result = subprocess.run(["patch", "-p1", "--dry-run", "-i", str(patch)], cwd=tmp_path,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    assert result.returncode == 0, result.stdout


# case modules

def test_every_case_module_is_in_the_testbench_folder():
    names = logic.TEST_MODULE.split(",")
    assert "test_controller" in names
    for name in names:
        assert (ROOT / "tb" / f"{name}.py").is_file(), name


# controller package constants

def test_package_constants_read():
    assert logic.package_constant("WINDOW") == 32
    assert logic.package_constant("LOCK_TIMEOUT") == 256


@pytest.mark.parametrize("text", [
    "",
    "  localparam int WINDOW = 32;\n  localparam int WINDOW = 16;\n",
    "  localparam int WINDOW = thirty-two;\n",
])
def test_package_constant_refuses_missing_or_garbled_values(tmp_path, text):
    (tmp_path / "controller_pkg.sv").write_text(f"package controller_pkg;\n{text}endpackage\n")
    with pytest.raises(LogicBenchError):
        logic.package_constant("WINDOW", tmp_path)


# synthesis in Yosys

def test_controller_synthesises_with_a_clean_check(tmp_path):
    print("# yosys: read_slang, synth -top controller, check -assert")
    cells = logic.run_synthesis(tmp_path)
    print(f"# yosys: {cells} cells")
    assert cells > 100


def test_synthesis_fails_on_a_net_with_two_drivers(tmp_path):
    rtl = tmp_path / "rtl"
    shutil.copytree(ROOT / "rtl", rtl)
    top = rtl / "controller.sv"
    text = top.read_text()
    anchor = "  lock_detector detector ("
    assert text.count(anchor) == 1
    top.write_text(text.replace(anchor, "  assign window_done = pflag;\n\n" + anchor))
    with pytest.raises(LogicBenchError):
        logic.run_synthesis(tmp_path / "run", rtl)


def test_synthesis_fails_on_rtl_that_does_not_parse(tmp_path):
    rtl = tmp_path / "rtl"
    shutil.copytree(ROOT / "rtl", rtl)
    (rtl / "count_window.sv").write_text("module count_window (\n")
    with pytest.raises(LogicBenchError):
        logic.run_synthesis(tmp_path / "run", rtl)


def test_synthesis_fails_without_yosys(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(LogicBenchError):
        logic.run_synthesis(tmp_path / "run")


def test_listed_misses_need_a_cause(tmp_path):
    listed = tmp_path / "misses.txt"
    listed.write_text("# comment\nsome_case the cause in words\n")
    assert logic.listed_misses(listed) == {"some_case": "the cause in words"}
    listed.write_text("some_case\n")
    with pytest.raises(logic.LogicBenchError):
        logic.listed_misses(listed)


def test_listed_misses_name_bench_cases():
    names = set(logic.listed_misses())
    cases = (ROOT / "tb" / "test_controller.py").read_text() + (ROOT / "tb" / "test_losses.py").read_text()
    for name in names:
        stem = name.split("_minus")[0].split("_0p")[0]
        assert stem in cases, name
