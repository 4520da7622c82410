* RECEIVER MODEL WITH ITS CONTROLLER
* The deck that includes this defines three models: nislume_card (the analog model's parameters),
* model_controller (d_cosim on the controller's vvp build) and the bridges model_to_logic and
* model_from_logic, because the build path and the corner's levels belong to the deck.
* The deck drives ready, because the model has no en of its own. The analog part keeps running
* while ready is low.
.subckt nislume_behaviour inp outp outn clk rst_n ready code3 code2 code1 code0 up dn clamp
+ l1 l2 l3 l4 l5 l6 l7 l8 l9 l10 l11 l12 l13 l14 l15
Nanalog inp outp outn up dn clamp l1 l2 l3 l4 l5 l6 l7 l8 l9 l10 l11 l12 l13 l14 l15 nislume_card

* controller
Ain [clk rst_n ready up dn clamp] [clk_d rst_d ready_d up_d dn_d clamp_d] model_to_logic
Actl [clk_d rst_d ready_d up_d dn_d clamp_d]
+ [code3_d code2_d code1_d code0_d l15_d l14_d l13_d l12_d l11_d l10_d l9_d l8_d l7_d l6_d l5_d
+ l4_d l3_d l2_d l1_d] model_controller
Aout [code3_d code2_d code1_d code0_d l1_d l2_d l3_d l4_d l5_d l6_d l7_d l8_d l9_d l10_d l11_d
+ l12_d l13_d l14_d l15_d] [code3 code2 code1 code0 l1 l2 l3 l4 l5 l6 l7 l8 l9 l10 l11 l12 l13
+ l14 l15] model_from_logic
.ends nislume_behaviour
