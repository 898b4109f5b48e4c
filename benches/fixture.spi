* Gersc converter fixture: supply, clock, reference, trim code and the front end's load

* SUPPLY
vin vin 0 pwl(0 {vdd*vstart} 1u {vdd})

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

* LOAD, 1 NF OF CAP_CMIM AND THE SINK
* The sink holds iload above 0.2 V and falls linearly below it, so start-up never drives VOUT negative.
vpin vpin vout 0
xdecap vout 0 cap_cmim w=816.5e-6 l=816.5e-6
bload vout 0 i={iload}*min(1, max(v(vout), 0)/0.2)
