import os
import shutil
import sys

import pytest

from sector_fuse.ngspice import NgspiceError, Session, parse_values

FAKE = os.path.join(os.path.dirname(__file__), "cases", "fake_ngspice.py")


def fake(mode, tmp_path):
    return Session(str(tmp_path), command=(sys.executable, FAKE, mode), timeout=20)


def test_answer_is_read(tmp_path):
    with fake("good", tmp_path) as session:
        assert session.values(["print r_normal"], ["r_normal"]) == {"r_normal": 1927.4}


@pytest.mark.parametrize("mode, message", [
    ("garbled", "garbled"),
    ("truncated", "died"),
    ("error", "reported"),
    ("twice", "twice"),
    ("silent", "no value"),
])
def test_bad_output_fails_clearly(mode, message, tmp_path):
    with fake(mode, tmp_path) as session:
        with pytest.raises(NgspiceError, match=message):
            session.values(["print r_normal"], ["r_normal"])


def test_dead_process_fails(tmp_path):
    session = Session(str(tmp_path), command=(sys.executable, "-c", "pass"), timeout=20)
    with pytest.raises(NgspiceError):
        session.run(["op"])
        session.run(["op"])


def test_parse_needs_every_name():
    with pytest.raises(NgspiceError, match="no value"):
        parse_values(["a = 1.0"], ["a", "b"])
    assert parse_values(["ngspice 3 -> print a", "a = -2.5e-3"], ["a"]) == {"a": -2.5e-3}


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="needs ngspice")
def test_real_ngspice_divider_and_error(tmp_path):
    deck = tmp_path / "divider.sp"
    deck.write_text("* divider\nv1 a 0 2\nr1 a b 1k\nr2 b 0 3k\n.end\n")
    with Session(str(tmp_path), timeout=60) as session:
        session.run([f"source {deck}"])
        values = session.values(["op", "print v(b)"], ["v(b)"])
        assert values["v(b)"] == pytest.approx(1.5, rel=1e-9)
        with pytest.raises(NgspiceError):
            session.run(["print v(nowhere)"])
