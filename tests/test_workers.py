import os

import pytest

from kabis import channels, core, workers


class Recorder:
    """A stand-in for ThreadPoolExecutor that runs in order and keeps its worker count."""

    counts = []

    def __init__(self, max_workers):
        Recorder.counts.append(max_workers)

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        return False

    def map(self, function, items):
        return map(function, items)


@pytest.fixture
def recorded(monkeypatch):
    Recorder.counts = []
    monkeypatch.setattr(core, "ThreadPoolExecutor", Recorder)
    return Recorder.counts


# PARSING
@pytest.mark.parametrize("text, value", [("1", 1), ("2", 2), (" 3 ", 3), ("+4", 4), ("64", 64)])
def test_parse_accepts(text, value):
    assert workers.parse(text, "--workers") == value


@pytest.mark.parametrize("text, says", [
    ("0", "0 must be 1 or more"), ("-1", "-1 must be 1 or more"), ("-0", "0 must be 1 or more"),
    ("", "'' is not a whole number"), ("abc", "'abc' is not a whole number"), ("1.5", "'1.5' is not a whole number"),
    ("2k", "'2k' is not a whole number"), ("1e1", "'1e1' is not a whole number"), ("0x4", "'0x4' is not a whole number"),
    (None, "None is not a whole number"),
])
def test_parse_rejects_in_one_line(text, says):
    with pytest.raises(channels.InputError) as error:
        workers.parse(text, "KABIS_WORKERS")
    assert str(error.value).startswith(f"KABIS_WORKERS: {says}")
    assert "\n" not in str(error.value)


def test_environment_unset_gives_no_count():
    assert workers.from_environment({}) is None


@pytest.mark.parametrize("text", ["0", "", "two"])
def test_garbled_environment_fails(text):
    with pytest.raises(channels.InputError, match="KABIS_WORKERS"):
        workers.from_environment({"KABIS_WORKERS": text})


def test_export_sets_the_environment_for_the_steps(monkeypatch):
    monkeypatch.delenv("KABIS_WORKERS", raising=False)
    assert workers.export("3") == 3
    assert os.environ["KABIS_WORKERS"] == "3"


def test_export_of_a_bad_count_leaves_the_environment_alone(monkeypatch):
    monkeypatch.setenv("KABIS_WORKERS", "2")
    with pytest.raises(channels.InputError):
        workers.export("0")
    assert os.environ["KABIS_WORKERS"] == "2"


# PARALLEL
@pytest.mark.parametrize("cpus, count", [(16, 4), (8, 4), (6, 3), (3, 1), (2, 1), (1, 1), (None, 1)])
def test_parallel_default_is_half_the_cpus_at_most_four(recorded, monkeypatch, cpus, count):
    monkeypatch.setattr(os, "cpu_count", lambda: cpus)
    assert core.parallel(lambda item: item * 2, [1, 2, 3]) == [2, 4, 6]
    assert recorded == [count]


@pytest.mark.parametrize("variable, count", [("1", 1), ("2", 2), ("7", 7)])
def test_parallel_reads_the_environment_when_no_count_is_given(recorded, monkeypatch, variable, count):
    monkeypatch.setattr(os, "cpu_count", lambda: 16)
    monkeypatch.setenv("KABIS_WORKERS", variable)
    core.parallel(str, [1, 2])
    assert recorded == [count]


@pytest.mark.parametrize("given, variable, count", [(2, "1", 1), (1, "2", 1), (3, "5", 3), (5, "3", 3), (2, None, 2)])
def test_environment_lowers_a_given_count(recorded, monkeypatch, given, variable, count):
    if variable is not None:
        monkeypatch.setenv("KABIS_WORKERS", variable)
    core.parallel(str, [1, 2], workers=given)
    assert recorded == [count]


@pytest.mark.parametrize("variable", ["0", "-2", "", "four"])
def test_parallel_fails_on_a_garbled_environment(recorded, monkeypatch, variable):
    monkeypatch.setenv("KABIS_WORKERS", variable)
    with pytest.raises(channels.InputError, match="KABIS_WORKERS"):
        core.parallel(str, [1])
    assert recorded == []


def test_parallel_keeps_the_order_of_the_items(monkeypatch):
    monkeypatch.setenv("KABIS_WORKERS", "3")
    assert core.parallel(lambda item: -item, list(range(20))) == [-item for item in range(20)]
