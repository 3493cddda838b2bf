import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import nodesets

ROOT = Path(__file__).resolve().parents[1]


def test_core_names_follow_the_loop_benches():
    nodes = [("xdut.xcore.xholder.vi", 0.30), ("xdut.csaout", 0.61), ("xdut.totin", 0.58),
             ("xdut.totout", 0.35), ("in", 0.22), ("xdut.unknown", 1.0)]
    renamed = dict(nodesets.core_nodes(nodes))
    assert renamed == {"xdut.xholder.vi": 0.30, "csaout": 0.61, "totin": 0.58, "totout": 0.35, "in": 0.22}


def test_read_nodes_refuses_an_unparsed_line(tmp_path):
    path = tmp_path / "nodes.ic"
    path.write_text("* Intermediate Transient Solution\n.ic v(vbl) = 0.35\n.ic vbl 0.35\n")
    with pytest.raises(nodesets.NodesetError, match="unparsed"):
        nodesets.read_nodes(path)


def test_read_nodes_refuses_an_empty_file(tmp_path):
    path = tmp_path / "nodes.ic"
    path.write_text("* Intermediate Transient Solution\n")
    with pytest.raises(nodesets.NodesetError, match="no node voltages"):
        nodesets.read_nodes(path)


def test_a_dead_state_is_refused():
    levels = {"in_v": 0.22, "csaout_v": 1.19, "totin_v": 0.58, "totout_v": 0.35, "rdy_v": 1.2}
    with pytest.raises(nodesets.NodesetError, match="csaout_v"):
        nodesets.check_live("run", levels)
    levels["csaout_v"] = 0.61
    nodesets.check_live("run", levels)
    levels["totout_v"] = 0.45
    with pytest.raises(nodesets.NodesetError, match="TOTOUT"):
        nodesets.check_live("run", levels)


def test_selection_covers_every_corner_group_and_setting(tmp_path):
    path = tmp_path / "channel.spice"
    nodesets.write_selection(path, "channel")
    text = path.read_text()
    for group in ("tt", "ss"):
        for polarity in (0, 1):
            for range_ in (0, 1):
                assert f".include channel_{group}_p{polarity}_r{range_}.spice" in text
    assert text.count(".if (") == 1 and text.count(".elseif (") == 7 and text.rstrip().endswith(".endif")


def test_committed_selection_matches_the_generator(tmp_path):
    for kind in ("channel", "core"):
        path = tmp_path / f"{kind}.spice"
        nodesets.write_selection(path, kind)
        committed = ROOT / "benches" / "nodesets" / f"{kind}.spice"
        assert committed.read_text() == path.read_text()
        for line in path.read_text().splitlines():
            if line.startswith(".include "):
                assert (committed.parent / line.split()[1]).is_file()
