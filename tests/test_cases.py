import pytest

from turvane import cases

PAD = " " * 37

LOG = f"""\
cold_start_122.5MHz            pass  lock 8.36 us (SEARCH 0.54, PRESET 3.76, ACQUIRE 5.94, LOCKED 8.36 us after enable), coarse 13 fine 62, 0.17 MHz from 32 f_ref
cold_start_125MHz              pass  lock 10.26 us (SEARCH 0.54, PRESET 3.76, ACQUIRE 5.94, LOCKED 10.26 us after enable), coarse 13 fine 62, 0.17 MHz from 32 f_ref
cold_start_127.5MHz            pass  lock 8.06 us (SEARCH 0.54, PRESET 3.70, ACQUIRE 5.83, LOCKED 8.06 us after enable), coarse 10 fine 56, 0.21 MHz from 32 f_ref
harmonic_31                    pass  start 0.17 MHz from harmonic 31, flag 1.29 us after ACQUIRE, relock 9.73 us after the flag, states ASPAL
harmonic_33                    MISS  start 0.19 MHz from harmonic 33, flag 2.71 us after ACQUIRE, relock 7.68 us after the flag, states ASPAL
{PAD}flag later than 2.5 us after ACQUIRE
ref_lost_window_cycle_4        pass  flag 0.137 us after the first missing edge, SEARCH 0.06 us and LOCKED 7.74 us after the return
ref_lost_window_cycle_40       pass  flag 0.152 us after the first missing edge, SEARCH 0.06 us and LOCKED 7.74 us after the return
ref_lost_window_cycle_62       pass  flag 0.138 us after the first missing edge, SEARCH 0.06 us and LOCKED 7.74 us after the return
logic.cases = 8
logic.failures = 1
- t.sv:2: Verilog $finish
"""


def test_each_row_takes_the_latest_case():
    found, counts = cases.read_log(LOG)
    assert counts == {"cases": 8, "failures": 1}
    assert cases.worst_us(found, ["cold_start_122.5MHz", "cold_start_125MHz", "cold_start_127.5MHz"],
                          "cold start")[0] == pytest.approx(10.26)
    assert cases.worst_us(found, ["ref_lost_window_cycle_4", "ref_lost_window_cycle_40", "ref_lost_window_cycle_62"],
                          "loss flag")[0] == pytest.approx(0.152)


@pytest.mark.parametrize("names", [["harmonic_31", "harmonic_33"], ["harmonic_33", "harmonic_31"]])
def test_the_worse_harmonic_wins_in_either_order(names):
    found, _ = cases.read_log(LOG)
    value, notes = cases.worst_us(found, names, "harmonic flag")
    assert value == pytest.approx(2.71)
    assert notes == ["harmonic_33 missed: flag later than 2.5 us after ACQUIRE"]


def test_a_case_that_never_flags_fails_its_row():
    log = LOG.replace("flag 0.137 us after the first", "flag -1.000 us after the first").replace(
        "ref_lost_window_cycle_4        pass  flag -1.000",
        "ref_lost_window_cycle_4        MISS  flag -1.000").replace(
        "logic.failures = 1", "logic.failures = 2").replace(
        "ref_lost_window_cycle_40", f"{PAD}reference loss not flagged\nref_lost_window_cycle_40", 1)
    found, _ = cases.read_log(log)
    value, notes = cases.worst_us(found, ["ref_lost_window_cycle_4", "ref_lost_window_cycle_40"], "loss flag")
    assert value == cases.NEVER_US > 2.5
    assert "did not reach" in notes[0] and "reference loss not flagged" in notes[0]


def test_a_cold_start_without_lock_fails_its_row():
    log = LOG.replace("lock 8.06 us", "lock -1.00 us").replace("cold_start_127.5MHz            pass",
                                                                "cold_start_127.5MHz            MISS").replace(
        "harmonic_31 ", f"{PAD}no LOCKED within 40 us of enable\nharmonic_31 ", 1).replace(
        "logic.failures = 1", "logic.failures = 2")
    found, _ = cases.read_log(log)
    assert cases.worst_us(found, ["cold_start_125MHz", "cold_start_127.5MHz"], "cold start")[0] == cases.NEVER_US


def test_a_cold_start_that_slips_after_lock_fails_its_row():
    log = LOG.replace("cold_start_125MHz              pass", "cold_start_125MHz              MISS").replace(
        "cold_start_127.5MHz ", f"{PAD}lock not held for two window pairs\ncold_start_127.5MHz ", 1).replace(
        "logic.failures = 1", "logic.failures = 2")
    found, _ = cases.read_log(log)
    names = ["cold_start_122.5MHz", "cold_start_125MHz"]
    assert cases.worst_us(found, names, "cold start")[0] == pytest.approx(10.26)
    value, notes = cases.worst_us(found, names, "cold start", whole=True)
    assert value == cases.NEVER_US
    assert "lock not held" in notes[0]


@pytest.mark.parametrize("change", [
    ("logic.cases = 8\n", ""),
    ("logic.failures = 1", "logic.failures = 0"),
    ("logic.cases = 8", "logic.cases = 9"),
    (f"{PAD}flag later than 2.5 us after ACQUIRE\n", ""),
])
def test_a_garbled_log_fails(change):
    with pytest.raises(cases.CaseError):
        cases.read_log(LOG.replace(*change))


def test_a_repeated_case_fails():
    line = LOG.splitlines()[0]
    with pytest.raises(cases.CaseError):
        cases.read_log(line + "\n" + LOG.replace("logic.cases = 8", "logic.cases = 9"))


def test_a_missing_case_or_time_fails():
    found, _ = cases.read_log(LOG)
    with pytest.raises(cases.CaseError):
        cases.worst_us(found, ["cold_start_125MHz", "cold_start_130MHz"], "cold start")
    with pytest.raises(cases.CaseError):
        cases.worst_us(found, ["harmonic_31"], "cold start")
    broken, _ = cases.read_log(LOG.replace("flag 0.152 us after", "flag soon after"))
    with pytest.raises(cases.CaseError):
        cases.worst_us(broken, ["ref_lost_window_cycle_40"], "loss flag")
