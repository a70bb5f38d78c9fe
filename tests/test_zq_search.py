import pytest

from benches.logic import zq_search
from bobsled import zq
from benches.logic import params

WEAK_TO_7 = [0] * 7 + [1] * 9


def test_rtl_search_over_known_tables(tmp_path):
    tt = params.load("tt").replicas
    found_up = zq.search_side(zq.pull_up_table(tt), False)[0]
    jobs = [
        (WEAK_TO_7, [1] * 7 + [0] * 9),  # nominal
        ([0] * 15 + [1], [1] * 3 + [0] * 13),  # codes at 15 and 3, both with a flip
        ([0] + [1] * 15, [1] * 12 + [0] * 4),  # pull-up 1
        ([1] * 16, [1] * 16),  # stuck high, or zq open
        ([0] * 16, [0] * 16),  # stuck low, or zq shorted
        (WEAK_TO_7, [1] * 16),  # pull-down never flips
        (WEAK_TO_7, [0] * 16),  # pull-down at 0
        (zq.pull_up_table(tt), zq.pull_down_table(tt, found_up)),
    ]
    results = zq_search.run_many(jobs, tmp_path)
    assert len(results) == len(jobs)
    for (pu_table, pd_table), result in zip(jobs, results):
        reference = zq.search_tables(pu_table, pd_table)
        assert result.zq_err == reference.error
        if reference.error:
            assert (result.pull_up, result.pull_down) == (8, 8)
        else:
            assert (result.pull_up, result.pull_down) == (reference.pull_up, reference.pull_down)
    assert (results[0].pull_up, results[0].pull_down, results[1].pull_up, results[1].pull_down) == (7, 7, 15, 3)
    assert [r.zq_err for r in results] == [False, False, False, True, True, True, True, False]


def test_search_never_reads_an_unsettled_decision(tmp_path):
    # Each job starts a ck250 cycle later than the one before, so the free-running comparator clock
    # meets the search at a different phase. With the default 7 ns every result is right. With 9 ns the
    # phase whose decision comes 8.4 ns after the code moved goes wrong, which is the window's earliest.
    nominal = (WEAK_TO_7, [1] * 7 + [0] * 9)
    settled = zq_search.run_many([nominal] * 4, tmp_path / "settled")
    assert [(r.pull_up, r.pull_down, r.zq_err) for r in settled] == [(7, 7, False)] * 4
    early = zq_search.run_many([nominal] * 4, tmp_path / "early", settle_ps=9000)
    assert any((r.pull_up, r.pull_down, r.zq_err) != (7, 7, False) for r in early)


@pytest.mark.parametrize("pu_table, pd_table", [
    ([0] * 15, [0] * 16), ([0] * 16, [0] * 15 + [2]), ([0.5] * 16, [0] * 16)])
def test_garbled_tables_are_refused(pu_table, pd_table):
    with pytest.raises(ValueError):
        zq_search.run(pu_table, pd_table)


def test_no_tables_is_refused():
    with pytest.raises(ValueError):
        zq_search.run_many([])


def test_result_unpacks_as_a_tuple(tmp_path):
    pull_up, pull_down, zq_err = zq_search.run(WEAK_TO_7, [1] * 5 + [0] * 11, tmp_path)
    assert (pull_up, pull_down, zq_err) == (7, 5, False)
