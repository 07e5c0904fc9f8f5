import math

import pytest

from simq import ngshared

pytestmark = pytest.mark.spice

RC = """rc step, 1 kohm into 1 nF
.param rvalue=1k
vin in 0 dc 1
r1 in out {rvalue}
c1 out 0 1n
.ic v(out)=0
.tran 10n 5u uic
.end
"""


def deck(folder, text, name="rc.sp"):
    path = folder / name
    path.write_text(text)
    return path


def test_step_alter_and_resume_keep_the_state(tmp_path):
    with ngshared.Session(tmp_path) as session:
        session.source(deck(tmp_path, RC))
        session.save(["v(out)"])
        reached = session.run_until(1e-6)
        assert 1e-6 <= reached < 1.02e-6
        charged = session.vector("v(out)")[-1]
        assert charged == pytest.approx(1 - math.exp(-reached / 1e-6), abs=2e-3)

        session.alter("vin", 0.0)
        session.run_until(2e-6)
        time = session.vector("time")
        out = session.vector("v(out)")
        assert out[-1] == pytest.approx(charged * math.exp(-(time[-1] - reached) / 1e-6), abs=2e-3)
    assert (tmp_path / "ngspice.log").is_file()


def test_a_condition_halts_the_run(tmp_path):
    with ngshared.Session(tmp_path) as session:
        session.source(deck(tmp_path, RC))
        reached = session.run_until(4e-6, condition="v(out) > 0.5")
        assert reached == pytest.approx(1e-6 * math.log(2), rel=0.03)


def test_a_parameter_set_before_the_run_moves_the_answer(tmp_path):
    with ngshared.Session(tmp_path) as session:
        session.source(deck(tmp_path, RC))
        session.alter_param("rvalue", 2e3)
        session.run_until(1e-6)
        assert session.vector("v(out)")[-1] == pytest.approx(1 - math.exp(-0.5), abs=3e-3)
        with pytest.raises(ngshared.NgspiceError, match="reset"):
            session.alter_param("rvalue", 1e3)


def test_a_stop_past_the_deck_end_fails(tmp_path):
    with ngshared.Session(tmp_path) as session:
        session.source(deck(tmp_path, RC))
        with pytest.raises(ngshared.NgspiceError, match="before"):
            session.run_until(9e-6)


def test_missing_library_fails(tmp_path):
    with pytest.raises(ngshared.NgspiceError, match="cannot load"):
        ngshared.Session(tmp_path, library="libnokit_ngspice.so")


def test_garbled_deck_fails(tmp_path):
    with ngshared.Session(tmp_path) as session:
        with pytest.raises(ngshared.NgspiceError, match="nosuchcell"):
            session.source(deck(tmp_path, "garbled\nx1 a b nosuchcell\n.end\n", "garbled.sp"))


def test_missing_deck_and_vector_fail(tmp_path):
    with ngshared.Session(tmp_path) as session:
        with pytest.raises(ngshared.NgspiceError, match="missing"):
            session.source(tmp_path / "none.sp")
        session.source(deck(tmp_path, RC))
        session.run_until(1e-6)
        with pytest.raises(ngshared.NgspiceError, match="nosuch"):
            session.vector("v(nosuch)")
    with pytest.raises(ngshared.NgspiceError, match="closed"):
        session.command("echo late")
