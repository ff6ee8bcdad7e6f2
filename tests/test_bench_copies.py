"""The benches read drawn cells through copies of their devices, which must keep the cells' sizes."""
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

# copy in a bench, and the device of a cell that it stands for
COPIES = [
    ("benches/model/driver.sp", "XML2", "circuits/section.sp", "XML2"),
    ("benches/bias.sp", "Xcm1", "circuits/bias.sp", "XM1"),
    ("benches/bias.sp", "Xcm2", "circuits/bias.sp", "XM2A"),
    ("benches/bias.sp", "Xcm7", "circuits/bias.sp", "XM7"),
    ("benches/bias.sp", "Xcm8", "circuits/bias.sp", "XM8"),
    ("benches/bias.sp", "Xcm10", "circuits/bias.sp", "XM10"),
    ("benches/bias.sp", "Xcm11", "circuits/bias.sp", "XM11"),
    ("benches/bias.sp", "Xcm6t", "circuits/bias.sp", "XM6T"),
    ("benches/bias.sp", "Xcm14", "circuits/bias.sp", "XM14"),
    ("benches/bias.sp", "Xcm3", "circuits/bias.sp", "XM3"),
    ("benches/bias.sp", "Xcm3c", "circuits/bias.sp", "XM3C"),
    ("benches/bias.sp", "Xcm4", "circuits/bias.sp", "XM4"),
    ("benches/bias.sp", "Xcm4c", "circuits/bias.sp", "XM4C"),
    ("benches/bias.sp", "Xcm5", "circuits/bias.sp", "XM5"),
    ("benches/bias.sp", "Xcm5c", "circuits/bias.sp", "XM5C"),
    ("benches/bias.sp", "Xcm13", "circuits/bias.sp", "XM13"),
    ("benches/bias.sp", "Xcm13c", "circuits/bias.sp", "XM13C"),
    ("benches/bias.sp", "Xcm9", "circuits/bias.sp", "XM9"),
    ("benches/bias.sp", "XRcore", "circuits/bias.sp", "XR1"),
    ("benches/bias.sp", "Xcmcd", "circuits/bias.sp", "XCD"),
    ("benches/startup.sp", "XRcore", "circuits/bias.sp", "XR1"),
    ("benches/startup.sp", "XSinject", "circuits/bias.sp", "XS3"),
    ("benches/ota.sp", "XTrep", "circuits/vdba.sp", "XTA1T"),
]
SIZES = ("w", "l", "ng", "b")
SCALE = {"u": 1e-6, "n": 1e-9, "p": 1e-12, "m": 1e-3, "": 1.0}


def number(text):
    """A SPICE number with an optional scale letter."""
    match = re.fullmatch(r"([-+0-9.eE]+)([unpm]?)", text.strip())
    if not match:
        raise ValueError(f"not a number: {text!r}")
    return float(match.group(1)) * SCALE[match.group(2)]


def parameters(text):
    """The .param values of a netlist, each evaluated against those before it.

    A parameter that names one the netlist does not set (a bench's supply) is left out, so a size that
    uses it fails where it is read.
    """
    values = {}
    for line in text.splitlines():
        if line.lower().startswith(".param"):
            for name, value in re.findall(r"(\w+)=(\{[^}]*\}|\S+)", line):
                try:
                    values[name] = evaluate(value, values)
                except NameError:
                    continue
    return values


def evaluate(value, values):
    if value.startswith("{"):
        return eval(value.strip("{}"), {"__builtins__": {}}, dict(values))
    return number(value)


def sizes(text, name):
    """w, l, ng and b of the instance NAME, as numbers."""
    found = [line for line in text.splitlines() if line.split() and line.split()[0] == name]
    if len(found) != 1:
        raise ValueError(f"{name}: {len(found)} instances")
    values = parameters(text)
    line = found[0].split("$")[0]
    return {key: evaluate(value, values) for key, value in re.findall(r"\b(\w+)=(\{[^}]*\}|\S+)", line) if key in SIZES}


def check(bench_text, copy, cell_text, device):
    copied, original = sizes(bench_text, copy), sizes(cell_text, device)
    if not original:
        raise ValueError(f"{device}: no sizes")
    for key, value in original.items():
        if key not in copied or abs(copied[key] - value) > 1e-3 * abs(value) + 1e-15:
            raise AssertionError(f"{copy} {key}={copied.get(key)} against {device} {key}={value}")


@pytest.mark.parametrize("bench, copy, cell, device", COPIES, ids=[f"{c[0]}:{c[1]}" for c in COPIES])
def test_copy_keeps_the_cell_size(bench, copy, cell, device):
    check((ROOT / bench).read_text(), copy, (ROOT / cell).read_text(), device)


def test_a_resized_device_is_caught():
    cell = (ROOT / "circuits/bias.sp").read_text().replace("XM7 n2 vcn d2 vss sg13_lv_nmos w=64u", "XM7 n2 vcn d2 vss sg13_lv_nmos w=32u")
    with pytest.raises(AssertionError, match="Xcm7 w"):
        check((ROOT / "benches/bias.sp").read_text(), "Xcm7", cell, "XM7")


def test_a_changed_unit_reaches_the_copies_of_its_scaled_devices():
    cell = (ROOT / "circuits/bias.sp").read_text().replace(".param pair_w=10u", ".param pair_w=12u")
    with pytest.raises(AssertionError, match="Xcm8 w"):
        check((ROOT / "benches/bias.sp").read_text(), "Xcm8", cell, "XM8")


def test_a_missing_copy_fails():
    with pytest.raises(ValueError, match="0 instances"):
        check("* nothing here\n", "Xcm7", (ROOT / "circuits/bias.sp").read_text(), "XM7")
