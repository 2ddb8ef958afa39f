* Loads on CLK of the whole circuit's bench, for the model's clocked transient

* This file follows the core's fixture, so that the core draws the same mismatch as in the
* parameter deck. The routed encoder's clock root and the stage after it follow this file.

* the bench's ten input flip-flops, data held low
XFRST clk 0 0 0 vbench vbench ff_q_0 sky130_fd_sc_hd__dfxtp_1
XFRTC clk 0 0 0 vbench vbench ff_q_1 sky130_fd_sc_hd__dfxtp_1
XFC0 clk 0 0 0 vbench vbench ff_q_2 sky130_fd_sc_hd__dfxtp_1
XFC1 clk 0 0 0 vbench vbench ff_q_3 sky130_fd_sc_hd__dfxtp_1
XFC2 clk 0 0 0 vbench vbench ff_q_4 sky130_fd_sc_hd__dfxtp_1
XFC3 clk 0 0 0 vbench vbench ff_q_5 sky130_fd_sc_hd__dfxtp_1
XFC4 clk 0 0 0 vbench vbench ff_q_6 sky130_fd_sc_hd__dfxtp_1
XFC5 clk 0 0 0 vbench vbench ff_q_7 sky130_fd_sc_hd__dfxtp_1
XFC6 clk 0 0 0 vbench vbench ff_q_8 sky130_fd_sc_hd__dfxtp_1
XFC7 clk 0 0 0 vbench vbench ff_q_9 sky130_fd_sc_hd__dfxtp_1
