* Cell under test on its own supply, well and input sources
* Each well source holds that well's FBB, so the forward current is -i(source) on both wells.
vpwr VPWR 0 {vdd}
vgnd VGND 0 0
vnw VPWR VPB pwl(0 0 1 0)
vpw VNB VGND pwl(0 0 1 0)
{input_sources}
xdut {ports} {cell}
