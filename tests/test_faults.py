import shutil
import subprocess
import tomllib

import pytest

from bench_runner import ROOT

CONFIGURATIONS = sorted(path for path in (ROOT / "signoff").glob("*.toml") if not path.name.endswith(".limits.toml"))
FAULTS = [
    (config.stem, fault)
    for config in CONFIGURATIONS
    for fault in tomllib.loads(config.read_text()).get("fault", [])
    if "patch" in fault
]


def test_channel_has_its_fault():
    assert ("adiabatic_channel", "no_nonoverlap") in [(config, fault.get("name")) for config, fault in FAULTS]


# A patch that no longer applies would only show in the sign-off run, so try
# each on a copy of what it patches.
@pytest.mark.parametrize("config, fault", FAULTS, ids=[f"{config}:{fault.get('name')}" for config, fault in FAULTS])
def test_fault_patch_applies_to_a_copy(tmp_path, config, fault):
    patch = ROOT / fault["patch"]
    text = patch.read_text()
    assert text.lower().startswith("deliberate test bug"), f"{patch.name} must say first that it is a deliberate test bug"

    touched = [line.split()[1].removeprefix("b/") for line in text.splitlines() if line.startswith("+++ ")]
    assert touched, f"{patch.name} changes no file"
    for name in touched:
        (tmp_path / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / name, tmp_path / name)
    result = subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    for name in touched:
        assert (tmp_path / name).read_text() != (ROOT / name).read_text()


# The template that a fault patches, patched in a copy
def patched(tmp_path, name, template):
    config, fault = next(item for item in FAULTS if item[1].get("name") == name)
    assert config == "adiabatic_channel"
    copy = tmp_path / template
    copy.parent.mkdir(parents=True)
    shutil.copy(ROOT / template, copy)
    subprocess.run(["patch", "-p1", "-i", str(ROOT / fault["patch"])], cwd=tmp_path, check=True, capture_output=True)
    return copy


def test_no_nonoverlap_leaves_the_bridge_delays(tmp_path):
    template = patched(tmp_path, "no_nonoverlap", "netlist/adiabatic_channel.spice")
    cells = [line.split()[0] for line in template.read_text().splitlines() if line.endswith(" nonoverlap_cell")]
    assert cells == ["XLATE_PH", "XLATE_PL", "XLATE_NH", "XLATE_NL"]


def test_long_off_pfets_shortens_only_the_four_pfets(tmp_path):
    template = patched(tmp_path, "long_off_pfets", "netlist/flip_switch.spice")
    before = (ROOT / "netlist/flip_switch.spice").read_text().splitlines()
    after = template.read_text().splitlines()
    changed = sorted(old.split()[0] for old, new in zip(before, after, strict=True) if old != new)
    assert changed == ["XCOPY_P", "XHOLD_PB", "XPASS", "XSLOW_P"]
    assert "off_pfet_length_um" not in template.read_text()
