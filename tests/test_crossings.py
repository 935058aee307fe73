# Crossing configuration

from pathlib import Path

import pytest

from vibtrim import crossings

LIMITS = (Path(__file__).parent / "cases" / "limits_two_corners.toml").read_text()


def test_corners_replaced(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text(LIMITS)
    config = tmp_path / "config.toml"
    config.write_text('include = "signoff/vibtrim.limits.toml"\n\n[[bench]]\nname = "function"\n\n'
                      '[[spec]]\nname = "power_mission"\nfigure = "function.power_mw"\nmax = 8.5\n'
                      'corners = ["tt"]\nreason = "typical only"\n')
    written = crossings.write(limits, config, tmp_path / "out")
    text = (tmp_path / "out" / "vibtrim.limits.toml").read_text()
    assert text.startswith('kind = "models"')
    assert text.count("[[corner]]") == len(crossings.CROSSINGS)
    assert 'name = "tt"' not in text and 'name = "ss_hot"' not in text
    assert "corners = " not in text and "reason = " not in text
    assert 'name = "nf"' in text and 'name = "power"' in text
    assert f'include = "{tmp_path / "out" / "vibtrim.limits.toml"}"' in written.read_text()
    assert "corners = " not in written.read_text() and 'name = "power_mission"' not in written.read_text()
    assert 'name = "function"' in written.read_text()
    print("corners replaced in the limits, and the configuration's typical-only row left out")


def test_limits_without_corners_refused():
    with pytest.raises(ValueError):
        crossings.without_corners('kind = "models"\n\n[[spec]]\nname = "nf"\n')


def test_config_without_include_refused(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text(LIMITS)
    config = tmp_path / "config.toml"
    config.write_text('[[bench]]\nname = "function"\n')
    with pytest.raises(ValueError):
        crossings.write(limits, config, tmp_path / "out")
