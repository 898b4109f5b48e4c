Gersc phase generator: phase sequence, bursts per clock edge and supply charge

.csparam vddc = {vdd}

* SUPPLIES, ramped from zero
vpg vin_pg 0 pwl(0 0 1u {vdd})
vps vin_ps 0 pwl(0 0 1u {vdd})

* BIAS
* The bias generator starts on the supply ramp and has settled well before the first clock edge at 12.25 us.
xbias vin_ps 0 pbias ncas bias_gen

* The comparator loads both rails as in the converter, and waits with FB above VREF.
xcomparator_load vin_ps 0 vref_load fb_load pbias ncas comp_load comparator
vref_load vref_load 0 0.6
vfb_load fb_load 0 0.61

* CLOCK AND REQUEST
* Rising clock edges at 0.25 us plus whole periods. COMP is high over the edges at 12.25, 12.75 and 13.25 us.
vclk clk_src 0 pulse(0 {vdd} 250n 2n 2n 248n 500n)
rclk clk_src clk 1k
vcomp comp_src 0 pwl(0 0 12.1u 0 12.102u {vdd} 13.6u {vdd} 13.602u 0)
rcomp comp_src comp 1k
xwire_clk clk 0 cparasitic c=10f
xwire_comp comp 0 cparasitic c=5f

* DEVICE UNDER TEST
xdut vin_pg 0 clk comp pbias g1b g2 g3 g4 phase_gen

* POWER STAGE LOAD
xwire_g1b g1b 0 cparasitic c=12f
xwire_g2 g2 0 cparasitic c=12f
xwire_g3 g3 0 cparasitic c=12f
xwire_g4 g4 0 cparasitic c=12f
xpower vin_ps 0 vout g1b g2 g3 g4 power_stage
xcout vout 0 cap_cmim w=816e-6 l=816e-6 m=1
iload vout 0 10u
.ic v(vout)=1.2

.save v(g1b) v(g2) v(g3) v(g4) i(vpg)

.control
tran 0.2n 16.1u 0 2n
let half = vddc / 2

* PHASE SEQUENCE OF THE FIRST BURST
* Each figure starts from a value no measurement can give, so a failed meas prints nothing.
let g1b_fall = -1
let g1b_rise = -1
let g2_rise = -1
let g2_fall = -1
let g3_fall = -1
let g3_rise = -1
let g4_fall = -1
let g4_rise = -1
meas tran g1b_fall when v(g1b)=$&half fall=1 td=12.2u
meas tran g1b_rise when v(g1b)=$&half rise=1 td=12.2u
meas tran g2_rise when v(g2)=$&half rise=1 td=12.2u
meas tran g2_fall when v(g2)=$&half fall=1 td=12.2u
meas tran g3_fall when v(g3)=$&half fall=1 td=12.2u
meas tran g3_rise when v(g3)=$&half rise=1 td=12.2u
meas tran g4_fall when v(g4)=$&half fall=1 td=12.2u
meas tran g4_rise when v(g4)=$&half rise=1 td=12.2u

if (g1b_fall > 0) and (g1b_rise > 0)
  let t_phase1_ns = (g1b_rise - g1b_fall) * 1e9
  echo "t_phase1_ns = $&t_phase1_ns"
end
if (g3_fall > 0) and (g4_fall > 0) and (g2_rise > 0)
  if g4_fall > g3_fall
    let dead_enter_ns = (g2_rise - g4_fall) * 1e9
  else
    let dead_enter_ns = (g2_rise - g3_fall) * 1e9
  end
  echo "dead_enter_ns = $&dead_enter_ns"
end
if (g2_rise > 0) and (g1b_fall > 0)
  let s2_before_s1_ns = (g1b_fall - g2_rise) * 1e9
  echo "s2_before_s1_ns = $&s2_before_s1_ns"
end
if (g1b_rise > 0) and (g2_fall > 0) and (g4_rise > 0)
  if g1b_rise > g2_fall
    let dead_exit_ns = (g4_rise - g1b_rise) * 1e9
  else
    let dead_exit_ns = (g4_rise - g2_fall) * 1e9
  end
  echo "dead_exit_ns = $&dead_exit_ns"
end
if (g4_rise > 0) and (g3_rise > 0)
  let s4_before_s3_ns = (g3_rise - g4_rise) * 1e9
  echo "s4_before_s3_ns = $&s4_before_s3_ns"
end

* BURSTS, counted as rising G2 crossings
let npoints = length(time)
let g2_high = v(g2) gt half
let g2_step = g2_high[1,npoints-1] - g2_high[0,npoints-2]
let t_step = time[1,npoints-1]
let rises = g2_step gt 0.5
let in_high = (t_step ge 12.1u) and (t_step lt 13.6u)
let bursts_high = mean(rises * in_high) * (npoints - 1)
let bursts_low = mean(rises * (1 - in_high)) * (npoints - 1)
echo "bursts_high = $&bursts_high"
echo "bursts_low = $&bursts_low"

* SUPPLY CHARGE
* The static current is taken while CLK is high between two edges with COMP low.
meas tran q_burst integ i(vpg) from=12.245u to=12.49u
meas tran q_comp_rise integ i(vpg) from=12.09u to=12.2u
meas tran q_comp_fall integ i(vpg) from=13.59u to=13.7u
meas tran q_idle integ i(vpg) from=14u to=16u
meas tran i_static avg i(vpg) from=14.3u to=14.45u
let q_burst_pc = -q_burst * 1e12
let q_comp_pc = -(q_comp_rise + q_comp_fall) * 1e12
let iq_na = -q_idle / 2u * 1e9
echo "q_burst_pc = $&q_burst_pc"
echo "q_comp_pc = $&q_comp_pc"
let istatic_na = -i_static * 1e9
echo "iq_na = $&iq_na"
echo "istatic_na = $&istatic_na"
rusage time
.endc

.end
