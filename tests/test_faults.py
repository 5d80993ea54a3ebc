import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

from analysis import spice

CONFIG = spice.ROOT / "signoff" / "mdll.toml"


def configured_patches():
    faults = tomllib.loads(CONFIG.read_text()).get("fault", [])
    return [entry["patch"] for entry in faults if "patch" in entry]


def touched(patch):
    names = re.findall(r"(?m)^\+\+\+ b/(\S+)", Path(patch).read_text())
    if not names:
        raise ValueError(f"{patch} touches no file")
    return names


def dry_run(patch, root, work):
    """patch -p1 --dry-run of patch on copies of only the files it touches, taken from root.

    No fuzz is allowed, so a change beside a planted slip shows here even where sign-off's
    own patch would still apply it, perhaps in the wrong place.
    """
    for name in touched(patch):
        source = Path(root) / name
        if not source.is_file():
            raise FileNotFoundError(f"{patch} touches {name}, which is not in {root}")
        target = Path(work) / name
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(source, target)
    return subprocess.run(["patch", "-p1", "--dry-run", "--batch", "--fuzz=0", "-i", str(Path(patch).resolve())],
                          cwd=work, capture_output=True, text=True)


def test_the_faults_are_configured():
    names = {Path(path).name for path in configured_patches()}
    assert {"divider_pullup_one_fin.patch", "pump_diode_halved.patch", "bad_n_without_reset.patch",
            "hold_repair_skipped.patch"} <= names


@pytest.mark.parametrize("patch", configured_patches())
def test_each_fault_applies(tmp_path, patch):
    done = dry_run(spice.ROOT / patch, spice.ROOT, tmp_path)
    assert done.returncode == 0, done.stdout + done.stderr


def test_a_patch_on_a_changed_file_fails(tmp_path):
    patch = spice.ROOT / "tests" / "faults" / "divider_pullup_one_fin.patch"
    root = tmp_path / "changed"
    (root / "spice").mkdir(parents=True)
    text = (spice.ROOT / "spice" / "divider.sp").read_text()
    changed = text.replace("Nn4 y clk s3 vss nmos_lvt l=21n nfin=2", "Nn4 y clk s3 vss nmos_lvt l=21n nfin=3")
    assert changed != text
    (root / "spice" / "divider.sp").write_text(changed)
    assert dry_run(patch, root, tmp_path / "work").returncode != 0


def test_a_patch_on_a_missing_file_fails(tmp_path):
    patch = spice.ROOT / "tests" / "faults" / "divider_pullup_one_fin.patch"
    with pytest.raises(FileNotFoundError, match="divider.sp"):
        dry_run(patch, tmp_path / "empty", tmp_path / "work")


def test_a_patch_that_touches_nothing_fails(tmp_path):
    patch = tmp_path / "empty.patch"
    patch.write_text("Deliberate test bug with no diff below it.\n")
    with pytest.raises(ValueError, match="touches no file"):
        dry_run(patch, spice.ROOT, tmp_path / "work")
