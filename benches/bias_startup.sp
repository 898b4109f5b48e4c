* bias_gen start-up on a VIN ramp, loaded by the comparator and the phase generator

.param settle=80e-6
.param tstop={ramp+settle}
.csparam ramp={ramp}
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

* WIRE ESTIMATES
xwire_p pbias 0 cparasitic C=10f
xwire_n ncas 0 cparasitic C=10f

.tran 10n {tstop} 0 100n

.control
save i(vgen) i(vtail) v(ncas) v(xcomparator.d1)
run

* FINAL VALUES
* Sentinels first, because a failed meas keeps the old value of its vector.
let itail_end = 0
let ncas_end = 0
let ignd_end = 1
let cas_end = 0
let t_i = -1
let t_n = -1
let t_end = tstop
let t_avg = tstop - 2e-6
meas tran itail_end avg i(vtail) from=$&t_avg to=$&t_end
meas tran ncas_end avg v(ncas) from=$&t_avg to=$&t_end
meas tran ignd_end avg i(vgen) from=$&t_avg to=$&t_end
meas tran cas_end avg v(xcomparator.d1) from=$&t_avg to=$&t_end

* SETTLING
if itail_end > 0 & ncas_end > 0
  let err_i = abs(i(vtail) / itail_end - 1)
  let err_n = abs(v(ncas) / ncas_end - 1)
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
rusage time
.endc

.end
