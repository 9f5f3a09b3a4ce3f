from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BLOCK_SUPPLIES = {
    "xcontrol": ["vdd_control"],
    "xrows": ["vdd_predecode", "vdd_enable", "vdd_row_gates", "vdd_replica", "vdd_underdrive"],
    "xarray": ["vdd_array"],
    "xreplica": ["vdd_array"],
}


def instances(path):
    """Instance name to its nodes and subcircuit, with continuation lines joined."""
    text = path.read_text().replace("\n+", " ")
    return {words[0]: words[1:] for words in map(str.split, text.splitlines()) if words and words[0].startswith("x")}


def test_read_energy_builds_sram_core_with_a_supply_for_each_block():
    # read_energy copies sram_core's blocks to give each its own source, so it only checks
    # the address and data wiring of sram_core while the two stay the same.
    core = instances(ROOT / "spice/sram_core.spice")
    bench = instances(ROOT / "benches/read_energy.sp")
    assert sorted(bench) == sorted(core)
    for name, nodes in core.items():
        supplies = BLOCK_SUPPLIES.get(name, ["vdd_bits"])
        ports = iter(supplies)
        expected = [next(ports) if node == "vdd" else node for node in nodes]
        assert bench[name] == expected, name
