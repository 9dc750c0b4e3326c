import os
import subprocess
import sys
from pathlib import Path

from ganfll import spice

HOLD = """
import os, sys, time
sys.path.insert(0, {python!r})
from ganfll import spice
spice.take_slot()
print("held", flush=True)
sys.stdin.readline()
spice.give_slot()
"""


def holder(folder, count):
    env = dict(os.environ, GANFLL_SLOTS=str(folder), GANFLL_SLOT_COUNT=str(count))
    code = HOLD.format(python=str(Path(spice.__file__).resolve().parents[1]))
    proc = subprocess.Popen([sys.executable, "-c", code], env=env, text=True,
                            stdin=subprocess.PIPE, stdout=subprocess.PIPE)
    assert proc.stdout.readline().strip() == "held"
    return proc


def release(proc):
    proc.stdin.write("\n")
    proc.stdin.flush()
    proc.wait(timeout=30)


def test_two_slots_are_held_by_two_processes_and_a_third_finds_none(tmp_path):
    first, second = holder(tmp_path, 2), holder(tmp_path, 2)
    try:
        assert spice.try_slot(tmp_path, 2) is None
        release(first)
        handle = spice.try_slot(tmp_path, 2)
        assert handle is not None
        handle.close()
    finally:
        for proc in (first, second):
            if proc.poll() is None:
                release(proc)


def test_a_nested_run_keeps_the_one_slot(tmp_path, monkeypatch):
    monkeypatch.setenv("GANFLL_SLOTS", str(tmp_path))
    monkeypatch.setenv("GANFLL_SLOT_COUNT", "2")
    spice.take_slot()
    spice.take_slot()
    for _ in range(2):
        # one of two held, through the inner run and after it
        handle = spice.try_slot(tmp_path, 2)
        assert handle is not None
        assert spice.try_slot(tmp_path, 2) is None
        handle.close()
        spice.give_slot()
    both = [spice.try_slot(tmp_path, 2), spice.try_slot(tmp_path, 2)]
    assert all(handle is not None for handle in both)
    for handle in both:
        handle.close()


def test_no_folder_takes_no_slot(tmp_path, monkeypatch):
    monkeypatch.delenv("GANFLL_SLOTS", raising=False)
    spice.take_slot()
    spice.give_slot()
    assert list(tmp_path.iterdir()) == []


def test_a_garbled_count_fails(monkeypatch):
    monkeypatch.setenv("GANFLL_SLOT_COUNT", "eight")
    try:
        spice.slot_count()
    except ValueError:
        return
    raise AssertionError("a count that is not a number was taken")
