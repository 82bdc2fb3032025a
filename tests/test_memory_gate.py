"""The ngspice memory gate (benches/deck.py): a request waits while the pool is short."""
import sys
import threading
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import deck  # noqa: E402


def test_request_waits_for_release(tmp_path, monkeypatch):
    monkeypatch.setattr(deck, "MEMORY_DIR", tmp_path)
    monkeypatch.setattr(deck, "MEMORY_POLL_S", 0.05)
    monkeypatch.setattr(deck, "memory_pool_gb", lambda: 3)
    got = []

    def second():
        with deck.memory(2):
            got.append(time.monotonic())

    with deck.memory(2):
        thread = threading.Thread(target=second)
        thread.start()
        time.sleep(0.5)
        assert not got, "a 2 GB request ran while only 1 GB of a 3 GB pool was free"
        released = time.monotonic()
    thread.join(5)
    assert got and got[0] >= released


def test_request_larger_than_pool_takes_the_pool(tmp_path, monkeypatch):
    monkeypatch.setattr(deck, "MEMORY_DIR", tmp_path)
    monkeypatch.setattr(deck, "memory_pool_gb", lambda: 2)
    with deck.memory(9):
        pass
