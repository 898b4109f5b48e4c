Gersc whole converter from a charged output, load iload
.include $ROOT/spice/gersc.spice

.param iload=10u
.param code=8
.param tstop={70u + 30u*(1u/iload)}
.csparam tstop={tstop}

* SUPPLY
vin vin 0 {vdd}

* CLOCK, 2 MHZ THROUGH 1 KOHM
vclk clks 0 pulse(0 {vdd} 100n 2n 2n 248n 500n)
rclk clks clk 1k

* REFERENCE THROUGH 10 KOHM
vref refs 0 0.6
rref refs vref 10k

* TRIM CODE THROUGH 10 KOHM
vt0 t0s 0 {vdd*(code-2*floor(code/2))}
vt1 t1s 0 {vdd*(floor(code/2)-2*floor(code/4))}
vt2 t2s 0 {vdd*(floor(code/4)-2*floor(code/8))}
vt3 t3s 0 {vdd*floor(code/8)}
rt0 t0s trim0 10k
rt1 t1s trim1 10k
rt2 t2s trim2 10k
rt3 t3s trim3 10k

xdut vin 0 vpin clk vref trim0 trim1 trim2 trim3 gersc

* LOAD: 1 NF OF CAP_CMIM AND A SINK THAT HOLDS ABOVE 0.2 V
vpin vpin vout 0
xdecap vout 0 cap_cmim w=816.5e-6 l=816.5e-6
* The sink holds iload above 0.2 V and falls linearly below it, so start-up never drives VOUT negative.
bload vout 0 i={iload}*min(1, max(v(vout), 0)/0.2)

.ic v(vout)=1.1 v(vpin)=1.1 v(xdut.xpower.ct)=1.1 v(xdut.xpower.cb)=0

.tran 2n {tstop}
.control
save v(vout) i(vpin) v(vin) i(vin) v(xdut.xpower.ct) v(xdut.xpower.cb) v(xdut.g2) v(xdut.comp) v(clk)
run
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata converter.dat v(vout) i(vpin) v(vin) i(vin) v(xdut.xpower.ct) v(xdut.xpower.cb) v(xdut.g2) v(xdut.comp) v(clk)
.endc
.end
