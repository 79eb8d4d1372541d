"""An ngspice session voids any command whose output holds an error."""

import pytest

from ecglitchwatch import kits
from ecglitchwatch.errors import RunError, UsageError
from ecglitchwatch.session import SPICEINIT, Session

DECK = "* divider\nV1 a 0 1\nR1 a b 1k\nR2 b 0 1k\n.end\n"


def test_good_commands_pass_and_errors_fail(tmp_path):
    with Session(DECK, tmp_path / "run") as session:
        output = session.command(["op", "print v(b)"])
        assert any(line.strip().startswith("v(b) = 5.0") for line in output)
        with pytest.raises(RunError, match="no such command"):
            session.command(["nosuchcommand"])
        with pytest.raises(RunError, match="TSTOP"):
            session.command(["tran 1 0"])
        with pytest.raises(RunError):
            session.command(["alter @nodevice[gain] = 1"])
        with pytest.raises(RunError, match="not available"):
            session.command(["print v(nosuchnode)"])
        assert "still here\n" in session.command(["echo still here"])


def test_a_deck_that_does_not_parse_fails(tmp_path):
    with pytest.raises(RunError):
        Session("* bad\nX1 a b nosuchsubckt\n.end\n", tmp_path / "run").close()
    with pytest.raises(RunError):
        Session("* bad\nV1 a 0 1\nR1 a 0 1k\n.nosuchcard 3\n.end\n", tmp_path / "run2").close()


def test_missing_ngspice_fails(tmp_path):
    with pytest.raises(UsageError, match="not on PATH"):
        Session(DECK, tmp_path / "run", executable="nongspice")


def test_the_start_up_file_loads_the_osdi_files_as_given(tmp_path):
    paths = list(reversed(kits.SG13G2.osdi_paths()))
    with Session(DECK, tmp_path / "run", osdi=paths) as session:
        assert any(line.strip().startswith("v(b) = 5.0") for line in session.command(["op", "print v(b)"]))
    assert (tmp_path / "run" / ".spiceinit").read_text() == SPICEINIT + "".join(f"osdi {path.resolve()}\n" for path in paths)
    with Session(DECK, tmp_path / "plain"):
        pass
    assert (tmp_path / "plain" / ".spiceinit").read_text() == SPICEINIT
