import shutil

import pytest

from analysis import spice
from benches.cosim import SOURCES, WRAPPER, LogicError, build_logic


def copy_logic(root):
    for path in [WRAPPER, *SOURCES]:
        (root / path).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(spice.ROOT / path, root / path)


def test_missing_wrapper_fails(tmp_path):
    root = tmp_path / "project"
    copy_logic(root)
    (root / WRAPPER).unlink()
    build = tmp_path / "build"
    build.mkdir()
    with pytest.raises(LogicError, match="cosim_lock.sv is missing"):
        build_logic(build, 20, root)


def test_rtl_that_does_not_compile_fails(tmp_path):
    root = tmp_path / "project"
    copy_logic(root)
    broken = root / SOURCES[0]
    broken.write_text(broken.read_text().replace("endmodule", "endmodul", 1))
    build = tmp_path / "build"
    build.mkdir()
    with pytest.raises(LogicError, match="built no library"):
        build_logic(build, 20, root)
    assert not (build / "cosim_lock.so").exists()
