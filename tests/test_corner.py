# Corner headers and bench decks
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import corner  # noqa: E402


def lines_of(name):
    return corner.header(name).strip().split("\n")


# Locked corners

def test_locked_corners_follow_the_limits_file(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/kits")
    assert lines_of("tt") == [".include /kits/asap7/models/ngspice/7nm_TT.pm", ".temp 25", ".param vdd=0.7",
                              ".param rscale=1.0", ".param cscale=1.0", ".param cwire=1.5e-16", ".param vt_sigma=0.01"]
    assert lines_of("ss")[:3] == [".include /kits/asap7/models/ngspice/7nm_SS.pm", ".temp 105", ".param vdd=0.665"]
    assert lines_of("ff")[:3] == [".include /kits/asap7/models/ngspice/7nm_FF.pm", ".temp 0", ".param vdd=0.735"]


def test_unset_kit_root_fails_with_its_name(monkeypatch, tmp_path):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    for call in (lambda: corner.header("tt"), lambda: corner.spiceinit(tmp_path)):
        with pytest.raises(SystemExit, match="PDK_ROOT is not set"):
            call()
    assert not (tmp_path / ".spiceinit").exists()


# Crossed corners

@pytest.mark.parametrize("name, process, temp, vdd, scale", [
    ("ss_cold", "SS", 0, 0.665, 1.2),
    ("ff_hot", "FF", 105, 0.665, 0.8),
    ("ss_small_rc", "SS", 105, 0.665, 0.8),
    ("ff_large_rc", "FF", 0, 0.735, 1.2),
])
def test_crossed_corner_header(monkeypatch, name, process, temp, vdd, scale):
    monkeypatch.setenv("PDK_ROOT", "/kits")
    lines = lines_of(name)
    print(name, lines)
    assert lines[0] == f".include /kits/asap7/models/ngspice/7nm_{process}.pm"
    assert lines[1:3] == [f".temp {temp}", f".param vdd={vdd}"]
    assert f".param rscale={scale}" in lines and f".param cscale={scale}" in lines
    assert ".param cwire=1.5e-16" in lines and ".param vt_sigma=0.01" in lines


def test_crossed_names_never_shadow_a_locked_corner():
    assert not set(corner.CROSSED) & set(corner.corners())


def test_unknown_corner_is_refused():
    with pytest.raises(KeyError, match="no corner nokit"):
        corner.header("nokit")


# Bench decks

DECKS = sorted([*ROOT.glob("benches/**/*.sp"), *ROOT.glob("tests/cases/*.sp")])


def test_decks_are_found():
    assert len(DECKS) >= 18


@pytest.mark.parametrize("deck", DECKS, ids=lambda path: str(path.relative_to(ROOT)))
def test_deck_takes_models_from_the_header(deck):
    text = deck.read_bytes().decode(errors="replace")
    assert not re.search(r"(?im)^\.include\s+\S*7nm_\w+\.pm", text), f"{deck.name} includes a model file itself"
    assert not re.search(r"(?im)^\.include\s+/\S*asap7", text), f"{deck.name} names one machine's kit path"
