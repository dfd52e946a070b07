import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import user_figures  # noqa: E402


def test_log_trouble_finds_failed_stepping(tmp_path):
    (tmp_path / "run.log").write_text("Note: Starting dynamic gmin stepping\n"
                                      "Warning: Dynamic gmin stepping failed\n"
                                      "Note: Source stepping completed\n")
    assert user_figures.log_trouble(tmp_path) == ["Warning: Dynamic gmin stepping failed"]
    (tmp_path / "run.log").write_text("Note: Simulation executed from .control section\n")
    assert user_figures.log_trouble(tmp_path) == []


def test_waive_needs_reuse_and_a_reason():
    with pytest.raises(SystemExit):
        user_figures.main(["--waive", "psrr:tt", "--reason", "why"])
    with pytest.raises(SystemExit):
        user_figures.main(["--reuse", "--waive", "psrr:tt"])
