# Test cases

These inputs belong to the tests of this project.

| file | contents | origin |
|---|---|---|
| `buf_8_state0.csv` | every fit and held-out point of buf_8 in state 0, with the junction sums of the fit points, as `gatebiasnet wells` measured them | `make_buf_8_state0.py`, run after `make` |
| `buf_8_state0.sweep.csv` | the AC sweeps of buf_8 in state 0 beside `buf_8_state0.csv`, thinned to one frequency per decade (1 Hz to 10 GHz at the fit points, 1.26 Hz to 1.26 GHz at the held-out points) to keep the file near 150 kB | `make_buf_8_state0.py`, run after `make` |
| `buf_8_state0.groups.csv` | the channel group table beside `buf_8_state0.csv`, with no rows, because buf_8 has no internal node | `make_buf_8_state0.py`, run after `make` |
| `nor3_4_dc.csv` | the DC points of nor3_4 in states 000 and 011 at equal bias on both wells, with the junction sums of the fit points, as `gatebiasnet wells` measured them | `make_nor3_4_dc.py`, run after `make` |
| `buf_8_wells.json` | a cell file with a missed n-well (1.54) and a passing p-well, for the pending check | fixed text |
| `pending_valid` | a list of unmet figures that the pending check accepts | fixed text |
| `two_points.out` | ngspice output of one DC and one charge-difference point | fixed text |
| `tree_small.json` | an island tree of four wires (met1 and met2) and three loads (buf_8, nor3_4 and inv_1) with the sky130hd layer and well values, which the tree tests read and then garble | fixed text |
| `island/tree01.json` to `island/tree29.json` | the fixed island tree set: 10, 30, 50, 170 and 200 loads behind 10 ohm, 1 kohm and 10 kohm at 0.25 and 0.5 V FBB and -40, 25, 85 and 125 C, each file with its seed and the `gatebiasnet tree` command that wrote it. tree15 to tree25 take buf_8 and inv_1 only, tree26 to tree28 take the stack states of nand2_1 and nor2_1 that have internal nodes with buf_8, at 85 and 125 C, and tree29 puts one nor3_4 in state 100 among 199 buf_8. The script writes a tree again only when every cell of its mix has both wells in `models/`, and keeps the committed file of any other (tree01 to tree06, tree10 to tree14 and tree29 need nor3_4's n-well, which is not in `models/`). A tree of such a mix with no committed file is written once with nor3_4's n-well taken from `nor3_4_nwell.json`, which only places its loads | `make_island_trees.py`, run with the venv's `gatebiasnet` on PATH from the project's root |
| `island_transistor/buf8_t25_f025.json` to `island_transistor/buf8_t125_f050.json` | the transistor-level island buf8 (10 loads of buf_8 in states 0 and 1 behind 1 kohm taps and 10 kohm) at 25, 85 and 125 C and 0.25 and 0.5 V FBB, all from seed 1. The islands mix and nor34 need nor3_4's n-well, which is not in `models/`, so the script skips them | `make_island_transistor.py`, run with the venv from the project's root |
| `nor3_4_nwell.json` | the n-well elements of nor3_4 in states 100 and 110, with their node blocks, from the `gatebiasnet fit` run whose n-well misses its bound at 0 C (status and held-out figures included), for the tests that need a two-node stack in the island: the -40 C DC start and the ten-nor3_4 island's internal charge | `make_nor3_4_nwell.py`, run after `gatebiasnet fit sky130_fd_sc_hd__nor3_4` |
