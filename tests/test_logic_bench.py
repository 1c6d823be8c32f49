"""Tests of the logic bench's reading of cocotb's results."""

import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import logic  # noqa: E402

CASES = """<testsuites><testsuite name="logic_cases">
<testcase name="cold_start_700"/>
<testcase name="stall_relock"><failure message="still stalled"/></testcase>
<testcase name="ring_overflow"/>
<testcase name="jitter_hold"><skipped/></testcase>
</testsuite></testsuites>
"""


def test_tally_counts_cases_and_failures(tmp_path):
    results = tmp_path / "results.xml"
    results.write_text(CASES)
    names, failed = logic.tally(results)
    assert len(names) == 4
    assert failed == ["stall_relock", "jitter_hold"]


def test_tally_fails_on_missing_garbled_or_empty_results(tmp_path):
    with pytest.raises(logic.BenchError):
        logic.tally(tmp_path / "absent.xml")
    garbled = tmp_path / "garbled.xml"
    garbled.write_text("<testsuites><testcase name=")
    with pytest.raises(logic.BenchError):
        logic.tally(garbled)
    empty = tmp_path / "empty.xml"
    empty.write_text("<testsuites></testsuites>")
    with pytest.raises(logic.BenchError):
        logic.tally(empty)


def test_unknown_outputs_reads_the_reset_case(tmp_path):
    record = tmp_path / "reset.json"
    record.write_text('{"unknown_outputs": 2}')
    assert logic.unknown_outputs(record) == 2


def test_unknown_outputs_counts_every_output_without_a_record(tmp_path):
    assert logic.unknown_outputs(tmp_path / "absent.json") == logic.OUTPUT_COUNT
    garbled = tmp_path / "garbled.json"
    garbled.write_text("{unknown")
    assert logic.unknown_outputs(garbled) == logic.OUTPUT_COUNT
