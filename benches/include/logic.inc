* CLOCK AND RESET
* 1 MHz from the bench with 5 ns edges through 200 Ohm, reset released at 1 us
Vclock clock_source 0 pulse(0 {vddd} 0.5u 5n 5n 495n 1u)
Rclock clock_source clk 200
Vreset reset_source 0 pwl(0 0 1u 0 1.005u {vddd})
Rreset reset_source rst_n 200

* code pins, each into one kit buffer
Xcode3 code3_load code3 dvdd 0 sg13g2_buf_1
Xcode2 code2_load code2 dvdd 0 sg13g2_buf_1
Xcode1 code1_load code1 dvdd 0 sg13g2_buf_1
Xcode0 code0_load code0 dvdd 0 sg13g2_buf_1
