"""tools/fold_fingers.py: identical parallel devices of an extracted cell become one instance with m."""
import importlib.util
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
TOOL = ROOT / "tools" / "fold_fingers.py"
CASE = ROOT / "tests" / "cases" / "fold_fingers.spice"

spec = importlib.util.spec_from_file_location("fold_fingers", TOOL)
fold_fingers = importlib.util.module_from_spec(spec)
spec.loader.exec_module(fold_fingers)


def devices(text):
    """Each device line of the text, by name."""
    return {line.split()[0]: line for line in fold_fingers.lines_of(text) if fold_fingers.split(line)}


def folded(tmp_path):
    out = tmp_path / "mirror.spice"
    subprocess.run([sys.executable, str(TOOL), str(CASE), "-o", str(out)], check=True, capture_output=True)
    return out.read_text()


def test_inner_fingers_fold_either_way_round(tmp_path):
    found = devices(folded(tmp_path))
    # X1, X2 (source and drain named the other way round) and X3 are one finger three times over
    assert "X1" in found and found["X1"].endswith("m=3")
    assert "X2" not in found and "X3" not in found


def test_outer_finger_and_other_nets_stay_apart(tmp_path):
    found = devices(folded(tmp_path))
    assert "X0" in found and "m=" not in found["X0"]   # its wider source diffusion
    assert "X4" in found and "m=" not in found["X4"]   # drain on another net


def test_continuation_lines_are_read(tmp_path):
    found = devices(folded(tmp_path))
    assert "X5" in found and found["X5"].endswith("m=2") and "X6" not in found


def test_unit_plates_fold_on_the_same_nets_only(tmp_path):
    found = devices(folded(tmp_path))
    assert found["X7"].endswith("m=2") and "X8" not in found
    assert "X9" in found and "m=" not in found["X9"]


def test_resistors_and_wiring_are_copied(tmp_path):
    text = folded(tmp_path)
    found = devices(text)
    assert "X10" in found and "X11" in found
    assert "Cw0 a vss 1.5f" in text and "Cw1 out vss 2.25f" in text


def test_total_width_on_each_set_of_nets_is_kept(tmp_path):
    def widths(text):
        total = {}
        for line in devices(text).values():
            name, nodes, model, params = fold_fingers.split(line)
            if model.startswith("sg13_"):
                values = dict(params)
                drain, gate, source, body = nodes
                key = (model, gate, body, frozenset((drain, source)))
                width = float(values["w"].rstrip("u")) * int(values.get("m", "1"))
                total[key] = total.get(key, 0) + width
        return total
    assert widths(folded(tmp_path)) == widths(CASE.read_text())


def test_header_names_the_cell_and_the_folding(tmp_path):
    first = folded(tmp_path).splitlines()[0]
    assert first.startswith("* mirror, extracted by Magic") and "fold_fingers.py" in first
    assert re.search(r"^\.subckt mirror in out vbn vdd vss$", folded(tmp_path), re.M)


def test_a_netlist_not_from_signoff_extract_is_refused(tmp_path):
    other = tmp_path / "other.spice"
    other.write_text("* hand-written\n.subckt mirror in out vbn vdd vss\n.ends mirror\n")
    run = subprocess.run([sys.executable, str(TOOL), str(other), "-o", str(tmp_path / "out.spice")],
                         capture_output=True, text=True)
    assert run.returncode != 0 and "extracted by Magic" in run.stderr
