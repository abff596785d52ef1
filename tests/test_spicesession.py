# ==============================================================================
# test_spicesession.py  --  ngspice kept across analyses in pipe mode
# ==============================================================================
import pytest

from spicerun import BenchError, printed
from spicesession import Session

DIVIDER = "\n".join([
    "vin in 0 1.0",
    "rtop in mid 3k",
    "rbottom mid 0 1k",
    "cmid mid 0 1p",
])


@pytest.fixture
def where(tmp_path):
    (tmp_path / "header.spice").write_text("* no models\n")
    (tmp_path / "netlist.spice").write_text("* no cells\n")
    return {"name": "test", "dir": tmp_path, "header": tmp_path / "header.spice", "netlist": tmp_path / "netlist.spice"}


def test_session_keeps_circuit_across_alter(where):
    with Session("divider", DIVIDER, where) as session:
        first = session.run(["set num_threads=1", "op", "print v(mid)"])
        second = session.run(["alter vin dc = 2.0", "op", "print v(mid)"])
    assert printed(first, "v(mid)") == [pytest.approx(0.25, rel=1e-6)]
    assert printed(second, "v(mid)") == [pytest.approx(0.5, rel=1e-6)]
    assert (where["dir"] / "divider.sp").read_text().startswith("* divider at test")
    assert "v(mid)" in (where["dir"] / "divider.log").read_text()


def test_session_transient_writes_its_table(where):
    with Session("divider", DIVIDER, where) as session:
        session.run(["alter @vin[pwl] = [ 0 0 1n 0 1.1n 1 ]", "tran 10p 20n", "set wr_singlescale",
                     "wrdata out.txt v(mid)"])
    assert (where["dir"] / "out.txt").is_file()


@pytest.mark.parametrize("commands", [["print v(nowhere)"], ["alter vnothing dc = 1"], ["source nofile.sp"],
                                      ["op", "wrdata nowhere/out.txt v(mid)"]])
def test_session_error_fails(where, commands):
    with Session("divider", DIVIDER, where) as session:
        with pytest.raises(BenchError):
            session.run(commands)


@pytest.mark.parametrize("line", ["rtop in mid", "xload mid 0 nothing"])
def test_session_broken_deck_fails(where, line):
    with Session("broken", DIVIDER + "\n" + line, where) as session:
        with pytest.raises(BenchError):
            session.run(["op", "print v(mid)"])


def test_session_ended_process_fails(where):
    session = Session("divider", DIVIDER, where)
    session.process.stdin.write("quit\n")
    session.process.stdin.flush()
    session.process.wait(timeout=30)
    with pytest.raises(BenchError):
        session.run(["op"])
    session.close()


def test_session_timeout_fails(where):
    with Session("divider", DIVIDER, where, timeout=0.5) as session:
        with pytest.raises(BenchError):
            session.run(["tran 1f 1u"])
