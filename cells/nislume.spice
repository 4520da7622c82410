.include tia.spice

* ANALOG CORE
.subckt nislume_analog inp inn outp outn ibias en up dn clamp ready
+ t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 avdd dvdd vss
Xbias ibias en vbp vbpc vocm vlo vhi ready pd avdd dvdd vss bias
Xcore inp inn outp outn outp outn d1p d1n tail vss tia_core
Xloads outp outn d1p d1n tail vcmfb vbp vbpc pd avdd vss tia_loads
Xcmfb outp outn vocm vcmfb vbp avdd vss cmfb
Xservo outp outn vctl vctl inp inn vres clamp vbp pd avdd dvdd vss servo
Xwindow vres vlo vhi up dn vbp pd avdd dvdd vss window
Xoffload inp inn t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 vbp pd avdd vss offload
Xroutes inp inn outp outn d1p d1n tail vcmfb vres clamp up dn vbp vbpc vocm vlo vhi ready pd vss
+ routes
.ends nislume_analog

* ROUTES BETWEEN BLOCKS
* Estimated loads of the wires that join the leaves, which the top level does not draw yet.
* inp and inn reach the same three blocks by routes of the same length, so their estimates are
* equal.
.subckt routes inp inn outp outn d1p d1n tail vcmfb vres clamp up dn vbp vbpc vocm vlo vhi ready
+ pd vss
Cwinp inp vss 50f        ; pins to the core (20f), the servo's sink (10f) and the offload array (20f)
Cwinn inn vss 50f        ; pins to the core, the sink's copy and the offload's dummies, as inp
Cwoutp outp vss 15f      ; core to the pins, the loads, cmfb and the servo
Cwoutn outn vss 15f
Cwd1p d1p vss 10f        ; core to the loads leaf
Cwd1n d1n vss 10f
Cwtail tail vss 10f
Cwvcmfb vcmfb vss 20f    ; cmfb output to the first-stage loads
Cwres vres vss 15f       ; sink source to the window's filter (5f in the servo, 10f to the window)
Cwclamp clamp vss 5f     ; clamp flag to the controller's input buffer
Cwup up vss 5f           ; comparator outputs to the controller's input buffers
Cwdn dn vss 5f
Cwvbp vbp vss 40f        ; reference lines that reach every block
Cwvbpc vbpc vss 40f
Cwvocm vocm vss 20f
Cwvlo vlo vss 20f
Cwvhi vhi vss 20f
Cwready ready vss 20f
Cwpd pd vss 50f
.ends routes

* WHOLE RECEIVER
.subckt nislume inp inn outp outn ibias en clk rst_n code3 code2 code1 code0 avdd dvdd vss
Xanalog inp inn outp outn ibias en up dn clamp ready
+ t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 avdd dvdd vss nislume_analog

* controller inputs
Xbuf_clk clk_b clk dvdd vss sg13g2_buf_1
Xbuf_rst rst_b rst_n dvdd vss sg13g2_buf_1
Xbuf_ready ready_b ready dvdd vss sg13g2_buf_1
Xbuf_up up_b up dvdd vss sg13g2_buf_1
Xbuf_dn dn_b dn dvdd vss sg13g2_buf_1
Xbuf_clamp clamp_b clamp dvdd vss sg13g2_buf_1
Ain [clk_b rst_b ready_b up_b dn_b clamp_b] [clk_d rst_d ready_d up_d dn_d clamp_d] to_logic

* controller
Actl [clk_d rst_d ready_d up_d dn_d clamp_d]
+ [code3_d code2_d code1_d code0_d l15_d l14_d l13_d l12_d l11_d l10_d l9_d l8_d l7_d l6_d l5_d
+ l4_d l3_d l2_d l1_d] offload_ctrl

* controller outputs
Aout [code3_d code2_d code1_d code0_d l1_d l2_d l3_d l4_d l5_d l6_d l7_d l8_d l9_d l10_d l11_d
+ l12_d l13_d l14_d l15_d] [code3_a code2_a code1_a code0_a l1_a l2_a l3_a l4_a l5_a l6_a l7_a l8_a
+ l9_a l10_a l11_a l12_a l13_a l14_a l15_a] from_logic
Xbuf_c3 code3 code3_a dvdd vss sg13g2_buf_1
Xbuf_c2 code2 code2_a dvdd vss sg13g2_buf_1
Xbuf_c1 code1 code1_a dvdd vss sg13g2_buf_1
Xbuf_c0 code0 code0_a dvdd vss sg13g2_buf_1
Xbuf_t1 t1 l1_a dvdd vss sg13g2_buf_1
Xbuf_t2 t2 l2_a dvdd vss sg13g2_buf_1
Xbuf_t3 t3 l3_a dvdd vss sg13g2_buf_1
Xbuf_t4 t4 l4_a dvdd vss sg13g2_buf_1
Xbuf_t5 t5 l5_a dvdd vss sg13g2_buf_1
Xbuf_t6 t6 l6_a dvdd vss sg13g2_buf_1
Xbuf_t7 t7 l7_a dvdd vss sg13g2_buf_1
Xbuf_t8 t8 l8_a dvdd vss sg13g2_buf_1
Xbuf_t9 t9 l9_a dvdd vss sg13g2_buf_1
Xbuf_t10 t10 l10_a dvdd vss sg13g2_buf_1
Xbuf_t11 t11 l11_a dvdd vss sg13g2_buf_1
Xbuf_t12 t12 l12_a dvdd vss sg13g2_buf_1
Xbuf_t13 t13 l13_a dvdd vss sg13g2_buf_1
Xbuf_t14 t14 l14_a dvdd vss sg13g2_buf_1
Xbuf_t15 t15 l15_a dvdd vss sg13g2_buf_1
.ends nislume

* LOGIC INTERFACE
* The bridges only translate levels at the controller's own pins. Every analog net is driven
* through a kit buffer on dvdd, so edges and drive are the kit's. The input bridge has one
* threshold because a pass through an unknown state is a second posedge in Verilog, which
* clocked the controller twice on every clock edge.
.model to_logic adc_bridge(in_low={0.5*vddd} in_high={0.5*vddd} rise_delay=1p fall_delay=1p)
.model from_logic dac_bridge(out_low=0 out_high={vddd} t_rise=50p t_fall=50p input_load=1f)
.model offload_ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/offload_ctrl.vvp"]
