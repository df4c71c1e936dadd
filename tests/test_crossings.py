import re
import tomllib

import pytest

from sarbench.crossings import BLOCKS as CROSSING_BLOCKS
from sarbench.cmloop import figure_lines
from sarbench.crossings import CONFIG, cell, crossings, read_run, table
from sarbench.spice import ROOT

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


@pytest.mark.parametrize("block, bench, figures", CROSSING_BLOCKS, ids=[row[1] for row in CROSSING_BLOCKS])
def test_figures_printed_by_bench(block, bench, figures):
    with open(CONFIG, "rb") as file:
        entry = [entry for entry in tomllib.load(file)["bench"] if entry["name"] == bench]
    assert len(entry) == 1
    if "deck" in entry[0]:
        printed = set(re.findall(r'^\s*echo "(\w+) = ', (ROOT / entry[0]["deck"]).read_text(), re.MULTILINE))
    else:
        # the loop-break bench is a command bench that composes its names
        assert entry[0]["command"].endswith("sarbench.cmloop")
        margin = {"dc_gain_db": 40, "crossover_mhz": 2, "phase_margin_deg": 80, "gain_margin_db": 17}
        lines = figure_lines({"track": margin, "convert": margin})
        printed = {line.split(" = ")[0] for line in lines if " = " in line}
    assert set(figures) <= printed, set(figures) - printed


def test_comparator_budgets(tmp_path):
    comparator = [row for row in CROSSING_BLOCKS if row[1] == "comparator"]
    write_run(tmp_path / "comparator" / "fs_hot", "gain = 9.8\nheadroom_v = 0.35\ntdec_ns = 260\n")
    write_run(tmp_path / "comparator" / "sf_cold", "gain = 10.6\nheadroom_v = 0.19\ntdec_ns = 5.7\n")

    lines, _ = table(tmp_path, ["fs_hot", "sf_cold"], comparator)

    assert "| comparator | comparator.gain | at least 10 | 9.8 (miss) | 10.6 |" in lines
    assert "| comparator | comparator.headroom_v | at least 0.2 | 0.35 | 0.19 (miss) |" in lines
    assert "| comparator | comparator.tdec_ns | at most 250 | 260 (miss) | 5.7 |" in lines


def test_core_extracted_as_in_the_converter():
    with open(CONFIG, "rb") as file:
        config = tomllib.load(file)
    with open(ROOT / "signoff" / "sar_adc.toml", "rb") as file:
        converter = tomllib.load(file)
    core = [entry for entry in config["cell"] if entry["name"] == "sar_core"]
    assert core == [entry for entry in converter["cell"] if entry["name"] == "sar_core"]
    assert core[0]["parasitics"] == "c"
    assert "sar_core" in config["library"]["cells"]


def test_block_benches_in_config():
    with open(CONFIG, "rb") as file:
        benches = {bench["name"] for bench in tomllib.load(file)["bench"]}
    assert {row[1] for row in CROSSING_BLOCKS} <= benches
