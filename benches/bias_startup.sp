* bias_gen start-up on a VIN ramp, loaded by stand-ins for the comparator and phase generator

.param settle=80e-6
.param tstop={ramp+settle}
.csparam ramp={ramp}
.csparam tstop={tstop}

* SUPPLIES
* The generator has its own source so that its current can be measured apart from the loads.
vgen vin 0 pwl(0 0 {ramp} {vdd})
vload vload 0 pwl(0 0 {ramp} {vdd})

xdut vin 0 pbias ncas bias_gen

* PBIAS CONSUMERS
* Tail of 4 IB into a diode, current read on vtail
xtail tail_d pbias vload vload sg13_hv_pmos w=4u l=4u ng=1
vtail tail_d tail_n 0
xtail_diode tail_n tail_n 0 0 sg13_hv_nmos w=4u l=4u ng=1

* 8 IB more whose drains swing rail to rail while VIN ramps
xswing swing_d pbias vload vload sg13_hv_pmos w=8u l=4u ng=1
xswing_n swing_d swing_g 0 0 sg13_hv_nmos w=4u l=0.6u ng=1
vclock clock 0 pulse(0 1 0 50n 50n 2.45u 5u)
bswing_g swing_g 0 v = v(clock) * v(vload) * (time < {ramp})
xswing_c swing_d 0 cparasitic C=20f

* NCAS CONSUMERS
* Two cascodes over mirror loads, each carrying 2 IB from the tail diode
xload1 cas1 tail_n 0 0 sg13_hv_nmos w=2u l=4u ng=1
xcas1 vload ncas cas1 0 sg13_hv_nmos w=2u l=4u ng=1
xload2 cas2 tail_n 0 0 sg13_hv_nmos w=2u l=4u ng=1
xcas2 vload ncas cas2 0 sg13_hv_nmos w=2u l=4u ng=1

* WIRE ESTIMATES
xwire_p pbias 0 cparasitic C=10f
xwire_n ncas 0 cparasitic C=10f

.tran 10n {tstop} 0 100n

.control
save i(vgen) i(vtail) v(ncas) v(cas1)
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
meas tran cas_end avg v(cas1) from=$&t_avg to=$&t_end

* SETTLING
if itail_end > 0 & ncas_end > 0
  let err_i = abs(i(vtail) / itail_end - 1)
  let err_n = abs(v(ncas) / ncas_end - 1)
  meas tran t_i when err_i=0.05 cross=last
  meas tran t_n when err_n=0.05 cross=last
end

* FIGURES
if t_i > 0 & t_n > 0
  let t_start = (max(t_i, t_n) - ramp) * 1e6
  if t_start < 0
    let t_start = 0
  end
  echo "t_start_us = $&t_start"
end
if itail_end > 0
  let ib_na = itail_end / 4 * 1e9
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
.endc

.end
