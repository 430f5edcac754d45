import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture
def run_sadel(tmp_path):
    def run(*arguments, hash_seed="0"):
        # the working tree comes first, so an installed sadel is never the one tested
        search_path = os.pathsep.join(filter(None, [str(ROOT), os.environ.get("PYTHONPATH")]))
        environment = dict(os.environ, PYTHONPATH=search_path, PYTHONHASHSEED=hash_seed)
        command = [sys.executable, "-m", "sadel", *(str(argument) for argument in arguments)]
        return subprocess.run(command, cwd=tmp_path, env=environment, capture_output=True,
                              text=True, timeout=60)
    return run
