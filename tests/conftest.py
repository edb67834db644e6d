#==============================================================================
# conftest.py            shared pytest set-up for omslope
#==============================================================================

import os
import sys
import tempfile
from pathlib import Path

import pytest

REPOSITORY = Path(__file__).resolve().parent.parent
CASES      = REPOSITORY / "tests" / "cases"

for folder in (REPOSITORY, CASES):
    if str(folder) not in sys.path:
        sys.path.insert(0, str(folder))


# keep test runs out of the project's ledger, those of module and session
# fixtures too, which start before any function's fixture
def pytest_configure(config):
    folder = Path(tempfile.mkdtemp(prefix="oms_ledger_"))
    os.environ["OMS_LEDGER"] = str(folder / "ledger.tsv")


@pytest.fixture(autouse=True)
def ledger(tmp_path, monkeypatch):
    path = tmp_path / "ledger.tsv"
    monkeypatch.setenv("OMS_LEDGER", str(path))
    monkeypatch.delenv("OMS_JOBS", raising=False)
    return path
