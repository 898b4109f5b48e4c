Comparator release and trip with the bias generator, the trim divider and the phase generator's latch input
.include $ROOT/benches/release_steps.spi

* LATCH INPUT LOAD
* CLK is held low, so the request latch stays transparent and no burst starts.
xphase vin 0 clk comp pbias g1b g2 g3 g4 phase_gen
rclk clk 0 1k
.end
