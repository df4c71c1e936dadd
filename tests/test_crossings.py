import pytest

from sarbench.crossings import cell, crossings, read_run, table

BLOCKS = (("ladder", "threshold", {"step_mv": (0.6, 1.0), "ladder_ua": (None, 0.6)}),)


def write_run(folder, text, post=""):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.log").write_text(text)
    if post:
        (folder / "post.log").write_text(post)


def test_read_run(tmp_path):
    write_run(
        tmp_path,
        "step_mv = 0.8\nr_at = 1\nr_at = 2\nkick_uv = 1e3x\nsettle_us = nan\n",
        post="max_abs_lsb = 0.01\n",
    )
    assert read_run(tmp_path) == {"step_mv": 0.8, "kick_uv": None, "settle_us": None, "max_abs_lsb": 0.01}


@pytest.mark.parametrize(
    "log, text, missed",
    [
        ("step_mv = 0.8\n", "0.8", False),
        ("step_mv = 0.5\n", "0.5 (miss)", True),
        ("step_mv = 1.5\n", "1.5 (miss)", True),
        ("ladder_ua = 0.5\n", "missing", True),
        ("step_mv = 0.8mV\n", "unreadable", True),
    ],
)
def test_cell(tmp_path, log, text, missed):
    write_run(tmp_path / "run", log)
    assert cell(tmp_path / "run", "step_mv", 0.6, 1.0) == (text, missed)


def test_cell_not_run(tmp_path):
    assert cell(tmp_path / "none", "step_mv", 0.6, 1.0) == ("not run", False)


def test_table(tmp_path):
    write_run(tmp_path / "threshold" / "fs_hot", "step_mv = 0.79\nladder_ua = 0.51\n")
    write_run(tmp_path / "threshold" / "ss_cold", "step_mv = 0.80\nladder_ua = 0.66\n")

    lines, misses = table(tmp_path, ["ss_cold", "fs_hot", "sf_cold"], BLOCKS)

    assert lines[0] == "| block | figure | budget | ss_cold | fs_hot | sf_cold |"
    assert lines[2] == "| ladder | threshold.step_mv | 0.6 to 1 | 0.8 | 0.79 | not run |"
    assert lines[3] == "| ladder | threshold.ladder_ua | at most 0.6 | 0.66 (miss) | 0.51 | not run |"
    assert misses == ["threshold.ladder_ua at ss_cold: 0.66 (miss)"]


def test_crossings_config():
    assert crossings() == [
        "ss_cold",
        "ff_hot_low_supply",
        "sf_cold",
        "fs_hot",
        "ss_cold_passives_low",
        "ff_hot_passives_high",
    ]
