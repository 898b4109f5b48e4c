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
* Every 2 us from 10 us, COMP rises 20, 5, 2, 1, 0.5, 0, -0.5 and -2 ns before the middle of a rising
* clock edge at the sources, and stays high for 0.9 us, which holds one more rising edge.
vcomp comp_src 0 pwl(
+ 0 0 1.00800e-05 0 1.00820e-05 {vdd} 1.09800e-05 {vdd} 1.09820e-05 0 1.20950e-05 0 1.20970e-05 {vdd}
+ 1.29950e-05 {vdd} 1.29970e-05 0 1.40980e-05 0 1.41000e-05 {vdd} 1.49980e-05 {vdd} 1.50000e-05 0
+ 1.60990e-05 0 1.61010e-05 {vdd} 1.69990e-05 {vdd} 1.70010e-05 0 1.80995e-05 0 1.81015e-05 {vdd}
+ 1.89995e-05 {vdd} 1.90015e-05 0 2.01000e-05 0 2.01020e-05 {vdd} 2.10000e-05 {vdd} 2.10020e-05 0
+ 2.21005e-05 0 2.21025e-05 {vdd} 2.30005e-05 {vdd} 2.30025e-05 0 2.41020e-05 0 2.41040e-05 {vdd}
+ 2.50020e-05 {vdd} 2.50040e-05 0)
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
tran 0.2n 26.2u 0 2n
set wr_singlescale
set wr_vecnames
option numdgt=15
wrdata sampling.dat v(clk) v(comp) v(g2) v(g1b)
rusage time
.endc
.end
