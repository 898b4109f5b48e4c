Gersc whole converter from a charged output, load iload
.include $ROOT/spice/gersc.spice
.include $ROOT/benches/fixture.spi

.param iload=10u
.param code=8
.param vstart=1
.param tstop={52u + 24u*(1u/iload)}

.ic v(xdut.pbias)={vdd-0.72} v(xdut.ncas)=0.78 v(xdut.fb)=0.6 v(vout)=1.1 v(vpin)=1.1 v(xdut.xpower.ct)=1.1 v(xdut.xpower.cb)=0

.tran 5n {tstop}
.control
save v(vout) i(vpin) v(vin) i(vin) v(xdut.xpower.ct) v(xdut.xpower.cb) v(xdut.g2) v(xdut.comp)
run
set wr_singlescale
set wr_vecnames
option numdgt=15
wrdata converter.dat v(vout) i(vpin) v(vin) i(vin) v(xdut.xpower.ct) v(xdut.xpower.cb) v(xdut.g2) v(xdut.comp)
rusage time
.endc
.end
