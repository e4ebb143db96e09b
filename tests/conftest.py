import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))


@pytest.fixture(scope="session")
def fa_gds(tmp_path_factory):
    """tarc_fa_mirror_x1 drawn fresh by its generator."""
    path = tmp_path_factory.mktemp("gds") / "tarc_fa_mirror_x1.gds"
    env = dict(os.environ, PYTHONPATH=str(ROOT / "layout"))
    subprocess.run([sys.executable, str(ROOT / "layout" / "tarc_fa_mirror_x1.py"), str(path)],
                   check=True, env=env, cwd=ROOT)
    return path
