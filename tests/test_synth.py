# Sequencer mapping
import json
import os
from pathlib import Path

import pytest

from jinn_slope import sequencer, synth
from jinn_slope.synth import SynthError

ROOT = Path(__file__).resolve().parent.parent
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
RTL = ROOT / "rtl" / "softstart_seq.v"
LATCH_MAP = ROOT / "rtl" / "seq_latch_map.v"


@pytest.fixture(scope="module")
def mapped(tmp_path_factory):
    folder = tmp_path_factory.mktemp("synth")
    print("mapping the sequencer with Yosys")
    written = synth.build(RTL, LATCH_MAP, PDK_ROOT, folder / "work", folder / "out", "test")
    return folder, written.read_text()


def instances(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


def test_ports_follow_the_rtl(mapped):
    _, text = mapped
    header = next(line for line in text.splitlines() if line.startswith(".subckt"))
    assert header.split()[1:] == ["ss_seq", *sequencer.INPUTS, "FULL", "EMPTY", *sequencer.OUTPUTS, "VDDL", "VSS"]


# every latch keeps its asynchronous reset, so no release can race a D input
def test_latches_map_to_reset_latches(mapped):
    _, text = mapped
    kinds = [words[-1] for words in instances(text)]
    print({kind: kinds.count(kind) for kind in sorted(set(kinds))})
    assert kinds.count("sg13g2_dlhrq_1") == 5
    assert not {"sg13g2_dlhq_1", "sg13g2_dllrq_1"} & set(kinds)
    pins = synth.cell_pins(synth.kit_paths(PDK_ROOT)[1])
    for words in instances(text):
        assert len(words) == len(pins[words[-1]]) + 2 and words[-3:-1] == ["VDDL", "VSS"]


def json_copy(mapped, tmp_path, change):
    folder, _ = mapped
    design = json.loads((folder / "work" / "softstart_seq.json").read_text())
    change(design["modules"]["softstart_seq"])
    path = tmp_path / "softstart_seq.json"
    path.write_text(json.dumps(design))
    return path


def test_cell_outside_the_kit_fails(mapped, tmp_path):
    def rename(module):
        module["cells"]["XS1"] = dict(next(iter(module["cells"].values())), type="nokit_latch")
    with pytest.raises(SynthError, match="XS1 is nokit_latch"):
        synth.spice_from_json(json_copy(mapped, tmp_path, rename), synth.kit_paths(PDK_ROOT)[1], "test")


def test_port_on_another_port_fails(mapped, tmp_path):
    def short(module):
        module["ports"]["DONE"]["bits"] = module["ports"]["HOLD"]["bits"]
    with pytest.raises(SynthError, match="port DONE shares its net with HOLD"):
        synth.spice_from_json(json_copy(mapped, tmp_path, short), synth.kit_paths(PDK_ROOT)[1], "test")


def test_garbled_or_missing_json_fails(tmp_path):
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"modules": {"softstart_seq": ')
    kit_spice = synth.kit_paths(PDK_ROOT)[1]
    with pytest.raises(SynthError, match="garbled.json: not a Yosys JSON netlist"):
        synth.spice_from_json(garbled, kit_spice, "test")
    with pytest.raises(SynthError, match="absent.json"):
        synth.spice_from_json(tmp_path / "absent.json", kit_spice, "test")


def test_missing_liberty_fails_and_writes_nothing(tmp_path):
    with pytest.raises(SynthError, match="no such file"):
        synth.build(RTL, LATCH_MAP, tmp_path / "nokit", tmp_path / "work", tmp_path / "out", "test")
    assert not (tmp_path / "out").exists()


def test_rtl_that_fails_to_parse_stops_yosys(tmp_path):
    broken = tmp_path / "broken.v"
    broken.write_text(RTL.read_text().replace("endmodule", "", 1))
    with pytest.raises(SynthError, match="yosys failed"):
        synth.build(broken, LATCH_MAP, PDK_ROOT, tmp_path / "work", tmp_path / "out", "test")
    assert not (tmp_path / "out").exists()
