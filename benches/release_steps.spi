.param code=8
.param vlow=1.0818 vhigh=1.1091 vtrip=1.0909 t_up=8u

* BIAS
* The rails start near their running levels, so the generator starts without its start-up leg.
vsupply vin 0 {vdd}
xbias vin 0 pbias ncas bias_gen
.ic v(pbias)={vdd-0.72} v(ncas)=0.78

* REFERENCE
vref vref_src 0 0.6
rref vref_src vref 10k
cref vref 0 100f

* DIVIDER AT CODE 8
* VOUT steps FB from 10 mV below VREF to 5 mV above it, then back by 10 mV.
vout vout_src 0 pwl(0 {vlow} {t_up} {vlow} {t_up+2n} {vhigh} 12u {vhigh} 12.002u {vtrip} 16u {vtrip})
rout vout_src vout 100
vt0 t0s 0 {vdd*(code-2*floor(code/2))}
vt1 t1s 0 {vdd*(floor(code/2)-2*floor(code/4))}
vt2 t2s 0 {vdd*(floor(code/4)-2*floor(code/8))}
vt3 t3s 0 {vdd*floor(code/8)}
rt0 t0s trim0 10k
rt1 t1s trim1 10k
rt2 t2s trim2 10k
rt3 t3s trim3 10k
xdivider vin 0 vout trim0 trim1 trim2 trim3 fb divider

* DEVICE UNDER TEST
vcomp vin vin_comp 0
xdut vin_comp 0 vref fb pbias ncas comp comparator

.csparam vdd = {vdd}
.control
save v(comp) i(vcomp) v(fb) v(vref) v(vout)

* DIVIDER RATIO
* The string's own capacitance makes FB sag for about 0.5 us after a VOUT step. A short run with
* the step at 20 ns gives the resistive ratio and the ratio 200 ns after the step, and the step is
* sized from the latter, so that FB sits at its level while the comparator releases.
alterparam t_up = 20n
reset
tran 0.5n 250n
meas tran fb_before find v(fb) at=15n
meas tran vout_before find v(vout) at=15n
meas tran fb_after find v(fb) at=220n
meas tran vout_after find v(vout) at=220n
let ratio = fb_before / vout_before
let step_ratio = (fb_after - fb_before) / (vout_after - vout_before)
let vlow_set = 0.590 / ratio
let vhigh_set = vlow_set + 0.015 / step_ratio
let vtrip_set = vhigh_set - 0.010 / step_ratio
echo "divider_ratio = $&ratio"
echo "step_ratio = $&step_ratio"
alterparam t_up = 8u
alterparam vlow = $&vlow_set
alterparam vhigh = $&vhigh_set
alterparam vtrip = $&vtrip_set
reset
* Steps may grow to 2 ns while nothing moves: at tt this moved the release by 0.06 ns and the trip
* charge by 0.1% against the 0.5 ns of TSTEP, in a quarter of the time.
tran 0.5n 16u 0 2n

let half = vdd / 2
let low10 = 0.1 * vdd
let high90 = 0.9 * vdd

* A measure that finds nothing leaves its vector at zero, and its figure is left out.
let comp_high = 0
let iq_high = 0
let iq_low = 0
let t_release = 0
let fall_start = 0
let fall_end = 0
let t_trip = 0
let q_window = 0

meas tran comp_high find v(comp) at=7.9u
meas tran iq_high avg i(vcomp) from=6u to=7.9u
meas tran iq_low avg i(vcomp) from=10u to=11.9u
meas tran t_release when v(comp)=half fall=1 td=8u
meas tran fall_start when v(comp)=high90 fall=1 td=8u
meas tran fall_end when v(comp)=low10 fall=1 td=8u
meas tran t_trip when v(comp)=half rise=1 td=12u
meas tran q_window integ i(vcomp) from=7.9u to=15.9u

* LEVELS OF FB
* Each level is taken where COMP crosses VIN/2, so it is the overdrive that the comparator had.
let fb_release = 0
let fb_trip = 0
meas tran fb_low avg v(fb) from=7.8u to=7.99u
meas tran vref_level avg v(vref) from=7.8u to=7.99u
let fb_low_mv = (fb_low - vref_level) * 1e3
echo "fb_low_mv = $&fb_low_mv"
if t_release > 8u
  meas tran fb_release find v(fb) at=$&t_release
  let overdrive_mv = (fb_release - vref_level) * 1e3
  echo "overdrive_mv = $&overdrive_mv"
end
if t_trip > 12u
  meas tran fb_trip find v(fb) at=$&t_trip
  let fb_trip_mv = (fb_trip - vref_level) * 1e3
  echo "fb_trip_mv = $&fb_trip_mv"
end

* STEP TIMES
* Each step is timed from the middle of its 2 ns VOUT edge.
if comp_high > high90
  echo "comp_high_v = $&comp_high"
end
if t_release > 8u
  let t_release_ns = (t_release - 8.001u) * 1e9
  echo "t_release_ns = $&t_release_ns"
end
if t_trip > 12u
  let t_trip_ns = (t_trip - 12.001u) * 1e9
  echo "t_trip_ns = $&t_trip_ns"
end
if fall_start > 8u
  if fall_end > fall_start
    let comp_fall_ns = (fall_end - fall_start) * 1e9
    echo "comp_fall_ns = $&comp_fall_ns"
  end
end

* QUIESCENT CURRENT
* COMP low is the state in which the converter waits, so iq_na is taken there.
if iq_low > 0
  let iq_na = iq_low * 1e9
  echo "iq_na = $&iq_na"
end
if iq_high > 0
  let iq_high_na = iq_high * 1e9
  echo "iq_high_na = $&iq_high_na"
end

* CHARGE OF ONE RELEASE AND ONE TRIP
* The window holds both edges. The quiet current of each state is taken off for the time spent in it.
if t_release > 8u
  if t_trip > 12u
    let q_quiet = iq_high * (t_release - 7.9u + 15.9u - t_trip) + iq_low * (t_trip - t_release)
    let q_trip_pc = (q_window - q_quiet) * 1e12
    echo "q_trip_pc = $&q_trip_pc"
  end
end
rusage time
.endc
