Comparator release and trip through the divider's compensation network

* BIAS STAND-IN
* The master's current follows the corner (0.69 x slow, 1.69 x fast), so IB is scaled by the corner supply.
.param ib = {25n * (vdd < 2.85 ? 0.69 : (vdd > 3.15 ? 1.69 : 1))}
vsupply vin 0 {vdd}
ipbias pbias 0 {ib}
xmpbias pbias pbias vin vin sg13_hv_pmos w=1u l=4u ng=1 m=1
cpbias pbias vin 1p
incas vin ncas {ib}
xmncas ncas ncas nfloor 0 sg13_hv_nmos w=1u l=4u ng=1 m=1
xrfloor nfloor 0 0 rhigh w=0.5e-6 l=2206e-6 m=1 b=0
cncas ncas 0 1p

* REFERENCE
* 10 kohm is the source impedance of the reference.
vref vref_src 0 0.6
rref vref_src vref 10k
cref vref 0 100f

* DIVIDER STAND-IN
* The resistors set FB = 0.55 VOUT at DC, so VOUT 1.07273 puts FB at 0.590, 1.1 at 0.605 and 1.08182 at 0.595.
* The capacitors divide by 0.5424, so FB lands 0.2 mV short of each level and creeps the rest.
vout vout 0 pwl(0 1.07273 8u 1.07273 8.002u 1.1 12u 1.1 12.002u 1.08182 16u 1.08182)
rtop vout fb 4.5meg
ctop vout fb 1.6p
rbottom fb 0 5.5meg
cbottom fb 0 1.35p

* DEVICE UNDER TEST
vcomp vin vin_comp 0
xdut vin_comp 0 vref fb pbias ncas comp comparator

* LATCH INPUT LOAD
xmload_p latch comp vin vin sg13_hv_pmos w=0.5u l=0.5u ng=1 m=1
xmload_n latch comp 0 0 sg13_hv_nmos w=0.5u l=0.6u ng=1 m=1
xcload comp 0 cparasitic C=10f

.csparam vdd = {vdd}
.control
save v(comp) i(vcomp)
tran 0.5n 16u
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

meas tran comp_high find v(comp) at=7.9u
meas tran iq_high avg i(vcomp) from=6u to=7.9u
meas tran iq_low avg i(vcomp) from=10u to=11.9u
meas tran t_release when v(comp)=half fall=1 td=8u
meas tran fall_start when v(comp)=high90 fall=1 td=8u
meas tran fall_end when v(comp)=low10 fall=1 td=8u
meas tran t_trip when v(comp)=half rise=1 td=12u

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
rusage time
.endc
.end
