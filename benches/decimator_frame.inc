* Channel logic for the chain testbench: the frame timer and decimator store one frame after the settling clocks
* The channel starts from its operating point with the sensor current already
* flowing, so the Randles cell needs no settling and 12 clocks let the loop
* find its cycle.

* The frame's 256 clocks are set where build/channel_logic_256 is built.
.param settle_clocks=12

* clk timing as the chain drives it
.param decimator_first_edge=0.5u decimator_period=1u
.param decimator_release={decimator_first_edge + (settle_clocks - 0.5)*decimator_period}

* rst_n at core level
* rst_n starts high and then falls, because Icarus sees no edge on an input
* that is low from time 0. It rises half a clock before the first bit of the
* frame, so the timer's first frame of 256 clocks is the frame that we count,
* and the timer stores it on its last clock.
vdecimator_rst_n dec_rst_n 0 pwl(0 {vddd} 0.1u {vddd} 0.102u 0
+ {decimator_release} 0 {decimator_release + 2n} {vddd})

* bridges into the logic
* One threshold for both levels, so the bridge never passes an unknown state
* that Icarus would take as a second clock edge.
adecimator_in [clk dec_rst_n q] [dec_clk_d dec_rst_n_d dec_q_d]
+ decimator_core_in
.model decimator_core_in adc_bridge in_low={vddd/2} in_high={vddd/2}

* channel_logic in Icarus, built with FRAME_CLOCKS 256
* A missing build/channel_logic_256 hangs ngspice instead of stopping it with an error.
adecimator [dec_clk_d dec_rst_n_d dec_q_d]
+ [dec_code11_d dec_code10_d dec_code9_d dec_code8_d dec_code7_d dec_code6_d
+ dec_code5_d dec_code4_d dec_code3_d dec_code2_d dec_code1_d dec_code0_d dec_valid_d]
+ decimator_cosim
.model decimator_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/channel_logic_256"]

* code as a voltage
* Every bit reads 0 or 1 V, and dec_code holds the code in volts, or -1 until a
* frame has been stored.
adecimator_out [dec_code11_d dec_code10_d dec_code9_d dec_code8_d dec_code7_d dec_code6_d
+ dec_code5_d dec_code4_d dec_code3_d dec_code2_d dec_code1_d dec_code0_d dec_valid_d]
+ [dec_code11 dec_code10 dec_code9 dec_code8 dec_code7 dec_code6
+ dec_code5 dec_code4 dec_code3 dec_code2 dec_code1 dec_code0 dec_valid]
+ decimator_logic_out
.model decimator_logic_out dac_bridge out_low=0 out_high=1 out_undef=0.5

bdecimator_code dec_code 0 v = v(dec_valid) > 0.5 ?
+ 2048*v(dec_code11) + 1024*v(dec_code10) + 512*v(dec_code9) + 256*v(dec_code8)
+ + 128*v(dec_code7) + 64*v(dec_code6) + 32*v(dec_code5) + 16*v(dec_code4)
+ + 8*v(dec_code3) + 4*v(dec_code2) + 2*v(dec_code1) + v(dec_code0) : -1
