* HELD OFFLOAD CODE
* The first {code} lines are driven high through kit buffers on dvdd, as the controller would.
Vline1 line1 0 {code >= 1 ? vddd : 0}
Vline2 line2 0 {code >= 2 ? vddd : 0}
Vline3 line3 0 {code >= 3 ? vddd : 0}
Vline4 line4 0 {code >= 4 ? vddd : 0}
Vline5 line5 0 {code >= 5 ? vddd : 0}
Vline6 line6 0 {code >= 6 ? vddd : 0}
Vline7 line7 0 {code >= 7 ? vddd : 0}
Vline8 line8 0 {code >= 8 ? vddd : 0}
Vline9 line9 0 {code >= 9 ? vddd : 0}
Vline10 line10 0 {code >= 10 ? vddd : 0}
Vline11 line11 0 {code >= 11 ? vddd : 0}
Vline12 line12 0 {code >= 12 ? vddd : 0}
Vline13 line13 0 {code >= 13 ? vddd : 0}
Vline14 line14 0 {code >= 14 ? vddd : 0}
Vline15 line15 0 {code >= 15 ? vddd : 0}
Xline1 t1 line1 dvdd 0 sg13g2_buf_1
Xline2 t2 line2 dvdd 0 sg13g2_buf_1
Xline3 t3 line3 dvdd 0 sg13g2_buf_1
Xline4 t4 line4 dvdd 0 sg13g2_buf_1
Xline5 t5 line5 dvdd 0 sg13g2_buf_1
Xline6 t6 line6 dvdd 0 sg13g2_buf_1
Xline7 t7 line7 dvdd 0 sg13g2_buf_1
Xline8 t8 line8 dvdd 0 sg13g2_buf_1
Xline9 t9 line9 dvdd 0 sg13g2_buf_1
Xline10 t10 line10 dvdd 0 sg13g2_buf_1
Xline11 t11 line11 dvdd 0 sg13g2_buf_1
Xline12 t12 line12 dvdd 0 sg13g2_buf_1
Xline13 t13 line13 dvdd 0 sg13g2_buf_1
Xline14 t14 line14 dvdd 0 sg13g2_buf_1
Xline15 t15 line15 dvdd 0 sg13g2_buf_1

* controller inputs, loaded as in the whole receiver
Xload_up up_load up dvdd 0 sg13g2_buf_1
Xload_dn dn_load dn dvdd 0 sg13g2_buf_1
Xload_clamp clamp_load clamp dvdd 0 sg13g2_buf_1
Xload_ready ready_load ready dvdd 0 sg13g2_buf_1
