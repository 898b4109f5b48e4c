Gersc start-up from zero, bias generator included, 10 uA load
.include $ROOT/spice/gersc.spice
.include $ROOT/benches/fixture.spi

.param iload=10u
.param code=8
.param vstart=0

* Everything starts at zero, and VIN rises in 1 us.
.ic v(vout)=0 v(vpin)=0 v(xdut.xpower.ct)=0 v(xdut.xpower.cb)=0

.tran 5n 50u
.control
save v(vout) v(xdut.xpower.cb)
run
set wr_singlescale
set wr_vecnames
option numdgt=15
wrdata startup.dat v(vout) v(xdut.xpower.cb)
rusage time
.endc
.end
