# One fit under two sets of numeric kernels
import json
import os
import subprocess
import sys

import numpy as np

from gatebiasnet.wells import compare, fit, measure
from gatebiasnet.wells.model import Element

FIT_ONE = """
import json, sys
from gatebiasnet.wells import fit, measure
rows = measure.read_rows(sys.argv[1])
element, _ = fit.fit_well(fit.well_data(rows, sys.argv[2], "0"), "buf_8 state 0")
print(json.dumps(element.to_dict()))
"""

# numpy's baseline kernels, an OpenBLAS core without FMA, and several BLAS threads
OTHER_KERNELS = {"NPY_DISABLE_CPU_FEATURES": "X86_V4 X86_V3", "OPENBLAS_CORETYPE": "Sandybridge",
                 "OPENBLAS_NUM_THREADS": "4"}


def fit_in(env, path, well):
    return subprocess.Popen([sys.executable, "-c", FIT_ONE, str(path), well], env=env,
                            stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)


def test_fit_is_the_same_under_other_kernels(cases):
    print("[test] kernels: buf_8 state 0 fitted under two sets of numeric kernels")
    path = cases / "buf_8_state0.csv"
    rows = measure.read_rows(path)
    plain = dict(os.environ, OPENBLAS_NUM_THREADS="1")
    other = dict(os.environ, **OTHER_KERNELS)
    runs = {(well, name): fit_in(env, path, well) for well in fit.WELLS
            for name, env in (("plain", plain), ("other", other))}
    elements = {}
    for key, run in runs.items():
        out, err = run.communicate(timeout=900)
        assert run.returncode == 0, err
        elements[key] = Element.from_dict(json.loads(out))

    for well in fit.WELLS:
        data = fit.well_data(rows, well, "0", purposes=compare.PURPOSES)
        changes = compare.differences(elements[(well, "plain")], elements[(well, "other")], data)
        assert list(changes) == ["current", "capacitance", "sweep"]
        for name, (ratio, labels) in changes.items():
            index = int(np.argmax(np.abs(ratio)))
            print(f"[test]   {well}-well {name}: largest change {ratio[index]:+.2e} of the "
                  f"allowance at {labels[index]}, {ratio.size} points")
            assert np.max(np.abs(ratio)) <= compare.LIMIT / 5
