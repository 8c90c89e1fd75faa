import re
import subprocess
from pathlib import Path

from relbound import off
from test_faults import copy_project, patched_copy

ROOT = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "design" / "buffer_2stage.sized.toml"

# The sizer's figure is first order in the lost width (1/32 of M2, where weak inversion gives
# ln(32/31), 1.6% more) and takes gm/ID from the tables. The shift is held within 10% of it.
# signoff sim signoff/buffer_2stage.toml dc --corner tt --samples 0, on the extracted netlists of
# a clean copy and a patched one, gave -0.0416 and -1.4641 mV: a shift of -1.42 mV against the
# predicted 1.41 mV, 1% over.
BOUND = 0.10


def predicted_mv() -> float:
    m = re.search(r"^# With one pair finger removed \(the finger fault\), the systematic offset is "
                  r"about ([0-9.]+) mV\.$", DESIGN.read_text(), flags=re.M)
    assert m, f"{DESIGN}: no predicted offset of the finger fault"
    return float(m.group(1))


def offset_at_tt(root: Path) -> float:
    p = subprocess.run(["make", "cells", "benches", "layout"], cwd=root, capture_output=True,
                       text=True)
    assert p.returncode == 0, p.stdout + p.stderr

    # signoff sim exits 1 when a row is missed, as offset_systematic is in the faulty copy
    p = subprocess.run(["signoff", "sim", "signoff/buffer_2stage.toml", "dc", "--corner", "tt",
                        "--samples", "0", "-j", "1"], cwd=root, capture_output=True, text=True)
    m = re.search(r"^dc tt: .*\boffset_mv=([-+0-9.eE]+)", p.stdout, flags=re.M)
    assert p.returncode in (0, 1) and m, p.stdout + p.stderr
    return float(m.group(1))


def test_finger_removed_shifts_the_extracted_offset_as_the_sizer_predicts(tmp_path):
    product = copy_project(tmp_path / "product")
    faulty = patched_copy(tmp_path / "faulty", "finger_removed")

    # narrower M2 on INP, OUT below INP
    shift = offset_at_tt(faulty) - offset_at_tt(product)
    assert shift < 0, shift
    assert abs(off(-shift, predicted_mv())) <= BOUND, (shift, predicted_mv())
