# Cells in scope and their files
import json
from pathlib import Path

from gatebiasnet.kit import get_kit

CELLS = ("buf_8", "nor3_4", "inv_1", "nand2_1", "nor2_1", "a2bb2o_1", "mux2i_2", "fa_1",
         "o311ai_1")

# CI sample: rebuilt by `make check`; the benches judge the committed models of the others
SAMPLE = ("buf_8", "nor3_4", "mux2i_2")
VIEW = "plain"
ROOT = Path(__file__).resolve().parents[3]
BUILD = ROOT / "build" / "wells" / VIEW
MODELS = ROOT / "models" / "wells" / VIEW


class ModelFileError(RuntimeError):
    pass


def build_json(cell):
    return BUILD / f"{get_kit().full_name(cell)}.json"


def build_csv(cell):
    return BUILD / f"{get_kit().full_name(cell)}.csv"


def model_json(cell):
    return MODELS / f"{get_kit().full_name(cell)}.json"


def judged_json(cell):
    """The model a bench judges: the rebuild for a sample cell, else the committed one."""
    return build_json(cell) if cell in SAMPLE else model_json(cell)


def load(path):
    path = Path(path)
    if not path.is_file():
        raise ModelFileError(f"model file {path} is missing; run `make` first")
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ModelFileError(f"model file {path} is not valid JSON: {error}") from None
    for key in ("cell", "view", "wells", "states"):
        if key not in data:
            raise ModelFileError(f"model file {path} has no '{key}'")
    return data
