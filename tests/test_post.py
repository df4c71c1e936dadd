import pytest

from sarbench import post
from sarbench.spice import read_figures


def write_log(tmp_path, monkeypatch, text):
    (tmp_path / "run.log").write_text(text)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))


def test_missing_log_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["dnl"]) == 1
    assert "missing" in capsys.readouterr().err


def test_dnl_figures(tmp_path, monkeypatch, capsys):
    step = 1.2 / 256 * 0.99
    levels = {code: 0.6 - step * (code - 128) for code in post.DNL_CODES}
    levels[63] += 0.1 * step
    text = "".join(f"top_{code} = {value:.9f}\n" for code, value in levels.items())
    write_log(tmp_path, monkeypatch, text)
    assert post.main(["dnl"]) == 0
    figures = read_figures(capsys.readouterr().out, ["dnl_32_lsb", "dnl_64_lsb", "max_abs_lsb"])
    assert figures["dnl_64_lsb"] == pytest.approx(0.1, abs=1e-4)
    assert figures["max_abs_lsb"] == pytest.approx(0.1, abs=1e-4)
    assert abs(figures["dnl_32_lsb"]) < 1e-4
