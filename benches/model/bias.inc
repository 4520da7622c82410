* SUPPLIES AND BIAS
* The bias block itself, fed 10 uA from a bench source of 50 MOhm output resistance, so the
* references and their offsets are those of the receiver.
Vavdd avdd 0 {vdd}
Vdvdd dvdd 0 {vddd}
Iref ibias 0 10u
Rref ibias 0 50Meg
Xbias ibias vbp vbpc vocm vlo vhi ready avdd dvdd 0 bias
Xload_ready ready_load ready dvdd 0 sg13g2_buf_1
