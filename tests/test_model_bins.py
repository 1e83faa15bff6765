# Junction parameters from model bins
import pytest

from gatebiasnet.kit import KitError, read_junction, section_files, spice_number

HEADER = """* made-up device for the bin reader
.subckt testfet d g s b mult=1
.param l = 1 w = 1 ad = 0 as = 0 pd = 0 ps = 0
Mtestfet d g s b test_model l = {l} w = {w} ad = {ad} as = {as} pd = {pd} ps = {ps}
"""
NARROW = """.model test_model.1 pmos
+ level = 54 lmin = 1.5E-7 lmax = 1E-6 wmin = 4.2E-7
+ wmax = 1E-6 version = 4.5
+ njs = 1.25 jss = 2E-5 jsws = 8E-10
"""
WIDE = """.model test_model.2 pmos
+ level = 54 lmin = 1.5E-7 lmax = 1E-6 wmin = 1E-6
+ wmax = 5E-6 version = 4.5
* + njs = 9.9
+ njs = 1.35 jss = 3E-5 jsws = 9E-10 jswgs = 1E-12
"""
FOOTER = ".ends testfet\n"


def models(tmp_path, *bins):
    path = tmp_path / "models.spice"
    path.write_text(HEADER + "".join(bins) + FOOTER)
    return [path]


@pytest.mark.parametrize("order", ["narrow first", "wide first"])
def test_bin_by_size(tmp_path, order):
    print(f"[test] bins: each size takes its own bin's njs, {order}")
    bins = (NARROW, WIDE) if order == "narrow first" else (WIDE, NARROW)
    files = models(tmp_path, *bins)
    narrow = read_junction(files, "testfet", 6.5e-7, 1.5e-7)
    wide = read_junction(files, "testfet", 2e-6, 1.5e-7)
    print(f"[test]   {narrow}\n[test]   {wide}")
    assert (narrow.model, narrow.njs, narrow.jss, narrow.jsws) == ("test_model.1", 1.25, 2e-5, 8e-10)
    assert (wide.model, wide.njs, wide.jss, wide.jsws) == ("test_model.2", 1.35, 3e-5, 9e-10)
    assert not narrow.jswgs_set and wide.jswgs_set


@pytest.mark.parametrize("order", ["narrow first", "wide first"])
def test_bin_edge_belongs_above(tmp_path, order):
    print(f"[test] bins: W = 1 um sits on wmax of one bin and wmin of the next, {order}")
    bins = (NARROW, WIDE) if order == "narrow first" else (WIDE, NARROW)
    junction = read_junction(models(tmp_path, *bins), "testfet", 1e-6, 1.5e-7)
    assert (junction.model, junction.njs) == ("test_model.2", 1.35)


@pytest.mark.parametrize("order", ["narrow first", "wide first"])
def test_size_in_no_bin(tmp_path, order):
    print(f"[test] bins: a size outside every bin is refused, {order}")
    bins = (NARROW, WIDE) if order == "narrow first" else (WIDE, NARROW)
    files = models(tmp_path, *bins)
    for w, l in ((1e-5, 1.5e-7), (2e-6, 1e-6), (2e-6, 1e-7)):
        with pytest.raises(KitError, match="no bin of test_model in testfet holds") as caught:
            read_junction(files, "testfet", w, l)
        print(f"[test]   {caught.value}")


def test_overlapping_bins(tmp_path):
    print("[test] bins: two bins holding one size are refused")
    overlap = NARROW.replace("test_model.1", "test_model.3").replace("wmax = 1E-6", "wmax = 3E-6")
    with pytest.raises(KitError, match="both hold"):
        read_junction(models(tmp_path, WIDE, overlap), "testfet", 2e-6, 1.5e-7)


@pytest.mark.parametrize("njs", ["{0.1*w}", "'1.2*mult'", None])
def test_njs_must_be_a_number(tmp_path, njs):
    print(f"[test] bins: njs {njs} is refused")
    text = NARROW.replace("njs = 1.25", f"njs = {njs}" if njs else "")
    with pytest.raises(KitError, match="no numeric njs"):
        read_junction(models(tmp_path, text), "testfet", 6.5e-7, 1.5e-7)


def test_njd_apart_from_njs(tmp_path):
    print("[test] bins: a bin whose drain junctions follow another NJS is refused")
    text = NARROW.replace("njs = 1.25", "njs = 1.25 njd = 1.08")
    with pytest.raises(KitError, match="njd 1.08 apart from njs 1.25"):
        read_junction(models(tmp_path, text), "testfet", 6.5e-7, 1.5e-7)


def test_missing_device(tmp_path):
    print("[test] bins: a device that no model file defines is refused")
    with pytest.raises(KitError, match="no subcircuit otherfet"):
        read_junction(models(tmp_path, NARROW), "otherfet", 6.5e-7, 1.5e-7)


def test_section_files(tmp_path):
    print("[test] bins: a .lib section loads its includes, and a missing section is refused")
    files = models(tmp_path, NARROW)
    library = tmp_path / "all.lib.spice"
    library.write_text("* library\n.lib ff\n.include other.spice\n.endl ff\n"
                       ".lib tt\n.include models.spice\n.endl tt\n")
    assert section_files(library, "tt") == [files[0].resolve()]
    with pytest.raises(KitError, match="no section .lib ss"):
        section_files(library, "ss")


def test_spice_numbers():
    print("[test] bins: SPICE numbers with scale suffixes are exact")
    assert spice_number("1e+06u") * spice_number("1u") == spice_number("1e-6")
    assert spice_number("150000u") * spice_number("1e-6") == spice_number("1.5E-7")
    assert spice_number("2meg") == 2000000
    assert spice_number("{w}") is None and spice_number("6x5") is None


def test_kit_junctions(kit):
    print("[test] bins: the kit's buf_8 devices read njs 1.2556 (pfet_01v8_hvt), 1.2928 (nfet_01v8)")
    pfet = kit.junction("sky130_fd_pr__pfet_01v8_hvt", 1e-6, 1.5e-7)
    nfet = kit.junction("sky130_fd_pr__nfet_01v8", 6.5e-7, 1.5e-7)
    print(f"[test]   {pfet}\n[test]   {nfet}")
    assert (pfet.model, pfet.njs, pfet.jswgs_set) == ("phighvt_model.32", 1.2556, False)
    assert (nfet.model, nfet.njs, nfet.jswgs_set) == ("nshort_model.40", 1.2928, False)
