# Deck rendering and ngspice runs
import pytest

from gatebiasnet import spice

BAD_DECK = """* Diode with a model that does not exist
v1 a 0 1
d1 a 0 nosuchmodel
.op
.end
"""


def test_render_fills_every_placeholder():
    print("[test] spice: placeholders are filled")
    assert spice.render("* {cell} at {temp} C", cell="buf_8", temp=25) == "* buf_8 at 25 C"


def test_render_names_the_missing_placeholder():
    print("[test] spice: a placeholder without a value is named")
    with pytest.raises(spice.DeckError, match=r"without a value: temp$"):
        spice.render("* {cell} at {temp} C", cell="buf_8")


def test_templates_exist():
    print("[test] spice: every deck template is in decks/")
    for name in ("wells.sp", "bias.inc", "dc_point.ctl", "cap_point.ctl", "ac_point.ctl"):
        assert spice.PLACEHOLDER.findall(spice.template(name)), name
    with pytest.raises(spice.DeckError, match="missing"):
        spice.template("nosuch.sp")


@pytest.mark.parametrize("deck", ["v1 a 0 1\n.op\n.end\n", "", "\n\n.end\n"])
def test_deck_without_title_is_refused(tmp_path, deck):
    print(f"[test] spice: deck {deck[:10]!r} has no title line")
    with pytest.raises(spice.DeckError, match="title line"):
        spice.run_ngspice(deck, tmp_path)
    assert not (tmp_path / "run.sp").exists()


def test_deck_with_an_error_fails(tmp_path):
    print("[test] spice: an unknown diode model stops the run")
    with pytest.raises(spice.SimulationError) as caught:
        spice.run_ngspice(BAD_DECK, tmp_path, name="bad")
    print(f"[test]   {str(caught.value).splitlines()[0]}")
    assert (tmp_path / "bad.log").is_file()


@pytest.mark.parametrize("value", ["abc", "nan", "inf"])
def test_garbled_value_is_refused(value):
    print(f"[test] spice: a printed value {value!r} is refused")
    output = f"@dc 0 0.55 0.55\ni_vpb = {value}\ni_vnb = 1e-06\n"
    with pytest.raises(spice.SimulationError, match="value"):
        spice.parse_records(output)


def test_records_are_split(cases):
    print("[test] spice: records and their values are read")
    records = spice.parse_records((cases / "two_points.out").read_text())
    assert [(r["kind"], r["keys"]) for r in records] == [
        ("dc", ["0", "0.55", "0.55"]), ("cap", ["0", "n", "0.55", "0.55"])]
    assert records[0]["values"] == {"i_vpb": -3.524e-06, "i_vnb": 2.944e-06}


def test_value_printed_twice_in_one_record():
    print("[test] spice: one value printed twice under a record is refused")
    with pytest.raises(spice.SimulationError, match="twice"):
        spice.parse_records("@dc 0 0.5 0.5\ni_vpb = 1e-6\ni_vpb = 2e-6\n")


def test_session_deck_sets_leakage_options(kit):
    print("[test] spice: the session deck sets gmin, abstol and reltol")
    from gatebiasnet.wells import measure

    deck = measure.session_deck("buf_8", kit, 25.0, [measure.Point("dc", 0.1, 0.1)], ["0"],
                                kit.models_line(), "cell.spice", "bias.inc")
    options = [line for line in deck.splitlines() if line.startswith(".option")]
    assert options == [".option gmin=1e-15 abstol=1e-15 reltol=1e-5"]


@pytest.mark.parametrize("jobs", [[], [3], [3, 1, 2]])
def test_pool_map_keeps_order(jobs):
    print(f"[test] spice: pool of 4 over {jobs}")
    assert spice.pool_map(lambda value: value * 10, jobs, workers=4) == [value * 10 for value in jobs]
