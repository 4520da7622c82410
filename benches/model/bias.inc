* SUPPLIES AND BIAS
* The bias block itself, fed from the receiver benches' reference sink, so the references and
* their offsets are those of the receiver.
Vavdd avdd 0 {vdd}
Vdvdd dvdd 0 {vddd}
.include benches/include/reference.inc
.include benches/include/enable.inc
Xbias ibias en vbp vbpc vocm vlo vhi ready pd avdd dvdd 0 bias
Xload_ready ready_load ready dvdd 0 sg13g2_buf_1
