"""The draw stage is deterministic: the same sources give the same bytes."""
from resize_tspc import draw, flow

SAMPLE = ["rtspc_dff9n_1", "rtspc_nand2_1", "rtspc_tap"]   # lclayout, lclayout, generator


def test_same_bytes_twice(tmp_path):
    for run in ("a", "b"):
        draw.draw_library(SAMPLE, flow.CELLS_DIR, tmp_path / run, log=lambda *_: None, jobs=3)
    for name in SAMPLE + ["rtspc"]:
        first = (tmp_path / "a" / f"{name}.gds").read_bytes()
        assert first == (tmp_path / "b" / f"{name}.gds").read_bytes(), name
