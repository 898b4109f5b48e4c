Gersc whole converter with no load
.include $ROOT/spice/gersc.spice
.include $ROOT/benches/fixture.spi

.param iload=0
.param code=8
.param vstart=0

* Start just below the threshold, so the first burst comes at once and the run holds two whole periods.
.ic v(vout)=1.09 v(vpin)=1.09 v(xdut.xpower.ct)=1.09 v(xdut.xpower.cb)=0

.tran 5n 450u uic
.control
save v(vin) i(vin) v(xdut.g2)
run
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata noload.dat v(vin) i(vin) v(xdut.g2)
rusage time
.endc
.end
