import numpy as np
import pytest

from measure import kit, raw

RC = """* rc driven by a sine
v1 in 0 sin(0 1 1e9)
r1 in out 1k
c1 out 0 1p
.option method=trap
.save v(out)
.tran 1e-12 6e-9 0 1e-12
.end
"""


def test_pauses_return_the_record_so_far_and_match_one_batch_run(tmp_path):
    with kit.Session(RC, tmp_path / "paused", stop=6e-9, name="rc") as session:
        first = session.advance(2e-9)
        second = session.advance(4.5e-9)
        last = session.advance(1.0)
    assert 2e-9 <= first["time"][-1] < 2.01e-9
    assert 4.5e-9 <= second["time"][-1] < 4.51e-9
    assert last["time"][-1] == pytest.approx(6e-9)
    assert np.array_equal(second["time"][:len(first["time"])], first["time"])

    kit.run(RC.replace(".end", ".control\nrun\nset filetype=binary\nwrite run.raw\n.endc\n.end"),
            tmp_path / "batch", "rc")
    batch = raw.read(tmp_path / "batch" / "run.raw")
    # a resumed run restarts with a short step, so the points differ slightly, not the wave
    resumed = np.interp(batch["time"], last["time"], last["v(out)"])
    assert np.max(np.abs(resumed - batch["v(out)"])) < 1e-4


def test_a_broken_deck_fails_instead_of_waiting(tmp_path):
    deck = RC.replace("r1 in out 1k", "x1 in out nosuchcell")
    with pytest.raises(kit.SimulationError):
        with kit.Session(deck, tmp_path, stop=6e-9, name="broken") as session:
            session.advance(2e-9)


def test_a_run_that_ends_short_fails(tmp_path):
    deck = RC.replace(".tran 1e-12 6e-9", ".tran 1e-12 1e-9")
    with pytest.raises(kit.SimulationError):
        with kit.Session(deck, tmp_path, stop=6e-9, name="short") as session:
            session.advance(2e-9)


def test_every_run_books_its_own_cpu_time(tmp_path):
    kit.RUNS.clear()
    long = RC.replace("6e-9", "300e-9")
    with kit.Session(long, tmp_path / "paused", stop=300e-9, name="rc") as session:
        session.advance(1.0)
    kit.run(RC.replace(".end", ".control\nrun\n.endc\n.end"), tmp_path / "batch", "rc")
    assert set(kit.RUNS) == {"paused/rc", "batch/rc"}
    assert kit.RUNS["paused/rc"] > 3 * kit.RUNS["batch/rc"] > 0


def test_a_deck_with_its_own_control_section_is_refused(tmp_path):
    deck = RC.replace(".end", ".control\nrun\n.endc\n.end")
    with pytest.raises(kit.SimulationError):
        kit.Session(deck, tmp_path, stop=6e-9, name="batch")
