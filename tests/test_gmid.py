import math
from pathlib import Path

import numpy as np
import pytest

from lcvco import gmid

CASES = Path(__file__).resolve().parent / "cases"
SAMPLE = CASES / "gmid_sample.raw"
TABLES = Path(__file__).resolve().parent.parent / "tables"
BUILT_CORNERS = ("typical", "slow_cold", "fast_hot")

# EKV curve of the synthetic table
SLOPE = 1.3
THERMAL = 0.025852  # V at 300 K
THRESHOLD = 0.45
SPECIFIC = 1e-6  # A/um


# RAW PARSER

def test_sample_values():
    vectors = gmid.parse_raw(SAMPLE)
    assert np.allclose(vectors["v(v-sweep)"], [0.6, 0.7, 0.8, 0.9])
    instance = gmid.instance_name(1, 0, 0)
    values = gmid.figures(vectors, "nfet_01v8", instance)
    assert values["gm_id_per_V"][3] == pytest.approx(7.07866, rel=1e-4, abs=0)
    assert values["id_w_A_per_um"][3] == pytest.approx(4.895031e-5, rel=1e-6, abs=0)
    assert values["cgg_w_F_per_um"][3] == pytest.approx(1.285180e-15, rel=1e-5, abs=0)
    assert values["cgd_w_F_per_um"][3] == pytest.approx(2.459637e-16, rel=1e-5, abs=0)
    assert values["cdd_w_F_per_um"][3] == pytest.approx(7.001893e-16, rel=1e-5, abs=0)
    assert values["ft_Hz"][3] == pytest.approx(42.9104e9, rel=1e-4, abs=0)
    assert values["gds_w_S_per_um"][3] == pytest.approx(2.100083e-5, rel=1e-5, abs=0)
    assert values["vdsat_V"][3] == pytest.approx(0.140999, rel=1e-5, abs=0)
    assert values["vth_V"][0] == pytest.approx(0.726146, rel=1e-5, abs=0)


def test_missing_raw_file(tmp_path):
    with pytest.raises(gmid.RawFormatError, match="does not exist"):
        gmid.parse_raw(tmp_path / "absent.raw")


def test_truncated_raw_file(tmp_path):
    lines = SAMPLE.read_text().splitlines()
    path = tmp_path / "truncated.raw"
    path.write_text("\n".join(lines[:-5]) + "\n")
    with pytest.raises(gmid.RawFormatError, match="tokens"):
        gmid.parse_raw(path)


def test_garbled_value(tmp_path):
    text = SAMPLE.read_text().replace("2.100082544251829e-04", "2.1000825x4251829e-04")
    path = tmp_path / "garbled.raw"
    path.write_text(text)
    with pytest.raises(gmid.RawFormatError, match="not a number"):
        gmid.parse_raw(path)


def test_garbled_header(tmp_path):
    path = tmp_path / "header.raw"
    path.write_text(SAMPLE.read_text().replace("No. Points: 4", "Points 4"))
    with pytest.raises(gmid.RawFormatError):
        gmid.parse_raw(path)


def test_missing_vector():
    vectors = gmid.parse_raw(SAMPLE)
    with pytest.raises(gmid.RawFormatError, match="missing"):
        gmid.figures(vectors, "nfet_01v8_lvt", gmid.instance_name(1, 0, 0))


# DECK

def test_deck_uses_pdk_root(tmp_path, monkeypatch):
    library = tmp_path / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    library.parent.mkdir(parents=True)
    library.write_text("* empty\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    deck = gmid.make_deck("slow_cold", "sweep.raw")
    assert f".lib {library} ss" in deck
    assert ".temp -40" in deck
    transistors = [line for line in deck.splitlines() if line.startswith("x")]
    count = sum(len(gmid.lengths(device)) for device in gmid.DEVICES)
    assert len(transistors) == count * len(gmid.DRAIN_VOLTAGES)
    assert all("ad=2.9 as=2.9 pd=20.58 ps=20.58" in line for line in transistors)


def test_deck_without_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(gmid.GmidError, match="PDK_ROOT"):
        gmid.make_deck("typical", "sweep.raw")


# LOOKUP ON A SYNTHETIC TABLE

def ekv_current(vgs):
    return SPECIFIC * math.log1p(math.exp((vgs - THRESHOLD) / (2 * SLOPE * THERMAL))) ** 2


def ekv_gm_id(vgs):
    x = (vgs - THRESHOLD) / (2 * SLOPE * THERMAL)
    return 1 / (1 + math.exp(-x)) / math.log1p(math.exp(x)) / (SLOPE * THERMAL)


def ekv_vgs(gm_id):
    low, high = -1.0, 3.0
    for _ in range(100):
        middle = (low + high) / 2
        if ekv_gm_id(middle) > gm_id:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def write_synthetic(folder, floor=0.0):
    rows = []
    for vds in gmid.DRAIN_VOLTAGES:
        for step in range(gmid.POINTS):
            vgs = step * gmid.STEP
            current = ekv_current(vgs)
            gm = current * ekv_gm_id(vgs)
            rows.append({
                "l_um": 0.15,
                "vds_V": vds,
                "vgs_V": vgs,
                "gm_id_per_V": gm / (current + floor),
                "id_w_A_per_um": current + floor,
                "ft_Hz": gm / (2 * math.pi * 1e-15),
                "cgg_w_F_per_um": 1e-15,
                "cgd_w_F_per_um": 2e-16,
                "cdd_w_F_per_um": 5e-16,
                "gds_w_S_per_um": gm / 20,
                "vth_V": THRESHOLD,
                "vdsat_V": 0.1,
            })
    gmid.write_table(gmid.table_path(folder, "nfet_01v8", "typical"), rows, "nfet_01v8", "typical", "synthetic")


@pytest.mark.parametrize("target", [10.0, 16.0, 25.0])
def test_lookup_known_answer(tmp_path, target):
    write_synthetic(tmp_path)
    result = gmid.lookup("nfet_01v8", "typical", 0.15, target, tables=tmp_path)
    vgs = ekv_vgs(target)
    assert result["vgs_V"] == pytest.approx(vgs, abs=2e-3)
    assert result["id_w_A_per_um"] == pytest.approx(ekv_current(vgs), rel=0.01, abs=0)
    assert result["gm_id_per_V"] == target


def test_lookup_takes_falling_branch(tmp_path):
    write_synthetic(tmp_path, floor=1e-10)
    result = gmid.lookup("nfet_01v8", "typical", 0.15, 10.0, tables=tmp_path)
    assert result["vgs_V"] == pytest.approx(ekv_vgs(10.0), abs=2e-3)


def test_lookup_current_known_answer(tmp_path):
    write_synthetic(tmp_path)
    result = gmid.lookup_current("nfet_01v8", "typical", 0.15, 2e-5, vds=0.3, tables=tmp_path)
    expected = THRESHOLD + 2 * SLOPE * THERMAL * math.log(math.expm1(math.sqrt(20.0)))
    assert result["vgs_V"] == pytest.approx(expected, abs=1e-3)


@pytest.mark.parametrize("target", [35.0, 0.5])
def test_lookup_outside_range(tmp_path, target):
    write_synthetic(tmp_path)
    with pytest.raises(gmid.GmidError, match="outside"):
        gmid.lookup("nfet_01v8", "typical", 0.15, target, tables=tmp_path)


def test_lookup_unknown_length_or_table(tmp_path):
    write_synthetic(tmp_path)
    with pytest.raises(gmid.GmidError, match="no rows"):
        gmid.lookup("nfet_01v8", "typical", 0.2, 10.0, tables=tmp_path)
    with pytest.raises(gmid.GmidError, match="does not exist"):
        gmid.lookup("pfet_01v8", "typical", 0.15, 10.0, tables=tmp_path)


def test_garbled_table(tmp_path):
    write_synthetic(tmp_path)
    path = gmid.table_path(tmp_path, "nfet_01v8", "typical")
    path.write_text(path.read_text().replace("0.15,0.9,0.5,", "0.15,0.9,x,", 1))
    with pytest.raises(gmid.GmidError, match="not numeric"):
        gmid.lookup("nfet_01v8", "typical", 0.15, 10.0, tables=tmp_path)


def test_command_line_fails_loudly(tmp_path, capsys):
    assert gmid.main(["lookup", "--device", "nfet_01v8", "--corner", "typical", "--length", "0.15",
                      "--gm-id", "10", "--tables", str(tmp_path)]) == 1
    assert "does not exist" in capsys.readouterr().err


# COMMITTED TABLES

@pytest.mark.parametrize("corner", BUILT_CORNERS)
@pytest.mark.parametrize("device", sorted(gmid.DEVICES))
def test_committed_table(device, corner):
    path = gmid.table_path(TABLES, device, corner)
    assert path.stat().st_size < 300_000
    first = path.read_text().splitlines()[0]
    assert first == f"# generated by lcvco/gmid.py, rebuild with: {gmid.build_command(corner, 'tables')}"

    table = gmid.read_table(path)
    for length in gmid.lengths(device):
        for vds in gmid.DRAIN_VOLTAGES:
            selected = np.isclose(table["l_um"], length) & np.isclose(table["vds_V"], vds)
            assert selected.sum() > 50, f"{path.name}: few rows at L = {length}, VDS = {vds}"
    assert np.all(table["id_w_A_per_um"] >= gmid.CURRENT_FLOOR * 0.9995)
    for column in ("ft_Hz", "cgg_w_F_per_um", "cdd_w_F_per_um", "gm_id_per_V"):
        assert np.all(table[column] > 0), f"{path.name}: {column} not positive"

    # gm/ID can never beat q/kT of the corner temperature
    kelvin = gmid.CORNERS[corner][1] + 273.15
    assert table["gm_id_per_V"].max() < 1.602177e-19 / (1.380649e-23 * kelvin)


def test_committed_lookup():
    result = gmid.lookup("nfet_01v8_lvt", "slow_cold", 0.15, 16.0, tables=TABLES)
    assert 0.5 < result["vgs_V"] < 1.0
    assert 1e-6 < result["id_w_A_per_um"] < 1e-4
