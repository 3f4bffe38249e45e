import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "scripts" / "comparator_seeds.py"
spec = importlib.util.spec_from_file_location("comparator_seeds", SCRIPT)
comparator_seeds = importlib.util.module_from_spec(spec)
spec.loader.exec_module(comparator_seeds)


def write_run(root, swap, seed, text):
    folder = root / "spec" / "comparator" / f"tt_outr_mv_35.0_swap_{swap}.0_target_mv_0.0_sample_{seed}"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text(text)


def make_runs(root, normal, swapped):
    for seed, (low, high) in enumerate(zip(normal, swapped), start=1):
        write_run(root, 0, seed, f"some line\ntrip_mv = {low}\nt_decide_ns = 11\n")
        write_run(root, 1, seed, f"trip_mv = {high}\n")


def test_mean_of_the_two_states(tmp_path):
    make_runs(tmp_path, [6.0, -4.0, 1.0], [-5.0, 3.0, 2.0])
    rows = comparator_seeds.seed_trips(tmp_path, seeds=3)
    assert rows == [(1, 6.0, -5.0, 0.5), (2, -4.0, 3.0, -0.5), (3, 1.0, 2.0, 1.5)]


def test_states_are_not_exchanged(tmp_path):
    make_runs(tmp_path, [8.0, 2.0], [-2.0, -8.0])
    rows = comparator_seeds.seed_trips(tmp_path, seeds=2)
    assert [row[1] for row in rows] == [8.0, 2.0]
    assert [row[2] for row in rows] == [-2.0, -8.0]


def test_summary_in_both_orders():
    assert comparator_seeds.summary([1.0, -3.0, 2.0])[2:] == (-3.0, 2.0)
    assert comparator_seeds.summary([2.0, -3.0, 1.0])[2:] == (-3.0, 2.0)
    assert comparator_seeds.summary([1.0, 3.0])[1] == pytest.approx(2 ** 0.5)


def test_document_lists_every_seed(tmp_path):
    make_runs(tmp_path, [1.0, 2.0], [3.0, 4.0])
    text = comparator_seeds.document(comparator_seeds.seed_trips(tmp_path, seeds=2), "signoff sim x")
    assert "| 2 | +2.00 mV | +4.00 mV | +3.00 mV |" in text
    assert "| mean of the two | +2.50 mV | 0.71 mV | +2.00 mV | +3.00 mV |" in text


def test_missing_seed_fails(tmp_path):
    make_runs(tmp_path, [1.0], [2.0])
    with pytest.raises(comparator_seeds.SeedRunError):
        comparator_seeds.seed_trips(tmp_path, seeds=2)


@pytest.mark.parametrize("text", ["no trip here\n", "trip_mv = abc\n", "trip_mv = 1\ntrip_mv = 2\n"])
def test_garbled_log_fails(tmp_path, text):
    write_run(tmp_path, 0, 1, text)
    write_run(tmp_path, 1, 1, "trip_mv = 1\n")
    with pytest.raises(comparator_seeds.SeedRunError):
        comparator_seeds.seed_trips(tmp_path, seeds=1)
