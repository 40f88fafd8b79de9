import pytest

from catrx import spice

SINGULAR = "Warning: singular matrix:  check node n.x1.nr1#i1\n"


def test_clean_log_passes():
    assert not spice.log_failed("Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n")


@pytest.mark.parametrize("text", [
    "Note: Starting true gmin stepping\n" + SINGULAR + "Warning: True gmin stepping failed\n"
    "Note: Starting source stepping\n" + SINGULAR + "Note: Source stepping completed\n",
    "Note: Source stepping completed\n" + SINGULAR,
])
def test_singular_matrix_with_completed_stepping_passes(text):
    assert not spice.log_failed(text)


@pytest.mark.parametrize("text", [
    SINGULAR,
    "Note: Starting source stepping\n" + SINGULAR + "Warning: source stepping failed\n",
])
def test_singular_matrix_without_recovery_fails(text):
    assert spice.log_failed(text)


@pytest.mark.parametrize("text", ["Error: Transient op failed, timestep too small\n",
                                  "doAnalyses: TRAN:  Timestep too small\n",
                                  "simulation(s) aborted\n"])
def test_errors_fail_even_after_stepping(text):
    assert spice.log_failed("Note: Source stepping completed\n" + text)


def test_nonzero_exit_fails():
    assert spice.log_failed("", returncode=1)
