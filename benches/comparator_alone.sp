Comparator release and trip with the bias generator, the trim divider and the latch's input devices
.include $ROOT/benches/release_steps.spi

* LATCH INPUT LOAD
* The input devices of the phase generator's request latch, joined as they are while CLK is low.
xlatch_p latch comp vin vin sg13_hv_pmos w=0.3u l=0.5u
xlatch_n latch comp 0 0 sg13_hv_nmos w=0.3u l=0.6u
.end
