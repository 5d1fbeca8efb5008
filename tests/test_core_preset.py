import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import core_preset  # noqa: E402


def test_committed_preset_is_current():
    print("comparing layout/core_read_preset.sp with a fresh preset")
    assert core_preset.TARGET.read_text() == core_preset.preset_text()


def test_read_row_alternates():
    print("checking that row 12 holds 1 in the even columns alone")
    lines = [line for line in core_preset.preset_text().splitlines() if line.startswith(".ic")]
    assert len(lines) == 256
    ones = [line for line in lines if "q)={vdd}" in line]
    assert len(ones) == 8
    assert all(".xb3.x0.q)={vdd}" in line for line in ones)
    assert ".ic v(xdut.xcol14.xb3.x0.q)={vdd} v(xdut.xcol14.xb3.x0.qb)=0" in lines
    assert ".ic v(xdut.xcol15.xb3.x0.q)=0 v(xdut.xcol15.xb3.x0.qb)={vdd}" in lines
    assert ".ic v(xdut.xcol15.xb3.x1.q)=0 v(xdut.xcol15.xb3.x1.qb)={vdd}" in lines
