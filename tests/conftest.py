from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


@pytest.fixture
def root() -> Path:
    return ROOT


@pytest.fixture
def cases() -> Path:
    return CASES


@pytest.fixture
def fake_kit(tmp_path, monkeypatch) -> Path:
    kit = tmp_path / "pdk" / "ihp-sg13g2"
    kit.mkdir(parents=True)
    monkeypatch.setenv("PDK_ROOT", str(kit.parent))
    return kit
