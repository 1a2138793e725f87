"""Structure of the circuit netlists and of the sign-off corners."""

import re
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
CIRCUITS = ROOT / "circuits"
KIT_DEVICE = re.compile(r"sky130_fd_pr__\w+")
KIT_CELL = re.compile(r"sky130_fd_sc_hd__\w+")
MOS = re.compile(r"sky130_fd_pr__[np]fet_\w+")


def subcircuits():
    """Name to (file, body lines) of every subcircuit in circuits/, continuation lines joined."""
    found = {}
    for path in sorted(CIRCUITS.glob("*.spice")):
        lines = []
        for line in path.read_text().splitlines():
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            else:
                lines.append(line)
        name = None
        for line in lines:
            words = line.split()
            if not words or line.startswith("*"):
                continue
            if words[0].lower() == ".subckt":
                name = words[1]
                found[name] = (path.name, [])
            elif words[0].lower() == ".ends":
                name = None
            elif name is not None:
                found[name][1].append(line)
    return found


SUBCIRCUITS = subcircuits()


def instance_model(words):
    """The subcircuit an X line instantiates: the last word that is not a parameter."""
    return [word for word in words[1:] if "=" not in word][-1]


@pytest.mark.parametrize("name", sorted(SUBCIRCUITS))
def test_blocks_hold_only_kit_devices_and_own_blocks(name):
    print(f"checking {name}")
    for line in SUBCIRCUITS[name][1]:
        words = line.split()
        # wire loads: estimated between the blocks, routed in the logic
        if words[0][0].lower() == "c" and name in ("pga_top", "pga_ctrl_wires"):
            assert words[0].startswith("cw_"), f"{name}: {line}"
            continue
        assert words[0][0].lower() == "x", f"{name} holds a non-kit element: {line}"
        model = instance_model(words)
        assert KIT_DEVICE.fullmatch(model) or KIT_CELL.fullmatch(model) or model in SUBCIRCUITS, \
            f"{name}: unknown subcircuit {model}"


@pytest.mark.parametrize("name", sorted(SUBCIRCUITS))
def test_every_mos_has_junctions_and_no_multiplier(name):
    for line in SUBCIRCUITS[name][1]:
        words = line.split()
        if words[0][0].lower() != "x":
            continue
        parameters = dict(word.split("=", 1) for word in words if "=" in word)
        assert "m" not in {key.lower() for key in parameters}, f"{name} uses m=: {line}"
        if MOS.fullmatch(instance_model(words)):
            missing = {"w", "l", "ad", "as", "pd", "ps"} - set(parameters)
            assert not missing, f"{name}: {words[0]} lacks {sorted(missing)}"


def below(name):
    """A subcircuit and every project subcircuit under it."""
    found = {name}
    for line in SUBCIRCUITS[name][1]:
        words = line.split()
        if words[0][0].lower() == "x" and instance_model(words) in SUBCIRCUITS:
            found |= below(instance_model(words))
    return found


def test_cells_compared_with_a_layout_hold_no_wire_load():
    # LVS refuses ideal elements, so the macro and every block under it hold devices only
    compared = below("baogainstage")
    assert compared >= {"pga_core", "pga_bias", "pga_ladder", "pga_ctrl"}
    assert not compared & {"pga_top", "pga_ctrl_wires"}
    for name in sorted(compared):
        print(f"checking {name}")
        assert all(line.split()[0][0].lower() == "x" for line in SUBCIRCUITS[name][1]), name


def test_simulated_top_matches_the_macro():
    # pga_top is baogainstage with its feedback split and wire loads added
    def blocks(name):
        return sorted(instance_model(line.split()) for line in SUBCIRCUITS[name][1]
                      if line.split()[0][0].lower() == "x")
    assert blocks("pga_top") == sorted(blocks("baogainstage") + ["pga_ctrl_wires"])


def test_configuration_lists_the_leaf_blocks():
    config = tomllib.loads((ROOT / "signoff" / "baogainstage.toml").read_text())
    drawn = {cell["name"]: cell for cell in config.get("cell", [])}
    assert set(drawn) == {"pga_core", "pga_ladder"}
    assert drawn["pga_core"]["layout"] == "build/layout/pga_core.gds"
    assert drawn["pga_ladder"]["layout"] == "build/layout/pga_ladder.gds"
    assert drawn["pga_ladder"]["parasitics"] == "rc"
    below_core = {"pga_bias", "pga_stage1", "pga_stage2", "pga_pdsw"}
    assert {Path(path).stem for path in drawn["pga_core"]["schematic"]} == {"pga_core"} | below_core
    leaves = {name for name, (_, body) in SUBCIRCUITS.items()
              if name not in below_core
              and not any(instance_model(line.split()) in set(SUBCIRCUITS) - below_core
                          for line in body if line.split()[0][0].lower() == "x")}
    assert set(config["library"]["cells"]) | set(drawn) == leaves


def test_top_holds_no_wire_load_inside_the_core():
    body = SUBCIRCUITS["pga_top"][1]
    for line in body:
        words = line.split()
        if words[0].startswith("cw_"):
            assert "." not in words[1], f"pga_top: {line}"


def test_limits_hold_the_five_corners():
    limits = tomllib.loads((ROOT / "signoff" / "baogainstage.limits.toml").read_text())
    corners = {corner["name"]: corner for corner in limits["corner"]}
    assert set(corners) == {"tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"}
    assert (corners["ss_cold"]["temp"], corners["ff_hot"]["temp"]) == (-40, 85)
    assert {corners[name]["res"] for name in ("ss_cold", "ss_hot")} == {"high"}
    assert {corners[name]["res"] for name in ("ff_cold", "ff_hot")} == {"low"}


def deck_benches():
    config = tomllib.loads((ROOT / "signoff" / "baogainstage.toml").read_text())
    return [bench for bench in config["bench"] if "deck" in bench]


def test_benches_drive_the_whole_amplifier_through_the_source_resistance():
    for bench in deck_benches():
        deck = (ROOT / bench["deck"]).read_text()
        print(f"checking {bench['name']}")
        assert re.search(r"(?m)^set num_threads=1$", deck), bench["name"]
        assert re.search(r"(?m)^\.include \$ROOT/circuits/pga_top\.spice$", deck), bench["name"]
        assert re.search(r"(?m)^r\w* +\w+ +inp\w* +1k\b", deck), bench["name"]
        assert re.search(r"(?m)^c\w* +out\w* +0 +2p$", deck), bench["name"]


def test_benches_read_no_device_probes():
    # the extracted core keeps its labelled nets but renames every device
    for bench in deck_benches():
        print(f"checking {bench['name']}")
        deck = (ROOT / bench["deck"]).read_text()
        assert not re.search(r"@m\.", deck, re.IGNORECASE), bench["name"]


def ladder_halves():
    """Name to (top node, bottom node, width, length) of every ladder resistor."""
    halves = {}
    for line in SUBCIRCUITS["pga_ladder"][1]:
        words = line.split()
        if instance_model(words) == "sky130_fd_pr__res_high_po":
            values = dict(word.split("=") for word in words if "=" in word)
            halves[words[0]] = (words[1], words[2], float(values["w"]), float(values["l"]))
    return halves


def test_ladder_has_sixteen_equal_units_and_its_taps():
    halves = ladder_halves()
    assert len(halves) == 32
    assert {(width, length) for _, _, width, length in halves.values()} == {(5.73, 13.2)}
    assert 2 * 5.73 * 13.2 >= 150.0

    # walk the chain from vo and count units down to each tap
    below = {top: bottom for top, bottom, _, _ in halves.values()}
    node, steps, depth = "vo", 0, {}
    while node != "ref":
        node = below[node]
        steps += 1
        depth[node] = steps
    assert steps == 32
    for tap, units in {"tap2": 8, "tap4": 4, "tap8": 2, "tap16": 1}.items():
        print(f"checking {tap}")
        assert 32 - depth[tap] == 2 * units


def test_ladder_layout_mirrors_each_unit_and_matches_the_schematic():
    script = (ROOT / "layout" / "pga_ladder.tcl").read_text()
    block = re.search(r"set halves \{(.*?)\}", script, re.DOTALL).group(1).split()
    drawn = {block[index]: (int(block[index + 1]), float(block[index + 2]))
             for index in range(0, len(block), 3)}
    halves = ladder_halves()
    assert set(drawn) == set(halves)
    for unit in range(1, 17):
        print(f"checking unit {unit}")
        first, second = drawn[f"xr{unit}a"], drawn[f"xr{unit}b"]
        assert first[0] + second[0] == 33
        assert first[1] == halves[f"xr{unit}a"][3] and second[1] == halves[f"xr{unit}b"][3]
    assert sorted(strip for strip, _ in drawn.values()) == list(range(1, 33))
