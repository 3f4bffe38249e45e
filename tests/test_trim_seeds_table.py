import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "scripts" / "trim_seeds_table.py"
spec = importlib.util.spec_from_file_location("trim_seeds_table", SCRIPT)
trim_seeds_table = importlib.util.module_from_spec(spec)
spec.loader.exec_module(trim_seeds_table)

NOMINAL = ("trim tt cms=1.0 target_mv=0: done_at=3.951e-05, cal_us=38.51, cds_untrimmed=0.00082749, "
           "dark_untrimmed_mv=0.82749, dark_err_mv=-1.461, trimmed_change_1us_mv=-3e-06, code=15")


def seed_line(seed, untrimmed, error, code=29):
    return (f"trim tt cms=1.0 target_mv=60 sample={seed}: cal_us=38.5, dark_untrimmed_mv={untrimmed}, "
            f"dark_err_mv={error}, code={code}")


def test_a_known_line():
    settings, values = trim_seeds_table.parse_line(NOMINAL)
    assert settings == {"corner": "tt", "seed": None, "target_mv": 0.0}
    assert values == {"dark_untrimmed_mv": 0.82749, "dark_err_mv": -1.461, "code": 15.0, "cal_us": 38.51}
    settings, _ = trim_seeds_table.parse_line(seed_line(13, -60.1, 1.3))
    assert settings["seed"] == 13 and settings["target_mv"] == 60.0


@pytest.mark.parametrize("order", [1, -1])
def test_extreme_seeds_in_both_orders(order):
    lines = [seed_line(3, -58.6, 0.1), seed_line(7, -60.1, 1.3), seed_line(9, -59.0, -2.2)][::order]
    runs = [trim_seeds_table.parse_line(line) for line in lines]
    assert trim_seeds_table.extreme_seeds(runs) == (3, 7)
    text = trim_seeds_table.table(runs)
    assert "worst -2.2 mV" in text and "0 beyond 12 mV" in text
    assert "Highest untrimmed output: seed 3. Lowest: seed 7." in text


def test_a_miss_is_counted():
    runs = [trim_seeds_table.parse_line(seed_line(1, -59.0, 12.5)), trim_seeds_table.parse_line(NOMINAL)]
    assert "1 beyond 12 mV" in trim_seeds_table.table(runs)


@pytest.mark.parametrize("line", [
    "trim tt: cal_us=38.5, dark_err_mv=1.0, code=29",
    "trim tt: cal_us=38.5, dark_untrimmed_mv=x, dark_err_mv=1.0, code=29",
    "trimmed output 1 mV",
])
def test_garbled_lines_fail(line):
    with pytest.raises(trim_seeds_table.TableError):
        trim_seeds_table.parse_line(line)


def test_logs_without_runs_fail_and_failed_runs_are_listed(tmp_path):
    empty = tmp_path / "empty.log"
    empty.write_text("nothing ran\n")
    assert trim_seeds_table.main([str(empty)]) == 1
    log = tmp_path / "run.log"
    log.write_text(NOMINAL + "\nrow cms_dark_trim, not measured: 1 of 1 runs gave no value\n")
    runs, failed = trim_seeds_table.read_runs([str(log)])
    assert len(runs) == 1 and len(failed) == 1
    assert "run failed" in trim_seeds_table.table(runs, failed)
