import math
from pathlib import Path

import numpy as np

import pytest

from turvane import session, spice

RC = """RC step through 1 kohm into 1 nF
Vin in 0 DC 1
R1 in out 1k
C1 out 0 1n
.tran 10n 10u 0 10n
.control
run
.endc
.end
"""


def test_branches_carry_the_paused_state_on(tmp_path):
    with session.Session(RC, tmp_path / "run") as run:
        run.command("save out")
        run.advance(2e-6)
        assert run.now() == pytest.approx(2e-6, abs=11e-9)
        paused = run.now()
        low = run.branch(tmp_path / "low", ["alter vin dc = 0"], 4e-6, ["v(out)"])
        high = run.branch(tmp_path / "high", ["alter vin dc = 3"], 4e-6, ["v(out)"])
        for branch, level in ((high, 3.0), (low, 0.0)):
            session.wait([branch])
            table = spice.read_table(branch.folder / "waves.txt")
            # the capacitor starts at 1 V from the operating point and heads for the new level
            expected = level + (1 - level) * math.exp(-(table["time"][-1] - paused) / 1e-6)
            assert table["v(out)"][-1] == pytest.approx(expected, abs=2e-3)
            assert table["v(out)"][table["time"] < paused] == pytest.approx(1.0)


def test_failures_raise_with_their_reason(tmp_path):
    with pytest.raises(spice.SimulationError, match="loading the deck"):
        session.Session(RC.replace("R1 in out 1k", "R1 in out nosuchmodel"), tmp_path / "garbled")
    with session.Session(RC, tmp_path / "run") as run:
        with pytest.raises(spice.SimulationError, match="one circuit"):
            session.Session(RC, tmp_path / "second")
        run.advance(1e-6)
        bad = run.branch(tmp_path / "bad", ["alter nosuch dc = 2"], 2e-6, ["v(out)"])
        with pytest.raises(spice.SimulationError, match="nosuch"):
            session.wait([bad])
        late = run.branch(tmp_path / "late", [], 20e-6, ["v(out)"])
        with pytest.raises(spice.SimulationError, match="ended at"):
            session.wait([late])
        with pytest.raises(spice.SimulationError, match="ended at"):
            run.advance(20e-6)


def test_a_branch_past_its_time_is_stopped(tmp_path):
    with session.Session(RC.replace(".tran 10n 10u 0 10n", ".tran 1n 1m 0 1n"), tmp_path / "run") as run:
        run.advance(1e-6)
        slow = run.branch(tmp_path / "slow", [], 0.9e-3, ["v(out)"], timeout=0.2)
        with pytest.raises(spice.SimulationError, match="ran past"):
            session.wait([slow])
        assert slow.pid is None


def test_control_block_is_taken_out():
    assert ".control" not in session.without_control(RC)
    assert "C1 out 0 1n" in session.without_control(RC)
    with pytest.raises(spice.SimulationError, match="control block"):
        session.without_control(RC.replace(".endc\n", ""))


def test_init_commands_follow_the_user_folder(tmp_path):
    (tmp_path / ".spiceinit").write_text("* models\nset ngbehavior=hsa\n\nset num_threads=1\n")
    assert session.init_commands({"SPICE_USERINIT_DIR": str(tmp_path)}) == ["set ngbehavior=hsa", "set num_threads=1"]
    assert session.init_commands({"SPICE_USERINIT_DIR": str(tmp_path / "absent")}) == []


def test_pauses_leave_a_branch_unchanged_until_the_stop_test_ends_it(tmp_path):
    seen = []

    def never(run):
        seen.append(run.now())
        return False

    def below_half(run):
        return run.vectors(["out"])["out"][-1] < 0.5

    with session.Session(RC, tmp_path / "run") as run:
        run.command("save out")
        run.advance(1e-6)
        whole = run.branch(tmp_path / "whole", ["alter vin dc = 0"], 4e-6, ["v(out)"])
        paused = run.branch(tmp_path / "paused", ["alter vin dc = 0"], 4e-6, ["v(out)"],
                            checks=[3e-6, 2e-6, 5e-6], stop=never, step=10e-9)
        stopped = run.branch(tmp_path / "stopped", ["alter vin dc = 0"], 4e-6, ["v(out)"],
                             checks=[1.2e-6, 2e-6, 3e-6], stop=below_half, step=10e-9)
        with pytest.raises(spice.SimulationError, match="largest step"):
            run.branch(tmp_path / "unstepped", [], 4e-6, ["v(out)"], checks=[2e-6], stop=never)
        for branch in (whole, paused, stopped):
            session.wait([branch])
            assert branch.cpu_s is not None and branch.cpu_s >= 0
    whole, paused, stopped = (spice.read_table(tmp_path / name / "waves.txt") for name in ("whole", "paused", "stopped"))
    assert np.array_equal(whole["time"], paused["time"])
    assert np.array_equal(whole["v(out)"], paused["v(out)"])
    # from 1 V at 1 us, the output falls through 0.5 V at 1.69 us, so the second pause ends the run, which
    # lands a little early because the step after the fork starts small
    end = stopped["time"][-1]
    assert 1.9e-6 < end <= 2e-6
    assert stopped["v(out)"][-1] == pytest.approx(math.exp(-(end - 1e-6) / 1e-6), abs=2e-3)
    assert "stopped at" in (tmp_path / "stopped" / "run.log").read_text()


def test_vectors_copy_the_run_so_far_and_refuse_a_missing_name(tmp_path):
    with session.Session(RC, tmp_path / "run") as run:
        run.command("save out")
        run.advance(1e-6)
        wave = run.vectors(["time", "out"])
        assert wave["time"][-1] == pytest.approx(run.now())
        assert wave["out"].shape == wave["time"].shape
        assert wave["out"][-1] == pytest.approx(1.0)
        with pytest.raises(spice.SimulationError, match="no real vector nosuch"):
            run.vectors(["nosuch"])


DIVIDER = """Divider of two resistors, swept
Vin in 0 DC 1
R1 in out 1k
R2 out 0 1k
.control
* sweep
dc vin 0 1 0.5
wrdata out.txt v(out)
quit
.endc
.end
"""


def test_control_commands_leave_out_comments_and_quit():
    assert session.control(DIVIDER) == ["dc vin 0 1 0.5", "wrdata out.txt v(out)"]
    with pytest.raises(spice.SimulationError, match="control block"):
        session.control(DIVIDER.replace(".endc\n", ""))
    with pytest.raises(spice.SimulationError, match="control block"):
        session.control(session.without_control(DIVIDER))


def test_a_fork_gives_each_step_its_commands_in_its_own_folder(tmp_path):
    commands = session.control(DIVIDER) + ["destroy all"]
    with session.Session(DIVIDER, tmp_path / "run") as run:
        steps = [(tmp_path / name, [f"alter r2 = {value}", *commands]) for name, value in
                 (("high", "3k"), ("low", "1k"), ("again", "3k"))]
        done = run.fork(tmp_path / "share", steps)
        assert session.wait([done]) is done
        assert done.cpu_s is not None
        # the fork's own folder changes are its own
        assert Path.cwd() != tmp_path / "again"
        bad = run.fork(tmp_path / "bad", [(tmp_path / "nosuch", ["alter nosuch = 2", *commands])])
        with pytest.raises(spice.SimulationError, match="nosuch"):
            session.wait([bad])
    for name, share in (("high", 0.75), ("low", 0.5), ("again", 0.75)):
        table = spice.read_table(tmp_path / name / "out.txt")
        assert table["v(out)"] == pytest.approx(share * table["v-sweep"], abs=1e-9)
    assert not (tmp_path / "nosuch" / "out.txt").exists()
