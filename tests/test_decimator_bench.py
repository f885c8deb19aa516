import pytest

from sdm.decimator_bench import parse_counts

FINISHED = "tb.sv:215: $finish called at 7866800000 (1ps)\n"


def test_counts_of_a_finished_run():
    text = "words checked: 654\nfailures = 3\nreset_failures = 0\nunknown_outputs = 12\n" + FINISHED
    assert parse_counts(text, ["failures", "unknown_outputs"]) == {"failures": 3, "unknown_outputs": 12}


def test_a_prefixed_name_is_not_taken_for_another():
    text = "reset_failures = 2\nfailures = 0\n" + FINISHED
    assert parse_counts(text, ["failures"]) == {"failures": 0}
    assert parse_counts(text, ["reset_failures"]) == {"reset_failures": 2}


def test_a_missing_count_fails():
    with pytest.raises(ValueError):
        parse_counts("words checked: 0\n" + FINISHED, ["failures"])


def test_a_garbled_count_fails():
    for value in ["x", "-1", "0.5", ""]:
        with pytest.raises(ValueError):
            parse_counts(f"failures = {value}\n" + FINISHED, ["failures"])


def test_a_count_printed_twice_fails():
    with pytest.raises(ValueError):
        parse_counts("failures = 0\nfailures = 0\n" + FINISHED, ["failures"])


def test_a_run_that_did_not_finish_fails():
    with pytest.raises(ValueError):
        parse_counts("failures = 0\n", ["failures"])
