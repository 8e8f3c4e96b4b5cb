import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
import gmid  # noqa: E402


def sweep_text(rows):
    return "\n".join(" ".join(str(field) for field in row) for row in rows) + "\n"


def table_rows(length, points):
    return [{"l_um": length, "vgs_v": vgs, "id_w_ua_um": id_w, "gm_id": gm_id,
             "gm_gds": 50.0, "vth_v": 0.5, "vdsat_v": 0.1}
            for vgs, id_w, gm_id in points]


# figures from one sweep

def test_figures_known_answer():
    rows = gmid.figures([0.6], [10e-6], [150e-6], [1e-6], [0.45], [0.12], 10.0)
    assert rows[0]["id_w_ua_um"] == pytest.approx(1.0)
    assert rows[0]["gm_id"] == pytest.approx(15.0)
    assert rows[0]["gm_gds"] == pytest.approx(150.0)
    assert rows[0]["vth_v"] == pytest.approx(0.45)


def test_figures_take_magnitudes_of_a_pmos_sweep():
    nmos = gmid.figures([0.6], [10e-6], [150e-6], [1e-6], [0.45], [0.12], 10.0)
    pmos = gmid.figures([-0.6], [-10e-6], [150e-6], [1e-6], [-0.45], [-0.12], 10.0)
    assert pmos == nmos


def test_figures_scale_with_width():
    narrow = gmid.figures([0.6], [10e-6], [150e-6], [1e-6], [0.45], [0.12], 5.0)
    wide = gmid.figures([0.6], [10e-6], [150e-6], [1e-6], [0.45], [0.12], 10.0)
    assert narrow[0]["id_w_ua_um"] == pytest.approx(2 * wide[0]["id_w_ua_um"])
    assert narrow[0]["gm_id"] == pytest.approx(wide[0]["gm_id"])


def test_figures_reject_a_dead_device():
    with pytest.raises(ValueError):
        gmid.figures([0.0], [0.0], [0.0], [1e-9], [0.45], [0.05], 10.0)


# ngspice wrdata files

def test_parse_sweep_reads_named_columns():
    text = sweep_text([["v(gn)", "@m.x0[id]"], [0.1, 1e-9], [0.2, 3e-9]])
    columns = gmid.parse_sweep(text)
    assert columns["v(gn)"] == [0.1, 0.2]
    assert columns["@m.x0[id]"] == [1e-9, 3e-9]


@pytest.mark.parametrize("text", [
    "",
    "v(gn) @m.x0[id]\n",
    "v(gn) @m.x0[id]\n0.1 1e-9\n0.2\n",
    "v(gn) @m.x0[id]\n0.1 abc\n",
    "v(gn) @m.x0[id]\n0.1 nan\n",
])
def test_parse_sweep_rejects_garbled_files(text):
    with pytest.raises(ValueError):
        gmid.parse_sweep(text)


# table look-ups

def test_lookup_interpolates_between_points():
    rows = table_rows(1.0, [(0.5, 0.1, 20.0), (0.6, 1.0, 10.0)])
    assert gmid.lookup(rows, 1.0, 15.0) == pytest.approx(0.55)
    assert gmid.lookup(rows, 1.0, 15.0, "vgs_v") == pytest.approx(0.55)


def test_lookup_keeps_lengths_apart():
    rows = table_rows(1.0, [(0.5, 0.1, 20.0), (0.6, 1.0, 10.0)]) + \
        table_rows(2.0, [(0.5, 0.05, 20.0), (0.6, 0.5, 10.0)])
    assert gmid.lookup(rows, 2.0, 10.0) == pytest.approx(0.5)
    assert gmid.lookup(rows, 1.0, 10.0) == pytest.approx(1.0)


def test_lookup_rejects_unknown_length_and_range():
    rows = table_rows(1.0, [(0.5, 0.1, 20.0), (0.6, 1.0, 10.0)])
    with pytest.raises(ValueError):
        gmid.lookup(rows, 0.5, 15.0)
    with pytest.raises(ValueError):
        gmid.lookup(rows, 1.0, 25.0)


def test_width_for_known_answer():
    rows = table_rows(1.0, [(0.5, 0.1, 20.0), (0.6, 1.0, 10.0)])
    assert gmid.width_for(rows, 1.0, 10.0, 20.0) == pytest.approx(20.0)
    assert gmid.width_for(rows, 1.0, 20.0, 20.0) == pytest.approx(200.0)
    with pytest.raises(ValueError):
        gmid.width_for(rows, 1.0, 10.0, -1.0)


# files

def test_table_round_trip(tmp_path):
    rows = table_rows(0.5, [(0.5, 0.1, 20.0), (0.6, 1.0, 10.0)])
    path = tmp_path / "table.csv"
    gmid.write_table(path, rows)
    assert gmid.read_table(path) == rows


def test_read_table_rejects_other_columns(tmp_path):
    path = tmp_path / "table.csv"
    path.write_text("l_um,vgs_v,gm_id\n1,0.5,20\n")
    with pytest.raises(ValueError):
        gmid.read_table(path)


def test_committed_tables_cover_every_device_and_corner():
    for device, spec in gmid.DEVICES.items():
        for corner in gmid.CORNERS:
            rows = gmid.read_table(gmid.table_path(device, corner))
            assert {row["l_um"] for row in rows} == set(spec["lengths"])
            assert all(row["gm_id"] > 0 for row in rows)


def test_deck_sweeps_each_device_once_per_length():
    deck = gmid.deck("ss_n40C_1v62")
    assert " ss\n" in deck
    assert ".temp -40.0" in deck
    instances = [line for line in deck.splitlines() if line.startswith("x")]
    assert len(instances) == sum(len(spec["lengths"]) for spec in gmid.DEVICES.values())
    assert "dc vgn 0.0 1.620001 0.025" in deck
