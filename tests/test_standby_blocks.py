"""Tests of the standby split bench's core copy with one supply a block."""

import re
import tomllib
from pathlib import Path

import pytest

from bigstrobe.replica_read import logical_lines

ROOT = Path(__file__).resolve().parents[1]

# block of each instance, by its name without the column number
BLOCKS = {
    "XDEC": "decoder",
    "XARRAY": "array",
    "XFOOT": "feet",
    "XSENSE": "sense",
    "XWRITE": "write",
    "XREPLICA": "replica",
    "XDELAY": "delay",
    "XWIRES": None,
}


def subckt(text, name):
    """Ports and instances (name to nets and cell) of one subcircuit."""
    ports = None
    instances = {}
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if words[1].lower() == name.lower():
                ports = words[2:]
            continue
        if keyword == ".ends":
            if ports is not None:
                return ports, instances
            continue
        if ports is not None and keyword.startswith("x"):
            instances[words[0].upper()] = (words[1:-1], words[-1])
    raise ValueError(f"no subcircuit {name}")


def differences(macro_text, blocks_text):
    """Where the copy differs from the macro other than in its supply nets."""
    macro_ports, macro = subckt(macro_text, "bigstrobe")
    block_ports, blocks = subckt(blocks_text, "bigstrobe_blocks")
    found = []

    # check the ports
    supplies = [port for port in block_ports if port.upper().startswith("VDD_")]
    if [p for p in block_ports if p not in supplies] != [p for p in macro_ports if p != "VDD"]:
        found.append("ports other than the supplies differ")

    # check every instance
    if set(macro) != set(blocks):
        found.append(f"instances differ: {sorted(set(macro) ^ set(blocks))}")
    supply_of = {}
    for name in sorted(set(macro) & set(blocks)):
        nets, cell = macro[name]
        copy_nets, copy_cell = blocks[name]
        block = BLOCKS[re.sub(r"\d+$", "", name)]
        if cell != copy_cell or len(nets) != len(copy_nets):
            found.append(f"{name}: cell or net count differs")
            continue
        for net, copy in zip(nets, copy_nets):
            if net == "VDD":
                if copy in supplies:
                    supply_of.setdefault(block, set()).add(copy)
                else:
                    found.append(f"{name}: VDD became {copy}, not a supply pin")
            elif net != copy:
                found.append(f"{name}: {net} became {copy}")

    # check that each block has one supply of its own
    for block, nets in supply_of.items():
        if len(nets) != 1:
            found.append(f"{block} draws from {sorted(nets)}")
    owners = [net for nets in supply_of.values() for net in nets]
    if len(owners) != len(set(owners)):
        found.append("two blocks share a supply")
    return found


def read(path):
    return (ROOT / path).read_text()


def test_copy_matches_macro():
    print("comparing benches/standby_blocks.sp with cells/bigstrobe.sp")
    assert differences(read("cells/bigstrobe.sp"), read("benches/standby_blocks.sp")) == []


def test_every_block_has_a_supply():
    print("checking that the copy has seven supplies")
    ports, _ = subckt(read("benches/standby_blocks.sp"), "bigstrobe_blocks")
    assert len([port for port in ports if port.startswith("VDD_")]) == 7


@pytest.mark.parametrize("case, old, new, found", [
    ("a swapped net", "XSENSE3 RBL3 PCH_B", "XSENSE3 RBL4 PCH_B", "XSENSE3"),
    ("a block on another block's supply", "XFOOT5 FOOT_EN FOOT5 VDD_FOOT",
     "XFOOT5 FOOT_EN FOOT5 VDD_SENSE", "feet"),
    ("a block left on the macro's VDD",
     "XDELAY RWL_REP CODE0 CODE1 CODE2 CODE3 BIAS_EN PCH_B STROBE VDD_DELAY",
     "XDELAY RWL_REP CODE0 CODE1 CODE2 CODE3 BIAS_EN PCH_B STROBE VDD", "XDELAY"),
])
def test_changed_copy_is_found(case, old, new, found):
    print(f"checking that {case} is found")
    copy = read("benches/standby_blocks.sp").replace(old, new)
    assert copy != read("benches/standby_blocks.sp")
    assert any(found in item for item in differences(read("cells/bigstrobe.sp"), copy))


def test_missing_instance_is_found():
    print("checking that a missing instance is found")
    copy = "\n".join(line for line in read("benches/standby_blocks.sp").splitlines()
                     if not line.startswith("XWRITE7 "))
    assert any("XWRITE7" in item for item in differences(read("cells/bigstrobe.sp"), copy))


def test_garbled_copy_fails():
    print("checking that a copy without the subcircuit fails")
    try:
        differences(read("cells/bigstrobe.sp"), "* empty\n")
    except ValueError:
        return
    raise AssertionError("a copy without bigstrobe_blocks passed")


def top_instances(text):
    """Cell of every instance outside the deck's subcircuits."""
    found = []
    inside = False
    for line in logical_lines(text):
        keyword = line.split()[0].lower()
        if keyword == ".subckt":
            inside = True
        elif keyword == ".ends":
            inside = False
        elif not inside and keyword.startswith("x"):
            found.append(line.split()[-1].lower())
    return found


def included(text):
    """Every file that a deck includes, relative to the project's root."""
    return re.findall(r"(?im)^\.include\s+\$ROOT/(\S+)", text)


def test_split_deck_holds_both_copies():
    print("checking that benches/standby_split.sp holds the core and its copy")
    deck = read("benches/standby_split.sp")
    assert {"bigstrobe", "bigstrobe_blocks"} <= set(top_instances(deck))
    assert {"benches/standby_blocks.sp", "tests/cases/read_state.sp",
            "tests/cases/standby_state.sp"} <= set(included(deck))


def test_leakage_deck_has_no_copy():
    print("checking that benches/leakage.sp keeps the core without its copy")
    deck = read("benches/leakage.sp")
    assert "bigstrobe" in top_instances(deck)
    assert "bigstrobe_blocks" not in top_instances(deck)
    assert "benches/standby_blocks.sp" not in included(deck)
    assert "tests/cases/standby_state.sp" not in included(deck)


def test_split_bench_gates_no_row():
    print("checking that the standby_split bench runs its deck and no row names it")
    config = tomllib.loads(read("signoff/bigstrobe.toml"))
    limits = tomllib.loads(read("signoff/bigstrobe.limits.toml"))
    benches = {bench["name"]: bench for bench in config["bench"]}
    assert benches["standby_split"]["deck"] == "benches/standby_split.sp"
    figures = [row["figure"] for row in config["spec"] + limits["spec"]]
    assert figures
    assert not [figure for figure in figures if figure.startswith("standby_split.")]
