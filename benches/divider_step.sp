Gersc divider step response at codes 0, 8 and 15

.param code=8
.param vlow=1.09 vhigh=1.11
.csparam vlow={vlow}
.csparam vhigh={vhigh}

* SUPPLY AND OUTPUT NODE
vin vin 0 {vdd}
vout vsrc 0 pwl(0 {vlow} 1u {vlow} 1.002u {vhigh})
rout vsrc vout 100

* TRIM CODE THROUGH 10 KOHM
vt0 t0s 0 {vdd*(code-2*floor(code/2))}
vt1 t1s 0 {vdd*(floor(code/2)-2*floor(code/4))}
vt2 t2s 0 {vdd*(floor(code/4)-2*floor(code/8))}
vt3 t3s 0 {vdd*floor(code/8)}
rt0 t0s trim0 10k
rt1 t1s trim1 10k
rt2 t2s trim2 10k
rt3 t3s trim3 10k

xdut vin 0 vout trim0 trim1 trim2 trim3 fb divider

* COMPARATOR INPUT DEVICE
* Its drain and source sit on the tail of the input pair, which an rhigh divider holds near 1.6 V below VIN.
xrtail_top vin tail 0 rhigh w=0.5e-6 l=64e-6 m=1 b=0
xrtail_bottom tail 0 0 rhigh w=0.5e-6 l=56e-6 m=1 b=0
xminput tail fb tail tail sg13_hv_pmos w=4u l=2u ng=1 m=1

.tran 1n 1.5u
.control
save v(fb) v(vout)
let worst = 0
foreach c 0 8 15
  alterparam code = $c
  reset
  run
  meas tran fb0 find v(fb) at=0.99u
  let fbend = fb0 * vhigh / vlow
  let target = fb0 + 0.95 * (fbend - fb0)
  meas tran t95 when v(fb)=$&target rise=1 from=1u
  let t95ns = (t95 - 1u) * 1e9
  echo "code $c: fb0 $&fb0 t95 $&t95ns ns"
  if t95ns > worst
    let worst = t95ns
  end
end
echo "t95_ns = $&worst"
rusage time
.endc
.end
