# Offset study parsing
import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("cmp_offset", ROOT / "benches" / "cmp_offset.py")
study = importlib.util.module_from_spec(spec)
spec.loader.exec_module(study)


def test_trip_is_read_from_the_log():
    assert study.value("noise\nTRIP 1.594730e-01\n", r"^TRIP (\S+)$", "deck") == pytest.approx(0.159473)


@pytest.mark.parametrize("log", ["", "TRIP\n", "TRIP failed\n", "trip 0.16\n"])
def test_missing_or_garbled_trip_fails(log):
    with pytest.raises(study.StudyError, match="deck: no value"):
        study.value(log, r"^TRIP (\S+)$", "deck")


def test_kit_parameters_are_read():
    text = ".param sg13g2_hv_pmos_delvto_mm = 4.5e-3\n.param sg13g2_hv_nmos_delvto_mm=7e-3\n"
    assert study.kit_parameter(text, "sg13g2_hv_pmos_delvto_mm") == 4.5e-3
    assert study.kit_parameter(text, "sg13g2_hv_nmos_delvto_mm") == 7e-3
    with pytest.raises(study.StudyError, match="sg13g2_hv_pmos_factuo_mm"):
        study.kit_parameter(text, "sg13g2_hv_pmos_factuo_mm")


def test_threshold_sigma_of_the_input_device_from_the_kit():
    kit = (study.NGSPICE / "models" / "sg13g2_moshv_mismatch.lib").read_text()
    per_device = study.kit_parameter(kit, "sg13g2_hv_pmos_delvto_mm") * 1e3 / 40 ** 0.5
    print(f"XM1 threshold sigma {per_device:.4f} mV over 40 um2")
    assert per_device == pytest.approx(0.7115, abs=1e-3)
