tia second-stage transconductance
* A device probe, so this deck runs on the schematic only (signoff sim --schematic).
.include benches/include/tia_block.inc

.options reltol=1e-4 method=gear
.control
set num_threads=1
save @n.xdut.xcore.xm5p.nsg13_hv_nmos[gm] @n.xdut.xcore.xm5n.nsg13_hv_nmos[gm]
op
let gm5p = 1e3*@n.xdut.xcore.xm5p.nsg13_hv_nmos[gm]
let gm5n = 1e3*@n.xdut.xcore.xm5n.nsg13_hv_nmos[gm]
echo "gm5_ms = $&gm5p"
echo "gm5n_ms = $&gm5n"
.endc
.end
