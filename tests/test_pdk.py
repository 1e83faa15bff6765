# PDK left untouched
import os
from pathlib import Path

from gatebiasnet.wells import measure

WATCHED = ("sky130A/libs.ref/sky130_fd_sc_hd/spice", "sky130A/libs.tech/combined")


def snapshot():
    files = {}
    for folder in WATCHED:
        for parent, _, names in os.walk(Path(os.environ["PDK_ROOT"]) / folder):
            for name in names:
                path = Path(parent) / name
                status = path.lstat()
                files[str(path)] = (status.st_size, status.st_mtime_ns)
    return files


def test_session_leaves_the_pdk_alone(tmp_path, kit):
    before = snapshot()
    print(f"[test] pdk: {len(before)} kit files watched over one buf_8 session")
    assert before

    # run one DC point in one state
    rows = measure.run_session("buf_8", 25.0, [measure.Point("dc", 0.3, 0.3)], tmp_path,
                               kit=kit, state_list=["0"])
    assert len(rows) == 1
    assert (tmp_path / "cell.spice").is_file()

    after = snapshot()
    assert after == before
