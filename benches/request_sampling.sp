Gersc phase generator: request sampling around the rising clock edge

* SUPPLIES, ramped from zero
vpg vin_pg 0 pwl(0 0 1u {vdd})
vps vin_ps 0 pwl(0 0 1u {vdd})

* BIAS AND THE COMPARATOR'S LOAD ON IT
xbias vin_ps 0 pbias ncas bias_gen
xcomparator_load vin_ps 0 vref_load fb_load pbias ncas comp_load comparator
vref_load vref_load 0 0.6
vfb_load fb_load 0 0.61

* CLOCK, rising edges from 0.1 us, as in the converter benches
vclk clk_src 0 pulse(0 {vdd} 100n 2n 2n 248n 500n)
rclk clk_src clk 1k
xwire_clk clk 0 cparasitic c=10f

* CALLS
* Every 1.5 us from 10 us, COMP rises 20, 5, 2, 1, 0.5, 0, -0.5 and -2 ns before the middle of a
* rising clock edge at the sources, and stays high for 0.9 us, which holds one more rising edge. At
* slow the timer's bias is still settling at 8 us, and phase 1 is then 5 ns shorter.
vcomp comp_src 0 pwl(
+ 0 0 1.00800e-05 0 1.00820e-05 {vdd} 1.09800e-05 {vdd} 1.09820e-05 0 1.15950e-05 0 1.15970e-05 {vdd}
+ 1.24950e-05 {vdd} 1.24970e-05 0 1.30980e-05 0 1.31000e-05 {vdd} 1.39980e-05 {vdd} 1.40000e-05 0
+ 1.45990e-05 0 1.46010e-05 {vdd} 1.54990e-05 {vdd} 1.55010e-05 0 1.60995e-05 0 1.61015e-05 {vdd}
+ 1.69995e-05 {vdd} 1.70015e-05 0 1.76000e-05 0 1.76020e-05 {vdd} 1.85000e-05 {vdd} 1.85020e-05 0
+ 1.91005e-05 0 1.91025e-05 {vdd} 2.00005e-05 {vdd} 2.00025e-05 0 2.06020e-05 0 2.06040e-05 {vdd}
+ 2.15020e-05 {vdd} 2.15040e-05 0)
rcomp comp_src comp 1k
xwire_comp comp 0 cparasitic c=5f

xdut vin_pg 0 clk comp pbias g1b g2 g3 g4 phase_gen

xwire_g1b g1b 0 cparasitic c=12f
xwire_g2 g2 0 cparasitic c=12f
xwire_g3 g3 0 cparasitic c=12f
xwire_g4 g4 0 cparasitic c=12f
xpower vin_ps 0 vout g1b g2 g3 g4 power_stage
xcout vout 0 cap_cmim w=816e-6 l=816e-6 m=1
iload vout 0 10u
.ic v(vout)=1.2

.save v(clk) v(comp) v(g2) v(g1b)

.control
tran 0.2n 22.2u 0 2n
set wr_singlescale
set wr_vecnames
option numdgt=15
wrdata sampling.dat v(clk) v(comp) v(g2) v(g1b)
rusage time
.endc
.end
