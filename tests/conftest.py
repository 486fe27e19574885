import subprocess
import sys
from pathlib import Path

import pytest

from kabis import build, curves

ROOT = Path(__file__).resolve().parents[1]
KABIS = """import sys
from pathlib import Path
from kabis import build, cli, curves
build.BUILD = Path(sys.argv[1])
curves.FOLDER = build.BUILD / "curves"
sys.exit(cli.main(sys.argv[2:]))
"""


@pytest.fixture(autouse=True)
def own_build_folder(tmp_path_factory, monkeypatch):
    """Point every test's build folder at a temporary one, so that no test writes into the project's build/."""
    folder = tmp_path_factory.mktemp("build")
    monkeypatch.setattr(build, "BUILD", folder)
    monkeypatch.setattr(curves, "FOLDER", folder / "curves")
    monkeypatch.delenv("KABIS_WORKERS", raising=False)
    return folder


@pytest.fixture
def run_kabis(own_build_folder):
    """Run the kabis command in a process of its own, with the test's build folder."""
    def run(arguments, environment=None):
        return subprocess.run([sys.executable, "-c", KABIS, str(own_build_folder), *arguments], cwd=ROOT,
                              capture_output=True, text=True, env=environment, timeout=120)
    return run
