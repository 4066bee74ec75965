* cyclic_seq sequencer as RTL through d_cosim (Icarus), analog pins

.subckt seq CLK RST_N FH FL PO PS CODE9 CODE8 CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 VALID

* One input threshold at VDD/2: a band between two thresholds reads as unknown, and a clock edge
* through it (1 to X to 0) is two negedge events in the RTL, which advanced the phase twice.
asense [CLK RST_N FH FL] [clk_d rst_n_d fh_d fl_d] seq_sense
.model seq_sense adc_bridge in_low=0.6 in_high=0.6 rise_delay=1e-12 fall_delay=1e-12

* One input vector and one output vector, in the port order of cyclic_seq.sv.
* Bridges and d_cosim default to 1 ns of delay, so every delay is set to 1 ps:
* the switch driver makes its own edges from CLK and expects levels only.
arun [clk_d rst_n_d fh_d fl_d]
+ [po_q ps_q code9_d code8_d code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d valid_d] seq_rtl
.model seq_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/cyclic_seq.vvp"] delay=1e-12

* Phase levels held by a low RST_N at the operating point too. d_cosim sets every output to 0
* there and runs Icarus only from the first time step, so these gates give PS high and PO low
* from RST_N alone, as the sequencer's asynchronous reset does from the first picosecond on.
arstn rst_n_d rst_d seq_not
aps [ps_q rst_d] ps_d seq_or
apo [po_q rst_n_d] po_d seq_and
.model seq_not d_inverter rise_delay=1e-12 fall_delay=1e-12
.model seq_or d_or rise_delay=1e-12 fall_delay=1e-12
.model seq_and d_and rise_delay=1e-12 fall_delay=1e-12

* Outputs swing from 0 to the corner's supply
adrive [po_d ps_d code9_d code8_d code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d valid_d]
+ [PO PS CODE9 CODE8 CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 VALID] seq_drive
.model seq_drive dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p

.ends
