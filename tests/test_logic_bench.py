import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import logic  # noqa: E402


# termination reference: 1 means the replica is above the reference, and swap inverts the reading

def term_tables(trip, offset):
    cmp = [int(code >= trip + offset) for code in range(32)]
    swapped = [int(code < trip - offset) for code in range(32)]
    return cmp, swapped


def test_term_without_offset_finds_trip():
    assert logic.reference_term_code(*term_tables(18, 0)) == 17


@pytest.mark.parametrize("offset", [-3, -1, 1, 3])
def test_term_offset_cancels(offset):
    assert logic.reference_term_code(*term_tables(18, offset)) == 17


def test_term_inverted_polarity_is_not_accepted():
    cmp, swapped = term_tables(18, 0)
    inverted = [1 - value for value in cmp], [1 - value for value in swapped]
    assert logic.reference_term_code(*inverted) != 17


# offset reference: the largest code that keeps the sign of the lowest code

def test_offset_falling_table():
    assert logic.reference_offset_code(lambda code: int(code > 10)) == 10


def test_offset_rising_sign_the_other_way():
    assert logic.reference_offset_code(lambda code: int(code <= -7)) == -7


def test_offset_never_changing_sign():
    assert logic.reference_offset_code(lambda code: 1) is None
    assert logic.reference_offset_code(lambda code: 0) is None


def test_shorted_decision_follows_trimmed_offset():
    class Sampler:
        @staticmethod
        def offset_at(code):
            return 0.01 - 0.001 * code

    class Figures:
        sampler = Sampler()

    decision = logic.shorted_decision(Figures())
    assert (decision(9), decision(10), decision(11)) == (0, 0, 1)
    assert logic.reference_offset_code(decision) == 10


# centre of the widest circular run

def mask(*codes):
    return [int(code in codes) for code in range(16)]


def test_centre_odd_run():
    assert logic.reference_centre(mask(3, 4, 5)) == 4


def test_centre_even_run_takes_lower():
    assert logic.reference_centre(mask(3, 4, 5, 6)) == 4


def test_centre_run_across_the_wrap():
    assert logic.reference_centre(mask(14, 15, 0, 1, 2)) == 0


@pytest.mark.parametrize("codes, centre", [((1, 2, 9, 10, 11, 12, 13), 11), ((1, 2, 3, 4, 5, 9, 10), 3)])
def test_centre_picks_wider_run_in_both_orders(codes, centre):
    assert logic.reference_centre(mask(*codes)) == centre


def test_centre_all_clean():
    assert logic.reference_centre([1] * 16) == 7


def test_centre_none_clean():
    assert logic.reference_centre([0] * 16) is None


# results file

NAMES = ["first", "second"]


def write(tmp_path, data):
    path = tmp_path / "results.json"
    path.write_text(json.dumps(data) if not isinstance(data, str) else data)
    return path


def test_results_are_printed_with_counts(tmp_path):
    path = write(tmp_path, [{"name": "first", "passed": True, "detail": "term 16"},
                            {"name": "second", "passed": False, "detail": "lock lost"}])
    lines = logic.format_results(logic.read_results(path, NAMES))
    assert lines == ["case first: pass (term 16)", "case second: miss (lock lost)", "failures = 1", "cases = 2"]


def test_missing_results_fail(tmp_path):
    with pytest.raises(logic.BenchError):
        logic.read_results(tmp_path / "absent.json", NAMES)


def test_garbled_results_fail(tmp_path):
    with pytest.raises(logic.BenchError):
        logic.read_results(write(tmp_path, "[{\"name\": \"first\""), NAMES)


def test_dropped_case_fails(tmp_path):
    with pytest.raises(logic.BenchError):
        logic.read_results(write(tmp_path, [{"name": "first", "passed": True, "detail": ""}]), NAMES)


def test_result_without_verdict_fails(tmp_path):
    data = [{"name": "first", "passed": "yes", "detail": ""}, {"name": "second", "passed": True, "detail": ""}]
    with pytest.raises(logic.BenchError):
        logic.read_results(write(tmp_path, data), NAMES)


def test_missing_figures_fail(tmp_path, capsys):
    assert logic.main(["--figures", str(tmp_path)]) != 0
    assert "missing model figures" in capsys.readouterr().err


def test_register_map_matches_plan():
    registers = logic.register_map()
    words = {name: entry["address"] // 4 for name, entry in registers.items()}
    assert words == {"ID": 0, "CTRL": 1, "STATUS": 2, "TERM": 3, "OFFSET": 4, "ALIGN": 5, "TIMEOUT": 6,
                     "PRBS_BITS": 7, "PRBS_ERRORS": 8, "CTLE": 9, "IDLE_WAIT": 10}
    assert registers["CTLE"]["fields"]["trim"] == (0, 2)
    assert registers["IDLE_WAIT"]["fields"]["cycles"] == (0, 16)
    assert registers["STATUS"]["fields"]["offset_line_live"] == (11, 1)
    assert registers["STATUS"]["fields"]["signal_detect"] == (12, 1)
