# Swapped-wells pre-check
from gatebiasnet.wells import cells, measure, model

MARGIN = 2.0


def folder(cell):
    return cells.ROOT / "build" / "precheck" / cell


def compare(forward_n, forward_p):
    """Do two forward currents differ by more than twice the current allowance of the larger?"""
    larger = max(abs(forward_n), abs(forward_p))
    allowance = model.CURRENT_REL * larger + model.CURRENT_ABS
    difference = abs(abs(forward_n) - abs(forward_p))
    return difference, allowance, difference > MARGIN * allowance


def swapped_wells(cell, fbb, temp, run_folder, kit):
    """Run one DC point in every state with both wells at the same FBB and compare magnitudes."""
    point = measure.Point("dc", fbb, fbb, purpose="precheck")
    rows = measure.run_session(cell, temp, [point], run_folder, kit=kit)
    states = []
    for row in rows:
        forward_n = -row["i_vpb"]
        forward_p = row["i_vnb"]
        difference, allowance, distinct = compare(forward_n, forward_p)
        states.append({"state": row["state"], "n": forward_n, "p": forward_p,
                       "difference": difference, "allowance": allowance, "distinct": distinct})
    if not states:
        raise measure.MeasurementError(f"{cell}: the pre-check ran no state")
    return {"cell": kit.full_name(cell), "fbb": fbb, "temp": temp, "states": states,
            "distinct": all(state["distinct"] for state in states)}


def describe(result):
    lines = [f"swapped-wells pre-check, {result['cell']} at {result['fbb']} V FBB, "
             f"{result['temp']:g} C (needs a difference above {MARGIN:g} allowances in every state)"]
    for state in result["states"]:
        lines.append(f"  state {state['state']}: n-well {state['n']:.4g} A, p-well {state['p']:.4g} A, "
                     f"difference {state['difference']:.3g} A = "
                     f"{state['difference'] / state['allowance']:.2f} allowances "
                     f"({'distinct' if state['distinct'] else 'too close'})")
    lines.append("pre-check " + ("passes" if result["distinct"] else "refuses this point"))
    return "\n".join(lines)
