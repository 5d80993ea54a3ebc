import pytest

from benches import step_replay

DECK = """mdll closed loop, band {band}, vctrl 0.3226
rtie_b0 b0 vbench 1
rtie_i0 i0 {i0} 1
rtie_i1 i1 {i1} 1
.end
"""


def write_deck(folder, band, i0, i1):
    (folder / "deck_l").mkdir()
    (folder / "deck_l" / "deck_l.sp").write_text(DECK.format(band=band, i0=i0, i1=i1))


def test_deck_codes(tmp_path):
    write_deck(tmp_path, 3, "vbench", "0")
    assert step_replay.deck_codes(tmp_path) == (3, 1)


def test_deck_codes_other_range(tmp_path):
    write_deck(tmp_path, 1, "0", "vbench")
    assert step_replay.deck_codes(tmp_path) == (1, 2)


def test_deck_without_codes_fails(tmp_path):
    with pytest.raises(ValueError, match="missing"):
        step_replay.deck_codes(tmp_path)
    (tmp_path / "deck_l").mkdir()
    (tmp_path / "deck_l" / "deck_l.sp").write_text("mdll closed loop, band 2, vctrl 0.3\nrtie_i0 i0 0 1\n")
    with pytest.raises(ValueError, match="band and pump range"):
        step_replay.deck_codes(tmp_path)


def test_edge_log_is_read_and_checked(tmp_path):
    path = tmp_path / "edges.csv"
    path.write_text("signal,time_ps,level,vctrl\nref_q,100.0,1,0.3\nup,100.0,1,0.3\nup,140.0,0,0.31\n")
    edges, vctrl = step_replay.model_edges(path)
    assert edges["up"] == ([pytest.approx(100e-12)], [pytest.approx(140e-12)])
    assert vctrl == [(pytest.approx(100e-12), 0.3)]
    path.write_text("signal,time_ps,level,vctrl\nref_q,abc,1,0.3\n")
    with pytest.raises(ValueError, match="not a line"):
        step_replay.model_edges(path)
    path.write_text("cycle,error\n")
    with pytest.raises(ValueError, match="header"):
        step_replay.model_edges(path)
    with pytest.raises(ValueError, match="missing"):
        step_replay.model_edges(tmp_path / "none.csv")
