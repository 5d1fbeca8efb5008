"""The margin benches simulate the same devices as the cells that they stand for."""

import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BITCELL = ROOT / "cells" / "bitcell.sp"
LBLOCK = ROOT / "cells" / "levels" / "lblock.sp"
SNM_BENCH = ROOT / "benches" / "cell_snm.sp"
READ_SNM_BENCH = ROOT / "benches" / "read_snm.sp"
SNM_BLOCK = ROOT / "benches" / "lib" / "snm_block.sp"
WM_BENCH = ROOT / "benches" / "cell_wm.sp"


def subckt(path, name):
    """The element lines of one .subckt, without comments. A missing subcircuit is an error."""
    text = path.read_text()
    found = re.search(rf"(?ims)^\.subckt\s+{name}\s+(.*?)$(.*?)^\.ends", text)
    if not found:
        raise ValueError(f"{path.name} has no .subckt {name}")
    lines = [re.sub(r"\s+\$\s.*", "", line).strip() for line in found[2].split("\n")]
    return found[1].split(), [line for line in lines if line and not line.startswith("*")]


def devices(lines):
    """{name: (nodes, model, {w, l})} of the MOS devices."""
    found = {}
    for line in lines:
        words = line.split()
        if not words[0].upper().startswith("X") or len(words) < 6 or not words[5].startswith("sg13_lv_"):
            continue
        sizes = dict(word.split("=") for word in words[6:])
        if "w" not in sizes or "l" not in sizes:
            raise ValueError(f"device without w and l: {line}")
        found[words[0].upper()] = (tuple(words[1:5]), words[5], (sizes["w"], sizes["l"]))
    return found


def test_parser_rejects_a_device_without_size():
    with pytest.raises(ValueError):
        devices(["XPG1 q WL LBL VSS sg13_lv_nmos l=0.13u"])


def test_parser_rejects_a_missing_subcircuit():
    with pytest.raises(ValueError):
        subckt(BITCELL, "nocell")


def test_test_cell_has_the_bitcell_devices():
    ports, lines = subckt(BITCELL, "bitcell")
    test_ports, test_lines = subckt(SNM_BLOCK, "snm_cell")
    cell, test = devices(lines), devices(test_lines)
    print(f"bitcell: {len(cell)} devices, snm_cell: {len(test)} devices")
    assert len(cell) == 6
    assert test_ports == ports
    # The noise sources sit between q, qb and the gates gq, gb.
    gates = {"gq": "q", "gb": "qb"}
    rewired = {name: (tuple(gates.get(node, node) for node in nodes), model, size) for name, (nodes, model, size) in test.items()}
    assert rewired == cell


def test_test_cell_noise_sources_oppose_a_stored_one():
    _, lines = subckt(SNM_BLOCK, "snm_cell")
    sources = {line.split()[0].upper(): line.split()[1:3] for line in lines if line.upper().startswith("V")}
    # v(q) - v(gq) = vn lowers the input of the qb inverter, v(gb) - v(qb) = vn raises the input of the q inverter.
    assert sources == {"VN1": ["q", "gq"], "VN2": ["gb", "qb"]}
    cell = devices(lines)
    assert cell["XPU1"][0][1] == cell["XPD1"][0][1] == "gb"
    assert cell["XPU2"][0][1] == cell["XPD2"][0][1] == "gq"


def test_test_block_is_lblock_with_the_test_cell():
    ports, lines = subckt(LBLOCK, "lblock")
    test_ports, test_lines = subckt(SNM_BLOCK, "snm_block")
    assert test_ports == ports
    expected = [line.replace(" bitcell", " snm_cell") if line.startswith("x0 ") else line for line in lines]
    print(f"lblock: {len(lines)} lines")
    assert len(lines) == 7
    assert test_lines == expected


@pytest.mark.parametrize("bench", [SNM_BENCH, READ_SNM_BENCH], ids=["cell_snm", "read_snm"])
def test_noise_margin_benches_share_the_test_block(bench):
    print(f"checking that {bench.name} takes its test cell and block from {SNM_BLOCK.name}")
    text = bench.read_text()
    assert ".include benches/lib/snm_block.sp" in text.split("\n")
    assert not re.search(r"(?im)^\.subckt\s+snm_", text)


@pytest.mark.parametrize("bench", [SNM_BENCH, READ_SNM_BENCH, WM_BENCH], ids=["cell_snm", "read_snm", "cell_wm"])
def test_row_load_matches_the_access_device(bench):
    _, lines = subckt(BITCELL, "bitcell")
    access = devices(lines)["XPG1"]
    row = [line for line in bench.read_text().split("\n") if line.startswith("xrow ")]
    assert len(row) == 1
    words = row[0].split()
    sizes = dict(word.split("=") for word in words[6:])
    assert (words[5], (sizes["w"], sizes["l"])) == (access[1], access[2])
    # 16 other columns, two access gates each
    assert sizes["m"] == "32"


SENSE_BENCH = ROOT / "benches" / "sense_margin.sp"


def shared_instances(text):
    """Instance names placed before the deck's first .if. A deck without .if is an error."""
    head, found, _ = text.partition("\n.if ")
    if not found:
        raise ValueError("the deck has no .if block")
    return {line.split()[0].lower(): line.split()[-1] for line in head.split("\n") if line[:1].lower() == "x"}


def test_shared_instances_need_an_if_block():
    with pytest.raises(ValueError):
        shared_instances("title\nxsa a b c d e f g sense_amp\n")


def test_sense_margin_shares_the_sense_amplifier_between_its_circuits():
    text = SENSE_BENCH.read_text()
    shared = shared_instances(text)
    print(f"shared instances: {shared}")
    # Both circuits must use the cell itself, outside the .if, to keep one mismatch draw.
    assert shared == {"xsa": "sense_amp", "xol": "out_latch"}
    assert not re.search(r"(?im)^\.subckt", text)
    assert len(re.findall(r"(?im)^xsa\s", text)) == 1
