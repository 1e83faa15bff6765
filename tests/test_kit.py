# Kit lookup
import pytest

from gatebiasnet.kit import KitError, get_kit


def test_unknown_kit():
    print("[test] kit: nokit is refused")
    with pytest.raises(KitError, match="unknown kit 'nokit'"):
        get_kit("nokit")


def test_buf_8_ports_and_inputs(kit):
    print("[test] kit: buf_8 ports and inputs")
    assert kit.full_name("buf_8") == "sky130_fd_sc_hd__buf_8"
    assert kit.ports("buf_8") == ["A", "VGND", "VNB", "VPB", "VPWR", "X"]
    assert kit.inputs("buf_8") == ["A"]
    assert kit.pins("buf_8") == {"A": "input", "X": "output"}


def test_missing_pdk_root(monkeypatch):
    print("[test] kit: the kit cannot be found without PDK_ROOT")
    monkeypatch.delenv("PDK_ROOT", raising=False)
    kit = get_kit()
    with pytest.raises(KitError, match="PDK_ROOT is not set"):
        kit.netlist
    with pytest.raises(KitError, match="PDK_ROOT is not set"):
        kit.ports("buf_8")


def test_wrong_pdk_root(monkeypatch, tmp_path):
    print("[test] kit: an empty PDK_ROOT is refused")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(KitError, match="does not exist"):
        get_kit().models
