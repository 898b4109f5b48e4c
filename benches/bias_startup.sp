* bias_gen start-up on a VIN ramp, loaded by the comparator and the phase generator

.param settle=80e-6
.param tstep={ramp+settle}
.param tstop={tstep+30e-6}
.csparam ramp={ramp}
.csparam tstep={tstep}
.csparam tstop={tstop}

* SUPPLIES
* The generator has its own source so that its current can be measured apart from the loads.
vgen vin 0 pwl(0 0 {ramp} {vdd})
vload vload 0 pwl(0 0 {ramp} {vdd})

xdut vin 0 pbias ncas bias_gen

* CONSUMERS
* The comparator and the phase generator load both rails, as in the converter.
vref_src vref_src 0 0.6
rref vref_src vref 10k
vfb fb 0 pwl(0 0 {ramp} 0.59)
xcomparator vload 0 vref fb pbias ncas comp comparator
vclk clk_src 0 0
rclk clk_src clk 1k
xphase vload 0 clk comp pbias g1b g2 g3 g4 phase_gen
xpower vload 0 vout g1b g2 g3 g4 power_stage
cout vout 0 1n

* TAIL PROBE
* A copy of the comparator's 8 IB tail into a diode, so its current can be read on vtail.
xtail tail_d pbias vload vload sg13_hv_pmos w=8u l=4u ng=2
vtail tail_d tail_n 0
xtail_diode tail_n tail_n 0 0 sg13_hv_nmos w=4u l=4u ng=1

* LOOP STEP
* Once the start-up figures are taken, a 1:100 PMOS mirror starts to source a few nA into the master's resistor.
* Its reference is about 240 nA through 10 Mohm of rhigh, switched on by a 100 ns step at the far end.
vinj_ref inj_ref 0 pwl(0 0 {ramp} {vdd} {tstep} {vdd} {tstep + 100n} 0)
xinj_res inj_gate inj_ref 0 rhigh w=0.5u l=3676u m=1 b=0
xinj_diode inj_gate inj_gate vload vload sg13_hv_pmos w=10u l=1u ng=1
xinj inj inj_gate vload vload sg13_hv_pmos w=0.5u l=5u ng=1
vinj inj xdut.rsrc 0

* WIRE ESTIMATES
xwire_p pbias 0 cparasitic C=10f
xwire_n ncas 0 cparasitic C=10f

.tran 10n {tstop} 0 100n

.control
save i(vgen) i(vtail) v(ncas) v(xcomparator.d1) v(xdut.nbias) i(vinj)
run

* FINAL VALUES
* Sentinels first, because a failed meas keeps the old value of its vector.
let itail_end = 0
let ncas_end = 0
let ignd_end = 1
let cas_end = 0
let t_i = -1
let t_n = -1
let t_end = tstep
let t_avg = tstep - 2e-6
meas tran itail_end avg i(vtail) from=$&t_avg to=$&t_end
meas tran ncas_end avg v(ncas) from=$&t_avg to=$&t_end
meas tran ignd_end avg i(vgen) from=$&t_avg to=$&t_end
meas tran cas_end avg v(xcomparator.d1) from=$&t_avg to=$&t_end

* SETTLING
if itail_end > 0 & ncas_end > 0
  let err_i = abs(i(vtail) / itail_end - 1) * (time lt tstep)
  let err_n = abs(v(ncas) / ncas_end - 1) * (time lt tstep)
  meas tran t_i when err_i=0.05 cross=last
  meas tran t_n when err_n=0.05 cross=last
end

* FIGURES
* A generator that never started settles too, at zero, so it gets no start-up time.
if t_i > 0 & t_n > 0 & itail_end > 40n
  let t_start = (max(t_i, t_n) - ramp) * 1e6
  if t_start < 0
    let t_start = 0
  end
  echo "t_start_us = $&t_start"
end
if itail_end > 0
  let ib_na = itail_end / 8 * 1e9
  echo "ib_na = $&ib_na"
end
if ncas_end > 0
  echo "ncas_v = $&ncas_end"
end
if ignd_end < 1
  let iq_na = -ignd_end * 1e9
  echo "iq_na = $&iq_na"
end
if cas_end > 0
  let floor_mv = cas_end * 1e3
  echo "floor_mv = $&floor_mv"
end

* LOOP STEP RESPONSE
* NBIAS carries the master's state. The step is taken from just before the edge to the end of the run.
let nb_before = 0
let nb_after = 0
let inj_after = 0
let t_settle = -1
let t_avg = tstop - 2e-6
meas tran nb_before find v(xdut.nbias) at=$&tstep
meas tran nb_after avg v(xdut.nbias) from=$&t_avg to=$&tstop
meas tran inj_after avg i(vinj) from=$&t_avg to=$&tstop
let nb_step = nb_after - nb_before
if abs(nb_step) > 1e-4
  let beyond = (v(xdut.nbias) - nb_after) / nb_step * (time gt tstep)
  let overshoot = max(0, maximum(beyond)) * 100
  let err_step = abs(v(xdut.nbias) - nb_after) / abs(nb_step) * (time gt tstep)
  meas tran t_settle when err_step=0.05 cross=last
  echo "loop_overshoot_pct = $&overshoot"
  if t_settle > 0
    let settle_us = (t_settle - tstep) * 1e6
    echo "loop_settle_us = $&settle_us"
  end
  let step_mv = nb_step * 1e3
  let inj_na = inj_after * 1e9
  echo "loop_step_mv = $&step_mv"
  echo "loop_inject_na = $&inj_na"
end
rusage time
.endc

.end
