"""Readers of the linearity record."""
import pytest

from sairamp import plots


def test_figures_of_a_log(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("inl_counts = 0.0415\nnoise_counts = 0.3563\n# noise\n")
    assert plots.read_figures(log, ["inl_counts", "noise_counts"]) == {"inl_counts": 0.0415, "noise_counts": 0.3563}
    with pytest.raises(ValueError, match="0 lines 'gain_error_pct"):
        plots.read_figures(log, ["gain_error_pct"])
    log.write_text("inl_counts = low\n")
    with pytest.raises(ValueError, match="not a number"):
        plots.read_figures(log, ["inl_counts"])
    with pytest.raises(ValueError, match="no such log"):
        plots.read_figures(tmp_path / "absent.log", ["inl_counts"])


def test_inl_table(tmp_path):
    table = tmp_path / "linearity.csv"
    table.write_text("code,transition_na,inl_counts,error_counts\n151,0.3,0.0,0.1\n152,2.3,-0.02,0.1\n153,4.3,0.0,0.1\n")
    codes, inl = plots.read_inl(table)
    assert list(codes) == [151, 152, 153] and inl[1] == pytest.approx(-0.02)
    table.write_text("code,transition_na,inl_counts,error_counts\n151,0.3,0.0,0.1\n153,2.3,x,0.1\n154,4.3,0.0,0.1\n")
    with pytest.raises(ValueError):
        plots.read_inl(table)
