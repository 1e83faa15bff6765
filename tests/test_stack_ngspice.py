# Stack path of a committed element run in ngspice
import json

import numpy as np
import pytest

from gatebiasnet import spice
from gatebiasnet.wells import model

# a2bb2o_1's p-well is the published well with stack paths; state 0000 floats a node of its
# NMOS stack
CELL = "sky130_fd_sc_hd__a2bb2o_1"
WELL = "p"
STATE = "0000"
POINTS = ((0.55, 125.0), (0.3, 125.0), (0.55, 25.0))


@pytest.fixture(scope="module")
def path(root):
    data = json.loads((root / "models" / "wells" / "plain" / f"{CELL}.json").read_text())
    stack = data["wells"][WELL]["elements"][STATE]["parameters"]["stack"]
    assert len(stack) == 1, f"{CELL}'s {WELL}-well in state {STATE} has one stack path"
    return model.StackPath.from_dict(stack[0])


@pytest.mark.parametrize("fbb, temp", POINTS)
def test_ngspice_runs_the_stack_path(tmp_path, cases, path, fbb, temp):
    print(f"[test] stack path: {CELL} {WELL}-well state {STATE} at {fbb} V and {temp:g} C in ngspice, "
          f"both well orientations")
    values = path.at(temp)
    deck = spice.render((cases / "stack_path.sp").read_text(), temp=temp, fbb=fbb,
                        **{name: repr(value) for name, value in values.items()})
    output = spice.run_ngspice(deck, tmp_path, name="stack")
    records = spice.parse_records(output)
    assert len(records) == 1 and records[0]["kind"] == "stack"
    measured = records[0]["values"]

    # the same node and junction current from the element's own solution
    node = float(path.node(np.array([fbb]), temp)[0])
    current = float(path.current(np.array([fbb]), temp)[0])
    print(f"[test]   own u {node:.6f} V, I {current:.6g} A; ngspice n-well u "
          f"{measured['u_n']:.6f} V, I {measured['i_n']:.6g} A; p-well u "
          f"{measured['u_p']:.6f} V, I {measured['i_p']:.6g} A")
    for well in ("n", "p"):
        assert measured[f"u_{well}"] == pytest.approx(node, abs=1e-6)
        assert measured[f"i_{well}"] == pytest.approx(current, rel=1e-4)
