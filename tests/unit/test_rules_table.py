# ==========================================================================
# test_rules_table.py  rule table writer against the kit
# ==========================================================================

import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT / "rules"))

import write_rules  # noqa: E402

SCRIPT = ROOT / "rules" / "write_rules.py"
TABLE = ROOT / "rules" / "sg13g2_rules.tsv"

# Mn_c1 is absent from the kit's rule values and comes last, from the maximal deck
EXPECTED_RULES = """
    grid Act_a Act_b Act_c Act_d Gat_a Gat_b Gat_c Gat_d Gat_e Cnt_a Cnt_b Cnt_c Cnt_d Cnt_e Cnt_f Cnt_g1 Cnt_g2
    CntB_a1 M1_a M1_b M1_c M1_c1 M1_d M1_e V1_a V1_b V1_c V1_c1 Mn_a Mn_b Mn_c Mn_d Mn_e pSD_a pSD_b pSD_c pSD_c1 pSD_d pSD_d1
    pSD_i pSD_j pSD_k NW_a NW_b NW_c NW_d NW_e NW_f Mn_c1
""".split()
M2_C1 = ('output("M2.c1", "Min. Metal2 endcap enclosure of Via1 (For vias at Metal2 corners at least one side '
         'must be treated as an endcap and for the other sides rule M2.c can be applied.) = 0.05")')
EXPECTED_AREA_RULES = {"Act_d", "Gat_e", "M1_d", "Mn_d", "pSD_k"}
EXPECTED_LAYERS = {
    "Activ.drawing":       (1, 0),
    "GatPoly.drawing":     (5, 0),
    "Cont.drawing":        (6, 0),
    "Metal1.drawing":      (8, 0),
    "Metal1.pin":          (8, 2),
    "Metal1.text":         (8, 25),
    "Via1.drawing":        (19, 0),
    "Metal2.drawing":      (10, 0),
    "Metal2.pin":          (10, 2),
    "Metal2.text":         (10, 25),
    "pSD.drawing":         (14, 0),
    "NWell.drawing":       (31, 0),
    "prBoundary.boundary": (189, 4),
}


def kit_root():
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set"
    for relative in (write_rules.RULES_JSON, write_rules.LAYER_PROPERTIES, write_rules.MAXIMAL_DECK):
        assert (Path(root) / relative).is_file(), f"kit file missing: {Path(root) / relative}"
    return Path(root)


def run(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)],
                          capture_output=True, text=True, timeout=60)


@pytest.fixture
def copied_kit(tmp_path):
    source = kit_root()
    root = tmp_path / "pdk"
    for relative in (write_rules.RULES_JSON, write_rules.LAYER_PROPERTIES, write_rules.MAXIMAL_DECK):
        (root / relative).parent.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(source / relative, root / relative)
    return root


def edit_rules(root, edit):
    path = root / write_rules.RULES_JSON
    document = json.loads(path.read_text())
    edit(document["drc_rules"])
    path.write_text(json.dumps(document, indent=4))


def expect_failure(root, tmp_path, *names):
    output = tmp_path / "table.tsv"
    result = run("--pdk-root", root, "-o", output)
    assert result.returncode != 0
    assert result.stdout == ""
    for name in names:
        assert name in result.stderr, result.stderr
    assert not output.exists()
    return result


# ==========================================================================
# Committed table
# ==========================================================================

def test_regenerated_table_equals_committed(tmp_path):
    output = tmp_path / "table.tsv"
    result = run("--pdk-root", kit_root(), "-o", output)
    assert result.returncode == 0, result.stderr
    assert output.read_bytes() == TABLE.read_bytes()


def test_standard_output_and_pdk_root_variable(tmp_path):
    environment = dict(os.environ, PDK_ROOT=str(kit_root()))
    result = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True,
                            env=environment, cwd=tmp_path, timeout=60)
    assert result.returncode == 0, result.stderr
    assert result.stdout == TABLE.read_text()


def test_committed_table_lists_every_rule_and_layer_once():
    rules = []
    layers = []
    for line in TABLE.read_text().splitlines():
        if not line or line.startswith("#"):
            continue
        fields = line.split("\t")
        assert len(fields) == 4, line
        if fields[0] == "rule":
            unit = "um2" if fields[1] in EXPECTED_AREA_RULES else "um"
            assert fields[3] == unit, line
            assert float(fields[2]) >= 0
            rules.append(fields[1])
        else:
            assert fields[0] == "layer", line
            assert (int(fields[2]), int(fields[3])) == EXPECTED_LAYERS[fields[1]], line
            layers.append(fields[1])
    assert rules == EXPECTED_RULES
    assert layers == list(EXPECTED_LAYERS)


def test_committed_values_match_kit():
    kit = json.loads((kit_root() / write_rules.RULES_JSON).read_text())["drc_rules"]
    deck = (kit_root() / write_rules.MAXIMAL_DECK).read_text()
    assert deck.count(M2_C1) == 1
    kit["Mn_c1"] = 0.05
    for line in TABLE.read_text().splitlines():
        fields = line.split("\t")
        if fields[0] == "rule":
            assert fields[2] == repr(float(kit[fields[1]]))


# ==========================================================================
# Broken kit files
# ==========================================================================

def test_missing_json_fails(copied_kit, tmp_path):
    (copied_kit / write_rules.RULES_JSON).unlink()
    expect_failure(copied_kit, tmp_path, "sg13g2_tech_default.json")


def test_missing_layer_properties_fails(copied_kit, tmp_path):
    (copied_kit / write_rules.LAYER_PROPERTIES).unlink()
    expect_failure(copied_kit, tmp_path, "sg13g2.lyp")


def test_missing_maximal_deck_fails(copied_kit, tmp_path):
    (copied_kit / write_rules.MAXIMAL_DECK).unlink()
    expect_failure(copied_kit, tmp_path, "sg13g2_maximal.drc")


@pytest.mark.parametrize("replacement", ["", M2_C1 + "\n" + M2_C1,
                                         M2_C1.replace("= 0.05", "= none"), M2_C1.replace("= 0.05", "= 0.05.1")])
def test_deck_rule_missing_doubled_or_garbled_fails(copied_kit, tmp_path, replacement):
    path = copied_kit / write_rules.MAXIMAL_DECK
    text = path.read_text()
    assert text.count(M2_C1) == 1
    path.write_text(text.replace(M2_C1, replacement))
    expect_failure(copied_kit, tmp_path, "M2.c1")


def test_deck_rule_value_is_read(copied_kit, tmp_path):
    path = copied_kit / write_rules.MAXIMAL_DECK
    path.write_text(path.read_text().replace(M2_C1, M2_C1.replace("= 0.05", "= 0.07")))
    output = tmp_path / "table.tsv"
    result = run("--pdk-root", copied_kit, "-o", output)
    assert result.returncode == 0, result.stderr
    assert "rule\tMn_c1\t0.07\tum" in output.read_text().splitlines()


def test_missing_pdk_root_fails(tmp_path):
    environment = {key: value for key, value in os.environ.items() if key != "PDK_ROOT"}
    result = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True,
                            env=environment, timeout=60)
    assert result.returncode != 0
    assert "PDK_ROOT" in result.stderr


def test_garbled_json_fails(copied_kit, tmp_path):
    path = copied_kit / write_rules.RULES_JSON
    path.write_text(path.read_text()[:500])
    expect_failure(copied_kit, tmp_path, "rule JSON")


@pytest.mark.parametrize("name", write_rules.WANTED_RULES)
def test_json_lacking_rule_fails(copied_kit, tmp_path, name):
    edit_rules(copied_kit, lambda rules: rules.pop(name))
    expect_failure(copied_kit, tmp_path, f"rule {name} ")


@pytest.mark.parametrize("value", ["0.16", None, True, [0.16], {"value": 0.16}, float("nan"), -0.16])
def test_non_numeric_rule_fails(copied_kit, tmp_path, value):
    edit_rules(copied_kit, lambda rules: rules.update(Cnt_a=value))
    expect_failure(copied_kit, tmp_path, "rule Cnt_a ")


@pytest.mark.parametrize("name", write_rules.WANTED_LAYERS)
def test_missing_layer_fails(copied_kit, tmp_path, name):
    path = copied_kit / write_rules.LAYER_PROPERTIES
    text = path.read_text()
    element = f"<name>{name}</name>"
    assert text.count(element) == 1
    path.write_text(text.replace(element, f"<name>{name}_renamed</name>"))
    expect_failure(copied_kit, tmp_path, f"layer {name} ")


@pytest.mark.parametrize("source", ["", "1", "1/x", "1/0@1"])
def test_unparsed_layer_source_fails(copied_kit, tmp_path, source):
    path = copied_kit / write_rules.LAYER_PROPERTIES
    text = path.read_text()
    element = "<source>1/0</source>"
    assert text.count(element) == 1
    path.write_text(text.replace(element, f"<source>{source}</source>"))
    expect_failure(copied_kit, tmp_path, "layer Activ.drawing ")


def test_layer_with_two_sources_fails(copied_kit, tmp_path):
    path = copied_kit / write_rules.LAYER_PROPERTIES
    text = path.read_text()
    duplicate = "<properties><name>Metal1.pin</name><source>8/99</source></properties>"
    path.write_text(text.replace("</layer-properties>", duplicate + "</layer-properties>"))
    expect_failure(copied_kit, tmp_path, "layer Metal1.pin ")


def test_garbled_layer_properties_fails(copied_kit, tmp_path):
    path = copied_kit / write_rules.LAYER_PROPERTIES
    path.write_text(path.read_text()[:2000])
    expect_failure(copied_kit, tmp_path, "layer properties")


# --------------------------------------------------------------------------
# Check of a table against the kit
# --------------------------------------------------------------------------

def check(table, capsys):
    status = write_rules.main(["--check", str(table)])
    return status, capsys.readouterr().err


def test_check_passes_the_committed_table(capsys):
    assert check(TABLE, capsys) == (0, "")


@pytest.mark.parametrize("value", ["0.165", "0.155"])
def test_check_fails_a_value_five_nm_past_the_rule(tmp_path, capsys, value):
    lines = TABLE.read_text().splitlines(keepends=True)
    number = next(i for i, line in enumerate(lines) if line.startswith("rule\tCnt_a\t"))
    lines[number] = f"rule\tCnt_a\t{value}\tum\n"
    table = tmp_path / "table.tsv"
    table.write_text("".join(lines))
    status, message = check(table, capsys)
    assert status == 1
    assert f"table.tsv:{number + 1}: rule Cnt_a is {value} um, the kit's deck gives 0.16 um" in message


def test_check_fails_a_missing_line(tmp_path, capsys):
    lines = TABLE.read_text().splitlines(keepends=True)
    table = tmp_path / "table.tsv"
    table.write_text("".join(lines[:-1]))
    status, message = check(table, capsys)
    assert status == 1
    assert f"table.tsv:{len(lines)}: '(no line)'" in message


def test_check_fails_a_missing_table(tmp_path, capsys):
    status, message = check(tmp_path / "absent.tsv", capsys)
    assert status == 1
    assert "cannot read" in message
