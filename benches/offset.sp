nislume differential output offset with 5 uA of ambient
.include cells/nislume.spice
.include benches/include/supplies.inc
.include benches/include/frontend.inc
.include benches/include/logic.inc

Iambient vpd inp pwl(0 0 1u 0 1.1u 5u)

Xrx inp inn outp outn ibias clk rst_n code3 code2 code1 code0 avdd dvdd 0 nislume

.control
set num_threads=1
save v(outp) v(outn) v(code0) v(code1) v(code2) v(code3)
tran 5n 120u
let output = v(outp) - v(outn)
* code pins are rail to rail on dvdd, so 0.5 V is a safe threshold at every corner
let code = (v(code0) gt 0.5) + 2 * (v(code1) gt 0.5) + 4 * (v(code2) gt 0.5) + 8 * (v(code3) gt 0.5)
* the offset is averaged over the last 8 us, which must hold one code
meas tran code_at_window find code at=112u
meas tran code_at_end find code at=120u
meas tran output_v avg output from=112u to=120u
let vos_mv = abs(output_v) * 1000
let code_moves = abs(code_at_end - code_at_window)
echo "code_at_end = $&code_at_end"
echo "code_moves = $&code_moves"
echo "vos_mv = $&vos_mv"
.endc
.end
