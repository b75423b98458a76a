* core clock of the whole-channel and core decks, 1 MHz, rising edges
* centred at 0.5 us and every 1 us after. Its 5 ns edges save a quarter of
* the CPU time against 2 ns; the clock generator and comparator benches keep
* 2 ns edges of their own.
vclk clk_src 0 pulse(0 {vddd} 0.4975u 5n 5n 495n 1u)
rclk clk_src clk 50
