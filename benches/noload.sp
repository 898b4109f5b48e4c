Gersc whole converter with no load
.include $ROOT/spice/gersc.spice
.include $ROOT/benches/fixture.spi

.param iload=0
.param code=8
.param vstart=1

* Start just below the threshold, so the first burst comes at once and the run holds two whole periods.
* The rails of the bias generator start near their levels, so the operating point is the running one.
.ic v(xdut.pbias)={vdd-0.72} v(xdut.ncas)=0.78 v(xdut.fb)=0.595 v(vout)=1.09 v(vpin)=1.09 v(xdut.xpower.ct)=1.09 v(xdut.xpower.cb)=0

* Steps may grow to 50 ns between the clock edges: at tt this moved the idle current by 0.02% and
* left the burst period as it was, against 5 ns, in 31% less time.
.tran 5n 450u 0 50n
.control
save v(vin) i(vin) v(xdut.g2)
run
set wr_singlescale
set wr_vecnames
option numdgt=15
wrdata noload.dat v(vin) i(vin) v(xdut.g2)
rusage time
.endc
.end
