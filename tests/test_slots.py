"""Tests of the machine slots that the macro benches' runs share: a run of a first() bench,
while it waits, holds the other benches' runs back."""
import fcntl
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import howrip_tb as tb  # noqa: E402


def test_waiting_first_run_holds_others_back(tmp_path):
    queue = tmp_path / "first"
    queue.mkdir()
    assert not tb.others_first(str(tmp_path))
    with open(queue / "123-1", "w") as f:
        fcntl.flock(f, fcntl.LOCK_EX)
        assert tb.others_first(str(tmp_path))
    # the lock is gone with the run: a file left behind holds nobody back
    assert not tb.others_first(str(tmp_path))


def test_no_queue_holds_nobody_back(tmp_path):
    assert not tb.others_first(str(tmp_path))


def test_a_run_takes_a_free_slot(tmp_path, monkeypatch):
    monkeypatch.setattr(tb, "ROOT", str(tmp_path))
    monkeypatch.setattr(tb, "CORES", 1)
    for first in (False, True):
        monkeypatch.setattr(tb, "FIRST", first)
        with tb.machine_slot():
            with open(tmp_path / "build" / "slots" / "0.lock", "w") as f:
                try:
                    fcntl.flock(f, fcntl.LOCK_EX | fcntl.LOCK_NB)
                    held = False
                except BlockingIOError:
                    held = True
            assert held
        # a first() run leaves no waiting mark once it has its slot
        assert os.listdir(tmp_path / "build" / "slots" / "first") == []
