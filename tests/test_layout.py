import os
import re
import shutil
import subprocess

import pytest

GDS = "build/gds/sense_latch.gds"
WELLS = "build/gds/sense_latch.wells.toml"


@pytest.fixture
def project(root, tmp_path):
    project = tmp_path / "project"
    ignore = shutil.ignore_patterns("__pycache__")
    for folder in ("layout", "lynx", "designs"):
        shutil.copytree(root / folder, project / folder, ignore=ignore)
    return project


def draw(project):
    """Run the layout script with KLayout's own Python, as make gds does."""
    temporary = project.parent / "tmp"
    temporary.mkdir(exist_ok=True)
    environment = dict(os.environ, TMPDIR=str(temporary),
                       KLAYOUT_PATH=os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout"))
    return subprocess.run(["klayout", "-zz", "-r", str(project / "layout" / "sense_latch.py")], cwd=project,
                          env=environment, capture_output=True, text=True, timeout=300)


def stale_layout(project):
    for name in (GDS, WELLS):
        (project / name).parent.mkdir(parents=True, exist_ok=True)
        (project / name).write_text("stale\n")


@pytest.mark.parametrize(
    "old, new, message",
    [
        ('tool = "lynx 0.1.0"', 'tool = "lynx 0.1.0"\nvdd = 1.5', r"\[design\] has unknown key vdd"),
        ("pairs = [", "pair = [", r"\[mirror\] has unknown key pair"),
        ('name = "s1_in_p_a"\nkind = "nmos"', 'name = "s1_in_p_a"\nkind = "nmos"\nsize = 2', "s1_in_p_a has unknown keys"),
        ("l = 0.13\n", "l = 0.12\n", "l = 0.12 um is under 0.13 um"),
        ("l = 0.13\n", "l = 0.132\n", "l 0.132 um is off the kit's 5 nm grid"),
        ('name = "s3_q_n_fb"', 'name = "s3_xpb_n"', "the layout draws only the structure"),
    ],
)
def test_refused_design_point_draws_nothing(project, old, new, message):
    path = project / "designs" / "sense_latch.toml"
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))
    stale_layout(project)

    done = draw(project)
    assert done.returncode == 1
    lines = done.stderr.strip().splitlines()
    assert len(lines) == 1
    assert re.match(f"layout: {path}: .*{message}", lines[0])
    assert not (project / GDS).exists()
    assert not (project / WELLS).exists()


def test_cut_design_point_draws_nothing(project):
    path = project / "designs" / "sense_latch.toml"
    text = path.read_text()
    cut = text[:text.index('pins = { d = "s1_bp"') + 15]
    path.write_text(cut)
    stale_layout(project)

    done = draw(project)
    assert done.returncode == 1
    line = cut.count("\n") + 1
    assert done.stderr.strip() == f"layout: {path}:{line}: Unterminated string where the file ends"
    assert not (project / GDS).exists()


def test_design_point_draws(project):
    done = draw(project)
    assert done.returncode == 0, done.stderr
    assert (project / GDS).stat().st_size > 0
    assert 'net = "substrate"' in (project / WELLS).read_text()
