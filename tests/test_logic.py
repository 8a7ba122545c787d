# =============================================================================
# test_logic.py    tests of the sequencer testbench's figure reader
# =============================================================================

import pytest

from benches import logic

NAMES = ["samples", "phases", "failures"]


def test_reads_each_figure():
    text = "mismatch at 12.0 ns\nsamples = 17917\nphases = 15\nfailures = 3\ntune_seq_tb done\n"
    assert logic.parse(text, "tune_seq_tb", NAMES) == {"samples": 17917, "phases": 15, "failures": 3}


def test_end_line_missing_fails():
    with pytest.raises(logic.LogicError):
        logic.parse("samples = 10\nphases = 1\nfailures = 0\n", "tune_seq_tb", NAMES)


def test_figure_missing_fails():
    with pytest.raises(logic.LogicError):
        logic.parse("samples = 10\nphases = 1\ntune_seq_tb done\n", "tune_seq_tb", NAMES)


def test_garbled_figure_fails():
    with pytest.raises(logic.LogicError):
        logic.parse("samples = 10\nphases = 1\nfailures = x\ntune_seq_tb done\n", "tune_seq_tb", NAMES)


def test_repeated_figure_fails():
    text = "samples = 10\nphases = 1\nfailures = 0\nfailures = 0\ntune_seq_tb done\n"
    with pytest.raises(logic.LogicError):
        logic.parse(text, "tune_seq_tb", NAMES)


def test_no_samples_fails():
    with pytest.raises(logic.LogicError):
        logic.parse("samples = 0\nunknown_outputs = 0\nreset done\n", "reset", ["samples", "unknown_outputs"])
