import pytest

from measure import MeasurementError
from measure.netlist import THICK, THIN, flatten, read_subcircuits


DRIVER = """
.subckt drv in en idrv out vdd vss
XM1 out in vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=240 nf=24
XM2 idrv idrv vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=8 nf=2
XM3 out idrv vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=720 nf=180
XM4 idrv en vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1
XM5 idrv en vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=1 W=2 nf=1
XC1 in vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30
.ends
"""


def test_flatten_reads_the_thin_pfets_by_their_oxide():
    devices = {device.path: device for device in flatten(read_subcircuits([DRIVER]), "xdut", ["a", "b", "c", "d", "vdd", "0"], "drv")}
    assert sorted(devices) == ["xdut.xm1", "xdut.xm2", "xdut.xm3", "xdut.xm4", "xdut.xm5"]
    assert [devices[path].model in THIN for path in sorted(devices)] == [True, True, True, True, False]
    assert devices["xdut.xm5"].model in THICK
    source = devices["xdut.xm3"]
    assert (source.drain, source.gate, source.source) == ("d", "c", "vdd")


def test_flatten_refuses_a_mos_of_unknown_oxide():
    text = DRIVER.replace("sky130_fd_pr__pfet_01v8 ", "sky130_fd_pr__nfet_03v3_nvt ")
    with pytest.raises(MeasurementError, match="nfet_03v3_nvt, a MOS of neither known oxide"):
        flatten(read_subcircuits([text]), "xdut", ["a", "b", "c", "d", "vdd", "0"], "drv")
