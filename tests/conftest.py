import os
import shutil

import pytest

CASES = os.path.join(os.path.dirname(__file__), "cases")


@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch):
    """An ngspice first on PATH that writes a clean log; call it with the exit status it gives."""
    folder = tmp_path / "fake_bin"
    folder.mkdir()
    shutil.copy(os.path.join(CASES, "fake_ngspice.sh"), folder / "ngspice")
    (folder / "ngspice").chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")

    def status(code):
        monkeypatch.setenv("FAKE_NGSPICE_STATUS", str(code))
    return status
