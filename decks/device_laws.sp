* Junction, depletion charge and GIDL of {device}
{models}
.option gmin=1e-15 abstol=1e-15 reltol=1e-5

* Junction testbench: source and bulk at 0, gate held at the far end of the drain sweep, so
* that the channel stays off and the source junction sits at zero bias.
vdj dj 0 dc 0
vgj gj 0 dc {gate_off}
{junction_devices}

* GIDL testbench: drain tied to source, gate and bulk swept away from them. With the gate at
* the source's rail, the source junction would be forward biased by vdg - vdb.
vgg gg 0 dc 0
vbg bg 0 dc 0
{gidl_devices}

* GIDL with the gate at the source's rail, and the same with drain and source swapped
vdr dr 0 dc 0
vsr sr 0 dc 0
{rail_devices}

.control
set numdgt=12
* keep every table on one page and in one piece
set width=400
set height=100000

* The loop variable is not named temp, because `option temp=$temp` is refused as a bad type.
* sweep the junction over its full range, then finely across zero
foreach celsius {junction_temps}
option temp=$celsius
save {junction_saves}
dc vdj {coarse_sweep}
{coarse_prints}
destroy all
save {junction_saves}
dc vdj {fine_sweep}
{fine_prints}
destroy all
end

* sweep GIDL over drain-to-gate and drain-to-bulk voltage
foreach celsius {gidl_temps}
option temp=$celsius
save {gidl_saves}
dc vgg {gidl_sweep} vbg {gidl_sweep}
{gidl_prints}
destroy all
save {rail_saves}
dc vsr {rail_sweep} vdr {rail_sweep}
{rail_prints}
destroy all
end
.endc
.end
