import importlib.util
import shutil
from pathlib import Path

import pytest

SPEC = importlib.util.spec_from_file_location("registers", Path(__file__).parent.parent / "rtl" / "registers.py")
registers = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(registers)


def outputs_in(tmp_path):
    for name in registers.OUTPUTS.values():
        (tmp_path / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(registers.ROOT / name, tmp_path / name)
    return tmp_path


def test_committed_files_are_current():
    assert registers.main(["--check"]) == 0


def test_map_has_the_agreed_resets_and_fields():
    regmap = registers.load()
    by_name = {register["name"]: register for register in regmap["registers"]}
    assert [by_name[name]["address"] for name in ("CTRL", "NDIV", "STATUS", "BAND", "TRIM", "SEQUENCER", "LOSS")] == \
        [0, 1, 2, 3, 4, 5, 6]
    assert by_name["CTRL"]["reset"] == 0x02
    assert by_name["NDIV"]["reset"] == 20
    assert by_name["TRIM"]["reset"] == 32
    assert by_name["STATUS"]["reset"] == 0 and by_name["LOSS"]["reset"] == 0
    fields = {field["name"]: field for field in by_name["STATUS"]["fields"]}
    assert [fields[name]["lsb"] for name in ("lock", "lost", "search_failed", "trim_failed", "ref_lost", "trim_railed",
                                             "bad_n")] == list(range(7))
    assert {name for name, field in fields.items() if field["access"] == "w1c"} == {"lost", "trim_failed", "ref_lost"}
    causes = by_name["LOSS"]["fields"]
    assert [(field["name"], field["lsb"]) for field in causes] == \
        [("count", 0), ("rail", 1), ("phase", 2), ("window", 3), ("reference", 4), ("walk", 5), ("runaway", 6),
         ("slip", 7)]
    assert all(field["access"] == "w1c" for field in causes)
    state = by_name["SEQUENCER"]["fields"][0]
    assert (state["mask"], state["lsb"], state["width"]) == (0x07, 0, 3)
    header = registers.header(regmap)
    assert "constexpr std::uint8_t SEQUENCER_STATE_MASK = 0x07;" in header
    assert "constexpr std::uint8_t STATUS_REF_LOST_MASK = 0x10;" in header
    assert "constexpr std::uint8_t TRIM_TRIM_RESET = 0x20;" in header
    assert "localparam logic [2:0] STATE_LOCKED = 3'd4;" in registers.package(regmap)


def test_every_output_is_marked_generated():
    for text in registers.render(registers.load()).values():
        assert registers.MARK in text.split("\n")[0]


@pytest.mark.parametrize("old, new, message", [
    ('bits = "6"', 'bits = "5"', "overlap"),
    ('name = "SEQUENCER"', 'name = "STATE"', "constant STATE_RESET is defined twice"),
    ("address = 4", "address = 3", "already taken"),
    ("reset = 32", "reset = 64", "does not fit"),
    ('access = "w1c"', 'access = "wc"', "access"),
    ('bits = "5:0"', 'bits = "0:5"', "backwards"),
    ('bits = "5:0"', 'bits = "8:0"', "outside"),
    ('name = "TRIM"', 'name = "Trim"', "upper-case"),
    ("description = \"Offset trim code.\"", "descripton = \"Offset trim code.\"", "unknown keys"),
    ("[[register]]\nname = \"BAND\"", "[[register]\nname = \"BAND\"", "registers.toml"),
])
def test_garbled_description_fails(tmp_path, old, new, message):
    text = registers.SOURCE.read_text()
    assert old in text
    source = tmp_path / "registers.toml"
    source.write_text(text.replace(old, new, 1))
    with pytest.raises(registers.DescriptionError, match=message):
        registers.load(source)
    assert registers.main(["--source", str(source), "--root", str(outputs_in(tmp_path))]) == 1


def test_missing_description_fails(tmp_path):
    with pytest.raises(registers.DescriptionError, match="missing"):
        registers.load(tmp_path / "none.toml")


@pytest.mark.parametrize("name", sorted(registers.OUTPUTS.values()))
def test_check_catches_an_edited_output(tmp_path, name):
    root = outputs_in(tmp_path)
    assert registers.main(["--check", "--root", str(root)]) == 0
    path = root / name
    path.write_text(path.read_text() + "\n")
    assert registers.main(["--check", "--root", str(root)]) == 1
    path.unlink()
    assert registers.main(["--check", "--root", str(root)]) == 1
