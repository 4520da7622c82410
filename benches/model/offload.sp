model parameters of the offload units
* Two copies of the block share the bias: one with every line on, one with every line off, so
* the leakage of the off units is taken out of the mean unit current.
.param v_common=0.7
.include benches/model/bias.inc

* INPUT NODES
Vonp onp 0 {v_common}
Vonn onn 0 {v_common}
Voffp offp 0 {v_common}
Voffn offn 0 {v_common}

* LINES
Xline lines high dvdd 0 sg13g2_buf_1
Vhigh high 0 {vddd}

* DEVICES UNDER TEST
Xon onp onn lines lines lines lines lines lines lines lines lines lines lines lines lines lines lines
+ vbp pd avdd 0 offload
Xoff offp offn 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vbp pd avdd 0 offload

* KLU, as in the receiver deck
.option klu

.control
set num_threads=1
op
let i_unit = (i(voffp) - i(vonp)) / 15
echo "i_unit = $&i_unit"
.endc
.end
