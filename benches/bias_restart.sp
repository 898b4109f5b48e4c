* bias_gen restart after the master is held off at full VIN

.param tramp=100e-3
.param tkill={tramp + 300e-6}
.param thold=20e-6
.param trelease={tkill + thold}
.param tstop={trelease + 1.5e-3}
.csparam tramp={tramp}
.csparam tkill={tkill}
.csparam trelease={trelease}
.csparam tstop={tstop}

* SUPPLY
vgen vin 0 pwl(0 0 {tramp} {vdd})

xdut vin 0 pbias ncas bias_gen

* RAIL LOADS
* The comparator's tail and second-stage load on PBIAS, its cascode gates on NCAS.
xtail tail pbias vin vin sg13_hv_pmos w=8u l=4u ng=2
xtail_diode tail tail 0 0 sg13_hv_nmos w=4u l=4u ng=1
xload load pbias vin vin sg13_hv_pmos w=2u l=4u ng=1
xload_diode load load 0 0 sg13_hv_nmos w=1u l=4u ng=1
xcascode_a 0 ncas 0 0 sg13_hv_nmos w=4u l=2u ng=1
xcascode_b 0 ncas 0 0 sg13_hv_nmos w=4u l=2u ng=1
xwire_p pbias 0 cparasitic C=10f
xwire_n ncas 0 cparasitic C=10f

* MASTER KILL SWITCH
* Shorts NBIAS to ground for thold at full VIN, driven through 10 kohm with 100 ns edges.
vkill kill_src 0 pwl(0 0 {tkill} 0 {tkill + 100n} {vdd} {trelease} {vdd} {trelease + 100n} 0)
rkill kill_src kill 10k
xkill xdut.nbias kill 0 0 sg13_hv_nmos w=2u l=0.6u ng=1

.tran 1u {tstop} 0 10u

.control
save v(xdut.rsrc)
run

* MASTER CURRENT
* The voltage on the master's resistor is its current times R, so it is used as is.
let i_run = 0
let i_end = 0
let t_s = -1
let t_r = -1
let t_avg = tkill - 20e-6
meas tran i_run avg v(xdut.rsrc) from=$&t_avg to=$&tkill
let t_avg = tstop - 20e-6
meas tran i_end avg v(xdut.rsrc) from=$&t_avg to=$&tstop

* SLOW RAMP
if i_run > 0
  let err_s = abs(v(xdut.rsrc) / i_run - 1) * (time lt tkill)
  meas tran t_s when err_s=0.05 cross=last
end
if t_s > 0 & i_run > 10e-3
  let t_start = (t_s - tramp) * 1e6
  if t_start < 0
    let t_start = 0
  end
  echo "t_start_slow_ramp_us = $&t_start"
end

* RESTART
* Measured from the falling edge of the switch gate, against the value reached at the end.
if i_end > 0
  let err_r = abs(v(xdut.rsrc) / i_end - 1) * (time gt trelease)
  meas tran t_r when err_r=0.05 cross=last
end
if t_r > 0 & i_end > 0.95 * i_run
  let t_restart = (t_r - trelease) * 1e6
  echo "t_restart_us = $&t_restart"
end
rusage time
.endc

.end
