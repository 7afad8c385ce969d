"""The datasheet's readers of signoff's records, on the hand-written case in tests/cases/datasheet/."""

import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import datasheet  # noqa: E402
from datasheet import DatasheetError  # noqa: E402

CASE = ROOT / "tests" / "cases" / "datasheet"


def judged(table=CASE / "run/spec/table.md", values=CASE / "run/spec/values.csv", pending=CASE / "pending"):
    specs, _ = datasheet.read_limits(CASE / "limits.toml")
    rows = datasheet.judge_rows(datasheet.read_table_md(table), datasheet.read_values(values), specs,
                                datasheet.read_pending(pending), "cunbiq", "case")
    return {row["name"]: row for row in rows}


# ---- worst and margin

def test_worst_and_margin_of_each_kind_of_limit():
    rows = judged()
    assert rows["cutoff"]["worst"] == 0.145 and rows["cutoff"]["where"] == "ss_hot spd=0"
    assert rows["cutoff"]["margin"] == pytest.approx(0.0046)
    assert rows["settle"]["worst"] == 0.25 and rows["settle"]["margin"] == pytest.approx(-0.15)
    assert rows["settle"]["state"] == "missed" and rows["settle"]["open"] == "missed at tt"
    assert rows["slack"]["worst"] == -1 and rows["slack"]["margin"] == pytest.approx(-1)
    assert rows["model_agree"]["state"] == "not measured" and rows["model_agree"]["worst"] is None


def test_worst_does_not_depend_on_the_order(tmp_path):
    lines = (CASE / "run/spec/values.csv").read_text().splitlines()
    flipped = tmp_path / "values.csv"
    flipped.write_text("\n".join([lines[0], *reversed(lines[1:])]) + "\n")
    first, second = judged(), judged(values=flipped)
    for name in ("cutoff", "settle", "slack"):
        assert (first[name]["worst"], first[name]["where"], first[name]["margin"]) == \
               (second[name]["worst"], second[name]["where"], second[name]["margin"])


@pytest.mark.parametrize("values, low, high, expected, room", [
    ([0.13, 0.145], 0.1224, 0.1496, 0.145, 0.0046),
    ([0.145, 0.13], 0.1224, 0.1496, 0.145, 0.0046),
    ([0.125, 0.14], 0.1224, 0.1496, 0.125, 0.0026),
    ([0.14, 0.125], 0.1224, 0.1496, 0.125, 0.0026),
    ([-13.6, 12.5], -15, 15, -13.6, 1.4),
    ([12.5, -13.6], -15, 15, -13.6, 1.4),
    ([3.0, 5.0], None, 4.0, 5.0, -1.0),
    ([5.0, 3.0], None, 4.0, 5.0, -1.0),
    ([2.0, -1.0], 0.0, None, -1.0, -1.0),
    ([-1.0, 2.0], 0.0, None, -1.0, -1.0),
])
def test_worst_of_unequal_values_in_both_orders(values, low, high, expected, room):
    entry, margin = datasheet.worst([{"value": v} for v in values], low, high)
    assert entry["value"] == expected and margin == pytest.approx(room)


def test_a_value_that_is_not_a_number_is_the_worst():
    entry, margin = datasheet.worst([{"value": 0.13}, {"value": float("nan")}], 0.1224, 0.1496)
    assert margin != margin


@pytest.mark.parametrize("text, bounds", [("at least 0.1224, at most 0.1496", (0.1224, 0.1496)),
                                          ("at most -20", (None, -20.0)), ("at least 0", (0.0, None))])
def test_limits(text, bounds):
    assert datasheet.parse_limit(text) == bounds


@pytest.mark.parametrize("text", ["below 3", "at most", "at most x", ""])
def test_unreadable_limits_fail(text):
    with pytest.raises(DatasheetError):
        datasheet.parse_limit(text)


# ---- missing or garbled records

@pytest.mark.parametrize("name", ["table.md", "values.csv"])
def test_a_missing_record_fails(tmp_path, name):
    shutil.copytree(CASE / "run/spec", tmp_path / "spec")
    (tmp_path / "spec" / name).unlink()
    with pytest.raises(DatasheetError, match=name):
        judged(table=tmp_path / "spec/table.md", values=tmp_path / "spec/values.csv")


@pytest.mark.parametrize("name, old, new", [
    ("table.md", "| 0.145 | x fs |", "| 0.145 |"),
    ("table.md", "| Row | Limit |", "| Row | Bound |"),
    ("table.md", "|---|---|---|---|---|---|---|---|\n", ""),
    ("table.md", "| 0.145 | x fs |", "| 0.14x | x fs |"),
    ("table.md", "| 0.145 | x fs |", "| 0.14 | x fs |"),
    ("table.md", "at least 0.1224, at most 0.1496 | 0.145", "below 0.1496 | 0.145"),
    ("table.md", "| worst setup slack |", "| worst hold slack |"),
    ("values.csv", "cutoff,ss_hot spd=0,0.145", "cutoff,ss_hot spd=0,0.145x"),
    ("values.csv", "row,where,value,unit,netlist", "row,where,value"),
    ("values.csv", "settle,tt spd=0,0.25,%,schematic", "settle,tt spd=0,0.25"),
    ("values.csv", "slack,tt spd=0,2,ns,schematic\nslack,ss_hot spd=0,-1,ns,schematic\n", ""),
    ("values.csv", "", "model_agree,tt spd=0,0.1,dB,schematic\n"),
    ("values.csv", "", "thd,tt spd=0,-60,dBc,schematic\n"),
])
def test_a_garbled_record_fails(tmp_path, name, old, new):
    shutil.copytree(CASE / "run/spec", tmp_path / "spec")
    path = tmp_path / "spec" / name
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1) if old else text + new)
    with pytest.raises(DatasheetError):
        judged(table=tmp_path / "spec/table.md", values=tmp_path / "spec/values.csv")


def test_a_row_not_measured_fails_unless_it_is_pending(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("cunbiq:spec:settle missed at tt\n")
    with pytest.raises(DatasheetError, match="model_agree"):
        judged(pending=pending)


def test_the_model_page_is_needed_first(tmp_path, capsys):
    with pytest.raises(SystemExit) as stop:
        datasheet.main(["--results", str(tmp_path), "--write", str(tmp_path / "datasheet.md")])
    assert stop.value.code == 1
    assert "model.md does not exist" in capsys.readouterr().err
    assert not (tmp_path / "datasheet.md").exists()


# ---- the kit's ratings, the pins and the bench decks

def test_hv_ratings():
    ratings = datasheet.parse_ratings((CASE / "hv_excerpt.txt").read_text(), "excerpt")
    assert ratings["title"] == "SG13G2 Process Specification Rev. 1.2"
    assert ratings["HV-NMOS"] == dict(section="2.4", vgs=3.3, temp=27, lg=0.6, bvdss=5.3)
    assert ratings["HV-PMOS"]["lg"] == 0.5 and ratings["HV-PMOS"]["bvdss"] == 5.3


def test_hv_ratings_without_a_vgs_line_fail():
    text = (CASE / "hv_excerpt.txt").read_text().replace("VGS ≤ 3,3V (Maximum) @ 27°C for LG ≥ 0,5 µm", "")
    with pytest.raises(DatasheetError, match="HV-PMOS"):
        datasheet.parse_ratings(text, "excerpt")


def test_pins_follow_the_top_cell(tmp_path):
    lines = datasheet.pin_table(ROOT / "spice" / "cunbiq.spice", "VCM +-1 mV")
    assert lines[2].startswith("| AVDD | supply |") and len(lines) == 2 + len(datasheet.PORTS)
    assert any(line.startswith("| OUTP | out | VCM +-1 mV |") for line in lines)
    deck = tmp_path / "top.spice"
    deck.write_text(".subckt cunbiq AVDD DVDD VSS INP INN OUTP OUTN VCM IREF CLK SPD RST_N CKOUT TEST\n.ends\n")
    with pytest.raises(DatasheetError, match="TEST"):
        datasheet.pin_table(deck, "VCM")


def test_output_level_from_the_row_out_cm():
    row = {"values": [{"value": -11.04}, {"value": 4.7}, {"value": 12.0}]}
    assert datasheet.out_levels({"out_cm": row}) == "VCM -11.0 to +12.0 mV (row out_cm, run W), +-0.25 V"
    with pytest.raises(DatasheetError, match="out_cm"):
        datasheet.out_levels({})


def test_which_circuit_a_bench_drives():
    assert datasheet.drives_core(CASE / "deck_core.sp") is True
    assert datasheet.drives_core(CASE / "deck_whole.sp") is False
    assert datasheet.deck_params(CASE / "deck_core.sp") == dict(vdd=3.3, dvdd=1.2, spd=1.0, fclk=1e8)


def test_a_deck_without_its_parameters_fails(tmp_path):
    deck = tmp_path / "run.sp"
    deck.write_text((CASE / "deck_core.sp").read_text().replace(".param dvdd=1.2\n", ""))
    with pytest.raises(DatasheetError, match="dvdd"):
        datasheet.deck_params(deck)


# ---- the model's page

def test_model_page():
    model = datasheet.model_page(CASE / "model.md")
    assert model["command"] == "`make model`, parameters model/tt.params"
    assert model["magnitude"]["-3 dB (f/fs)"] == [0.1357, 0.1401, 0.1407]
    assert model["magnitude"]["gain at fs/4 less DC (dB)"][1] == -22.4
    assert model["spectrum"]["THD"] == "-72.1 dBc"


@pytest.mark.parametrize("old, new", [("| -3 dB (f/fs) | 0.1357 | 0.1401 |", "| -3 dB (f/fs) | 0.1357 | failed |"),
                                      ("| -3 dB (f/fs) |", "| -6 dB (f/fs) |"),
                                      ("| THD |", "| HD3 |"),
                                      ("Command: ", "Run: "),
                                      ("## Spectrum", "## Failures\n\n- sweep at spd=1: no output\n\n## Spectrum")])
def test_a_garbled_model_page_fails(tmp_path, old, new):
    text = (CASE / "model.md").read_text()
    assert old in text
    page = tmp_path / "model.md"
    page.write_text(text.replace(old, new, 1))
    with pytest.raises(DatasheetError):
        datasheet.model_page(page)


# ---- device voltages against the ratings

def vgs_text(pending):
    crossings = datasheet.results_page(CASE / "crossings.md", "make crossings")
    ratings = datasheet.parse_ratings((CASE / "hv_excerpt.txt").read_text(), "excerpt")
    return " ".join(datasheet.vgs_section(crossings, ratings, pending))


def test_blocks_over_the_gate_rating():
    text = vgs_text([("crossing_vgs_rating", "gates over 3.3 V")])
    assert "found 4.1 V gate to source or drain at ff_cold_3v6, 3.44 V at the nominal AVDD of 3.3 V (at tt), and 4.2 V drain to source" in text
    assert "ff_cold_3v6 (mos_ff, AVDD 3.6 V, -20 C): lshift." in text
    assert "ncgen" not in text and "th," not in text
    assert "stays below the breakdown voltage" in text


def test_the_gate_row_at_the_nominal_supply_is_needed(tmp_path):
    page = tmp_path / "crossings.md"
    page.write_text("\n".join(line for line in (CASE / "crossings.md").read_text().splitlines() if "nominal AVDD" not in line))
    crossings = datasheet.results_page(page, "make crossings")
    ratings = datasheet.parse_ratings((CASE / "hv_excerpt.txt").read_text(), "excerpt")
    with pytest.raises(DatasheetError, match="nominal AVDD"):
        datasheet.vgs_section(crossings, ratings, [("crossing_vgs_rating", "gates over 3.3 V")])


def test_gates_over_the_rating_must_be_an_open_item():
    with pytest.raises(DatasheetError, match="crossing_vgs_rating"):
        vgs_text([])


def test_a_results_page_must_say_when_and_from_what(tmp_path):
    page = datasheet.results_page(CASE / "crossings.md", "make crossings")
    assert page["made"] == "2026-12-24 07:25 to 2026-12-24 07:50 UTC, commit 25492a7" and page["source"] == "schematic"
    bare = tmp_path / "corners.md"
    bare.write_text("# Corners\n\n| Figure | Limit |\n|---|---|\n")
    with pytest.raises(DatasheetError, match="Runs made"):
        datasheet.results_page(bare, "make corners")
    with pytest.raises(DatasheetError, match="make mc writes it"):
        datasheet.results_page(tmp_path / "mc.md", "make mc")


def test_a_results_page_names_the_extracted_blocks(tmp_path):
    page = tmp_path / "mc.md"
    page.write_text("# Mismatch at typical\n\nRuns made 2026-12-25 01:00 to 2026-12-25 01:40 UTC, on commit 1234abc, from the "
                    "extracted layout of int_a and the schematics of the other blocks, at tt and SPD=0 (50 MS/s).\n")
    read = datasheet.results_page(page, "make mc")
    assert read["source"] == "extracted layout of int_a and the schematics of the other blocks"
    assert read["made"] == "2026-12-25 01:00 to 2026-12-25 01:40 UTC, commit 1234abc"


def test_a_stretch_row_with_no_limit_is_printed_with_its_value(tmp_path):
    table = tmp_path / "table.md"
    table.write_text((CASE / "run/spec/table.md").read_text().rstrip("\n") +
                     "\n| DC gain at 12.5 MS/s, tt | no limit | 0.9464 | V/V | tt spd=1 | 0.9464 | 0.9464 | measured on the schematic (stretch) |\n")
    values = tmp_path / "values.csv"
    values.write_text((CASE / "run/spec/values.csv").read_text().rstrip("\n") + "\ngain_dc_12_tt,tt spd=1,0.9464,V/V,schematic\n")
    specs, _ = datasheet.read_limits(CASE / "limits.toml")
    own = [{"name": "gain_dc_12_tt", "about": "DC gain at 12.5 MS/s, tt", "stretch": True}]
    rows = datasheet.judge_rows(datasheet.read_table_md(table), datasheet.read_values(values), specs + own,
                                datasheet.read_pending(CASE / "pending"), "cunbiq", "case")
    row = next(r for r in rows if r["name"] == "gain_dc_12_tt")
    assert (row["worst"], row["margin"], row["state"]) == (0.9464, None, "measured")
    # the same row said to be met, with no limit to be met against, is an error
    table.write_text(table.read_text().replace("measured on the schematic (stretch)", "met on the schematic"))
    with pytest.raises(DatasheetError, match="no limit"):
        datasheet.judge_rows(datasheet.read_table_md(table), datasheet.read_values(values), specs + own,
                             datasheet.read_pending(CASE / "pending"), "cunbiq", "case")


def test_the_thd_feature_claims_the_specification_bound_only_where_the_row_is_met():
    met = dict(state="met", high=-50.0, worst=-54.98)
    assert datasheet.thd_feature(met) == \
        "- THD better than -50 dBc at 1 Vpp differential output at every corner (run W)."
    missed = datasheet.thd_feature(dict(met, state="missed", worst=-48.2))
    assert "better than" not in missed and "-48.2 dBc" in missed and "missed" in missed
    unmeasured = datasheet.thd_feature(dict(met, state="not measured", worst=None))
    assert "better than" not in unmeasured and "not measured" in unmeasured
