"""Fixtures shared by the tests of the trim and gain benches."""

from contextlib import ExitStack
from pathlib import Path

import pytest

from loud.bench_trim import StartBench, write_spiceinit
from loud.session import Session

CASES = Path(__file__).parent / "cases"


@pytest.fixture
def stand_in_bench(tmp_path):
    """Opens the bench on a stand-in deck of tests/cases with the register lines given; each session ends with the test."""
    with ExitStack() as sessions:
        def open_bench(case, lines):
            deck = tmp_path / case
            deck.write_text((CASES / case).read_text() + "\n".join(lines) + "\n.end\n")
            write_spiceinit(tmp_path)
            return StartBench(sessions.enter_context(Session(deck)), tmp_path)
        yield open_bench


@pytest.fixture
def register_session(tmp_path):
    """Opens a session on register lines alone, each named pin loaded by 1 Gohm; each session ends with the test."""
    with ExitStack() as sessions:
        def open_session(title, lines, pins):
            deck = tmp_path / "register.sp"
            loads = "\n".join(f"rload_{pin} {pin} 0 1g" for pin in pins)
            deck.write_text(f"{title}\n.param vdd = 1.8\n" + "\n".join(lines) + f"\n{loads}\n.end\n")
            write_spiceinit(tmp_path)
            return sessions.enter_context(Session(deck))
        yield open_session
