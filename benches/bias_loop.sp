* bias_gen master loop opened at NBIAS, start-up leg held off

vgen vin 0 {vdd}
xdut vin 0 pbias ncas bias_gen

* RAIL LOADS
xtail tail pbias vin vin sg13_hv_pmos w=8u l=4u ng=2
xtail_diode tail tail 0 0 sg13_hv_nmos w=4u l=4u ng=1
xcascode 0 ncas 0 0 sg13_hv_nmos w=4u l=2u ng=1

* START-UP LEG OFF
* STARTUP is tied to ground, so M5 never pulls PREF.
rstartup xdut.startup 0 10k

* LOOP BREAK
* NBIAS is forced through 10 kohm. The source takes whatever M1 returns beyond what the diode M3 sinks.
* A copy of M3 at the swept voltage gives the forced current.
vforce force 0 0
rforce force xdut.nbias 10k
vcopy force copy 0
xcopy copy copy 0 0 sg13_hv_nmos w=2u l=4u ng=1

.dc vforce 0 0.9 1m

.control
save i(vforce) i(vcopy)
run

* CROSSINGS
* ngspice counts a source's current into its positive end, so returned minus forced is the sum of both.
* Only crossings above 100 pA count, which leaves the zero state out.
let forced = i(vcopy)
let excess = i(vforce) + i(vcopy)
let n = length(forced)
let points = 0
let i_op = 0
let k = 1
while k < n
  if forced[k] > 100e-12
    if (excess[k - 1] > 0 & excess[k] <= 0) | (excess[k - 1] < 0 & excess[k] >= 0)
      let points = points + 1
      let i_op = forced[k]
    end
  end
  let k = k + 1
end
echo "operating_points = $&points"
if points = 1
  let i_op_na = i_op * 1e9
  echo "operating_point_na = $&i_op_na"
end

* LOW-CURRENT GAIN
* Returned over forced at 1 nA, which must exceed one for the loop to leave zero once kicked.
let gain = 0
let k = 1
while k < n
  if forced[k - 1] < 1e-9 & forced[k] >= 1e-9
    let gain = (forced[k] + excess[k]) / forced[k]
  end
  let k = k + 1
end
echo "gain_at_1na = $&gain"
.endc

.end
