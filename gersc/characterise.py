"""Block simulations that give the loss model its parameters, and the model against the whole converter."""
import concurrent.futures
import dataclasses
import json
import math
import os
import re
import subprocess
import sys

from gersc import model, post
from gersc.measure import MeasureError
from gersc.trim import check_log

VREF = 0.6
VOUT_HOLD = 1.10         # V, the output that the stage and the comparator are held near
DROOP_SLOW = 1e-3 / 1e-6         # V/s at VOUT, 1 uA into 1 nF
DROOP_LOAD = 10e-3 / 1e-6        # V/s at VOUT, 10 uA into 1 nF
OVERDRIVES = (2e-3, 5e-3, 10e-3)   # V at FB, release steps
NOISE_BAND = (10.0, 10e9)          # Hz
MIN_GAIN = 100                     # reference input to Y, at the noise deck's trip
DECISION_BELOW_VIN = 0.7           # V, where the decision stage's PMOS turns on

FIGURE = re.compile(r"^[ \t]*([A-Za-z_][A-Za-z0-9_]*)[ \t]*=[ \t]*(\S+)[ \t]*$", re.M)

HEAD = """{title}
.include {header}
.include {netlist}
"""

# STAGE
# COMP is low over four clock periods, then high over three rising edges, so three bursts fire.
STAGE = """
vpg vin_pg 0 pwl(0 0 1u {vdd})
vps vin_ps 0 pwl(0 0 1u {vdd})
vbias vin_b 0 pwl(0 0 1u {vdd})
xbias vin_b 0 pbias ncas bias_gen
xcomparator_load vin_b 0 vref_load fb_load pbias ncas comp_load comparator
vref_load vref_load 0 0.6
vfb_load fb_load 0 0.61

vclk clk_src 0 pulse(0 {vdd} 250n 2n 2n 248n 500n)
rclk clk_src clk 1k
vcomp comp_src 0 pwl(0 0 14.1u 0 14.102u {vdd} 15.6u {vdd} 15.602u 0)
rcomp comp_src comp 1k
xwire_clk clk 0 cparasitic c=10f
xwire_comp comp 0 cparasitic c=5f
xdut vin_pg 0 clk comp pbias g1b g2 g3 g4 phase_gen

xwire_g1b g1b 0 cparasitic c=12f
xwire_g2 g2 0 cparasitic c=12f
xwire_g3 g3 0 cparasitic c=12f
xwire_g4 g4 0 cparasitic c=12f
xpower vin_ps 0 vout g1b g2 g3 g4 power_stage
vhold vout 0 {vout}

.save i(vpg) i(vps) i(vhold) v(g2)
.control
tran 0.2n 16u 0 2n
meas tran q_clock_window integ i(vpg) from=12u to=14u
meas tran q_burst_window integ i(vpg) from=14u to=16u
meas tran q_comp_rise integ i(vpg) from=14.05u to=14.2u
meas tran q_comp_fall integ i(vpg) from=15.55u to=15.7u
meas tran i_static avg i(vpg) from=13.8u to=13.95u
meas tran q_stage_window integ i(vps) from=14u to=16u
meas tran q_stage_quiet integ i(vps) from=12u to=14u
meas tran q_out_window integ i(vhold) from=14u to=16u
meas tran q_out_quiet integ i(vhold) from=12u to=14u
let q_clock = -q_clock_window / 4
let q_latch = -(q_comp_rise + q_comp_fall) + 0.3u * i_static
let q_drive = (-q_burst_window - 4 * q_clock - q_latch) / 3
let q_stage = -(q_stage_window - q_stage_quiet) / 3
let q_out = (q_out_window - q_out_quiet) / 3
let half = {vdd} / 2
meas tran third_burst when v(g2)=half rise=3 td=14u
echo "third_burst = $&third_burst"
echo "q_clock = $&q_clock"
echo "q_latch = $&q_latch"
echo "q_drive = $&q_drive"
echo "q_stage = $&q_stage"
echo "q_out = $&q_out"
rusage time
.endc
.end
"""

# PLATES
# The switches are held in one state a window while VOUT or VIN ramps by 0.2 V. The windows with S1 and
# S2 on span the same bias of CFLY from either side, so its voltage coefficient drops out of the split
# between the plates.
PLATES = """
vps vin_ps 0 pwl(0 {vdd} 10u {vdd} 10.5u {vin_up} 11.5u {vin_up} 11.9u {vdd}
+ 13u {vdd} 13.5u {vin_up} 14.5u {vin_up} 14.9u {vdd})
vg1b g1b 0 pwl(0 {vdd} 12u {vdd} 12.05u 0)
vg2 g2 0 pwl(0 0 6u 0 6.05u {vdd} 9u {vdd} 9.05u 0 12u 0 12.05u {vdd})
vg3 g3 0 pwl(0 0 3u 0 3.05u {vdd} 9u {vdd} 9.05u 0)
vg4 g4 0 pwl(0 0 3u 0 3.05u {vdd} 6u {vdd} 6.05u 0)
xpower vin_ps 0 vout g1b g2 g3 g4 power_stage
vramp vout 0 pwl(0 1.0 1u 1.0 1.5u 1.2 2.5u 1.2 2.9u 1.0
+ 4u 1.0 4.5u 1.2 5.5u 1.2 5.9u 1.0
+ 7u 1.0 7.5u 1.2 8.5u 1.2 8.9u 1.0 9.4u 1.1
+ 16u 1.1 16.5u 0.9 17.5u 0.9 17.9u 1.1)

.save i(vramp) i(vps)
.control
tran 1n 18u 0 5n
meas tran q_none integ i(vramp) from=0.95u to=1.55u
meas tran q_phase2 integ i(vramp) from=3.95u to=4.55u
meas tran q_both_out integ i(vramp) from=6.95u to=7.55u
meas tran q_vin_none integ i(vps) from=9.95u to=10.55u
meas tran q_vin_phase1 integ i(vps) from=12.95u to=13.55u
meas tran q_out_phase1 integ i(vramp) from=15.95u to=16.55u
let c_none = -q_none / 0.2
let c_phase2 = -q_phase2 / 0.2
let c_both_out = -q_both_out / 0.2
let c_vin_none = -q_vin_none / 0.2
let c_vin_phase1 = -q_vin_phase1 / 0.2
let c_out_phase1 = q_out_phase1 / 0.2
echo "c_none = $&c_none"
echo "c_phase2 = $&c_phase2"
echo "c_both_out = $&c_both_out"
echo "c_vin_none = $&c_vin_none"
echo "c_vin_phase1 = $&c_vin_phase1"
echo "c_out_phase1 = $&c_out_phase1"
rusage time
.endc
.end
"""

# DIVIDER
DIVIDER = """
vsupply vin 0 {vdd}
vout vout 0 {vout}
.param code=8
vt0 t0s 0 {{vdd*(code-2*floor(code/2))}}
vt1 t1s 0 {{vdd*(floor(code/2)-2*floor(code/4))}}
vt2 t2s 0 {{vdd*(floor(code/4)-2*floor(code/8))}}
vt3 t3s 0 {{vdd*floor(code/8)}}
rt0 t0s trim0 10k
rt1 t1s trim1 10k
rt2 t2s trim2 10k
rt3 t3s trim3 10k
xdivider vin 0 vout trim0 trim1 trim2 trim3 fb divider

.control
op
let i_string = -i(vout)
echo "i_string = $&i_string"
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam code = $code
  reset
  op
  let ratio = v(fb) / v(vout)
  echo "ratio_$code = $&ratio"
end
rusage time
.endc
.end
"""

# COMPARATOR
# The comparator with its own supply, fed by the bias generator and the divider, loading the latch input.
COMPARATOR = """
vbias vin_b 0 {vdd}
vsupply vin 0 {vdd}
xbias vin_b 0 pbias ncas bias_gen
.ic v(pbias)={pbias:.4f} v(ncas)=0.78
.nodeset v(pbias)={pbias:.4f} v(ncas)=0.78

vref vref_src 0 dc {vref} ac 1
rref vref_src vref 10k
cref vref 0 100f

vt0 t0s 0 0
vt1 t1s 0 0
vt2 t2s 0 0
vt3 t3s 0 {vdd}
rt0 t0s trim0 10k
rt1 t1s trim1 10k
rt2 t2s trim2 10k
rt3 t3s trim3 10k
xdivider vin_b 0 vout trim0 trim1 trim2 trim3 fb divider

vcomp vin vin_comp 0
xdut vin_comp 0 vref fb pbias ncas comp comparator
xlatch_p latch comp vin_b vin_b sg13_hv_pmos w=0.3u l=0.5u
xlatch_n latch comp 0 0 sg13_hv_nmos w=0.3u l=0.6u

{source}
rout vout_src vout 100
"""

# The comparator's gain is too high for an operating point at its trip, so a bench servo holds Y at the
# decision stage's level through VOUT. Its filter corner is near 1e-10 Hz, so the loop is open over the
# band of the noise analysis.
SERVO = """bservo_in y_sense 0 v = v(xdut.y)
rservo y_sense y_filtered 1e6
cservo y_filtered 0 1e3
bservo vout_src 0 v = {trip:.6f} + 0.01 * (v(y_filtered) - {decision:.4f})"""

# The slowest droop, from 5 mV above the trip at FB to 6 mV below it
SLOW_DROOP = """
.csparam vdd={vdd}
.control
save v(comp) i(vcomp) i(vbias) v(fb) v(vref) v(vout) v(xdut.z)
tran 1n {stop:.4e} 0 5n
let half = vdd / 2
let z_high = 0.8 * vdd
let z_low = 0.2 * vdd
meas tran fb_dc find v(fb) at={settled:.4e}
meas tran vout_dc find v(vout) at={settled:.4e}
meas tran vref_level avg v(vref) from={quiet:.4e} to={settled:.4e}
meas tran i_low avg i(vcomp) from={quiet:.4e} to={settled:.4e}
meas tran i_bias_supply avg i(vbias) from={quiet:.4e} to={settled:.4e}
let i_bias = -i_bias_supply
echo "i_bias = $&i_bias"
meas tran t_trip when v(comp)=half rise=1 td={start:.4e}
meas tran fb_trip find v(fb) at=t_trip
meas tran vout_trip find v(vout) at=t_trip
meas tran z_fall_start when v(xdut.z)=z_high fall=1 td={start:.4e}
meas tran z_fall_end when v(xdut.z)=z_low fall=1 td={start:.4e}
let ratio = fb_dc / vout_dc
let offset = fb_trip - vref_level
let z_edge = z_fall_end - z_fall_start
echo "ratio = $&ratio"
echo "offset = $&offset"
echo "vout_trip = $&vout_trip"
echo "z_edge = $&z_edge"
echo "i_low = $&i_low"
rusage time
.endc
.end
"""

# A trip on the droop of the full load, then releases and fast trips in turn
STEPS = """
.csparam vdd={vdd}
.control
save v(comp) i(vcomp)
tran 1n {stop:.4e} 0 5n
let half = vdd / 2
meas tran i_high avg i(vcomp) from={high_from:.4e} to={high_to:.4e}
meas tran t_trip when v(comp)=half rise=1 td={droop:.4e}
meas tran q_window integ i(vcomp) from={window_from:.4e} to={window_to:.4e}
{releases}
echo "i_high = $&i_high"
echo "t_trip = $&t_trip"
echo "q_window = $&q_window"
rusage time
.endc
.end
"""

# At the DC trip, noise at the second-stage output Y over its gain from the reference input: over the
# whole band, and above the frequency whose period is 2 pi times the trip edge of Z.
NOISE = """
.csparam vdd={vdd}
.control
op
let vout_dc_trip = v(vout)
let y_op = v(xdut.y)
let i_bias_op = -i(vbias)
echo "vout_dc_trip = $&vout_dc_trip"
echo "y_op = $&y_op"
echo "i_bias_op = $&i_bias_op"
noise v(xdut.y) vref dec 20 {band_low:.3e} {band_high:.3e}
setplot noise1
let gain = onoise_spectrum[0] / inoise_spectrum[0]
let noise = noise2.onoise_total / gain
echo "gain = $&gain"
echo "noise = $&noise"
noise v(xdut.y) vref dec 20 {edge_low:.3e} {band_high:.3e}
let noise_fast = noise4.onoise_total / noise1.gain
echo "noise_fast = $&noise_fast"
rusage time
.endc
.end
"""


def figures(text):
    """Every 'name = number' line of a log, the last one of each name."""
    values = {}
    for name, value in FIGURE.findall(text):
        try:
            values[name] = float(value)
        except ValueError:
            continue
    return values


def need(values, names, deck):
    missing = [name for name in names if name not in values or not math.isfinite(values[name])]
    if missing:
        raise MeasureError(f"{deck} printed no {', '.join(missing)}")
    return {name: values[name] for name in names}


# RUNS

class Runner:
    """Writes each deck with the sign-off's header and netlist into a folder of its own, runs it and
    reads its figures."""

    def __init__(self, folder, header, netlist, vdd, ngspice="ngspice"):
        self.folder, self.header, self.netlist, self.vdd = folder, header, netlist, vdd
        self.ngspice = ngspice

    def folder_of(self, name):
        return os.path.join(self.folder, name)

    def run(self, name, body, title, allowed=()):
        """Runs one deck and returns the figures that its log printed."""
        deck = HEAD.format(title=title, header=self.header, netlist=self.netlist) + body
        folder = self.folder_of(name)
        os.makedirs(folder, exist_ok=True)
        with open(os.path.join(folder, f"{name}.sp"), "w") as handle:
            handle.write(deck)
        result = subprocess.run([self.ngspice, "-b", "-o", f"{name}.log", f"{name}.sp"], cwd=folder,
                                stdin=subprocess.DEVNULL, capture_output=True, text=True)
        if result.returncode != 0:
            raise MeasureError(f"ngspice failed on {name}.sp, see {name}/{name}.log")
        path = os.path.join(folder, f"{name}.log")
        check_log(path, allowed)
        with open(path, errors="replace") as handle:
            return figures(handle.read())


def stage(runner):
    values = runner.run("model_stage", STAGE.format(vdd=runner.vdd, vout=VOUT_HOLD),
                        "Gersc model: phase generator and power stage charge")
    values = need(values, ["q_clock", "q_latch", "q_drive", "q_stage", "q_out", "third_burst"], "model_stage")
    if not 15.2e-6 < values["third_burst"] < 15.6e-6:
        raise MeasureError(f"model_stage: the third burst came at {values['third_burst']:.4e} s")
    return values


def plates(runner):
    values = runner.run("model_plates", PLATES.format(vdd=runner.vdd, vin_up=runner.vdd + 0.2),
                        "Gersc model: flying capacitor and plates")
    names = ["c_none", "c_phase2", "c_both_out", "c_vin_none", "c_vin_phase1", "c_out_phase1"]
    return plate_capacitances(need(values, names, "model_plates"))


def plate_capacitances(values):
    """CFLY and its plates to ground. VOUT sees its own capacitance with every switch off, CFLY and CT
    with S3 and S4 on, CT and CB with S2 and S3 on. With S1 and S2 on, VIN sees CFLY and CT and VOUT
    sees CFLY and CB, each beside its own."""
    own = values["c_none"]
    plates_sum = values["c_both_out"] - own
    plates_difference = (values["c_vin_phase1"] - values["c_vin_none"]) - (values["c_out_phase1"] - own)
    c_top = 0.5 * (plates_sum + plates_difference)
    c_bottom = 0.5 * (plates_sum - plates_difference)
    cfly = values["c_phase2"] - own - c_top
    capacitances = {"cfly": cfly, "c_top": c_top, "c_bottom": c_bottom}
    if cfly <= 0 or c_top < 0 or c_bottom < 0:
        raise MeasureError("model_plates: capacitances out of range: "
                           + ", ".join(f"{name} {value:.4e} F" for name, value in capacitances.items()))
    return capacitances


def divider(runner):
    values = runner.run("model_divider", DIVIDER.format(vdd=runner.vdd, vout=VOUT_HOLD),
                        "Gersc model: divider ratio at each code")
    names = [f"ratio_{code}" for code in range(16)] + ["i_string"]
    values = need(values, names, "model_divider")
    return [values[f"ratio_{code}"] for code in range(16)], VOUT_HOLD / values["i_string"]


def comparator(runner, ratio):
    """Offset and trip edge on the slowest droop, quiescent currents, charge of a call, release times."""
    pbias = runner.vdd - 0.72
    above, below = 5e-3, -6e-3
    guess = VREF / ratio
    start = 8e-6
    slow_end = start + (above - below) / ratio / DROOP_SLOW
    source = (f"vout vout_src 0 pwl(0 {guess + above / ratio:.6f} {start:.4e} {guess + above / ratio:.6f} "
              f"{slow_end:.4e} {guess + below / ratio:.6f})")
    body = (COMPARATOR.format(vdd=runner.vdd, pbias=pbias, vref=VREF, source=source)
            + SLOW_DROOP.format(vdd=runner.vdd, stop=slow_end + 1e-6, settled=start - 0.1e-6,
                                quiet=start - 3e-6, start=start))
    slow = need(runner.run("model_comparator_slow", body, "Gersc model: comparator on the slowest droop"),
                ["ratio", "offset", "vout_trip", "z_edge", "i_low", "i_bias"], "model_comparator_slow")
    if slow["z_edge"] <= 0:
        raise MeasureError("model_comparator_slow: Z did not fall through 80% and then 20% of VIN")

    # Steps around the trip that the slow droop found
    trip, ratio = slow["vout_trip"], slow["ratio"]
    level = {"above": trip + 5e-3 / ratio, "below": trip - 5e-3 / ratio}
    droop_start, droop_end = 4e-6, 4e-6 + 8e-3 / ratio / DROOP_LOAD
    points = [(0, level["above"]), (droop_start, level["above"]), (droop_end, trip - 3e-3 / ratio)]
    steps = [(8e-6, OVERDRIVES[1]), (13e-6, OVERDRIVES[0]), (18e-6, OVERDRIVES[2])]
    for index, (time, overdrive) in enumerate(steps):
        if index:
            points += [(time - 2e-6, points[-1][1]), (time - 2e-6 + 2e-9, level["below"])]
        points += [(time, points[-1][1]), (time + 2e-9, trip + overdrive / ratio)]
    stop = steps[-1][0] + 3e-6
    source = "vout vout_src 0 pwl(" + " ".join(f"{time:.5e} {value:.6f}" for time, value in points) + ")"
    releases = "\n".join(
        f"meas tran t_release_{index} when v(comp)=half fall=1 td={time:.4e}\n"
        f"let release_{index} = t_release_{index} - {time + 1e-9:.5e}\n"
        f"echo \"release_{index} = $&release_{index}\"" for index, (time, _) in enumerate(steps))
    body = (COMPARATOR.format(vdd=runner.vdd, pbias=pbias, vref=VREF, source=source)
            + STEPS.format(vdd=runner.vdd, stop=stop, high_from=6.5e-6, high_to=7.9e-6, droop=droop_start,
                           window_from=3.9e-6, window_to=10.9e-6, releases=releases))
    names = ["i_high", "t_trip", "q_window"] + [f"release_{index}" for index in range(len(steps))]
    fast = need(runner.run("model_comparator_steps", body, "Gersc model: comparator trips and releases"),
                names, "model_comparator_steps")
    first_release = fast["release_0"] + steps[0][0] + 1e-9
    if not droop_start < fast["t_trip"] < steps[0][0] < first_release < 10.9e-6:
        raise MeasureError("model_comparator_steps: the trip or the first release fell outside its window")
    quiet = (slow["i_low"] * (fast["t_trip"] - 3.9e-6) + fast["i_high"] * (first_release - fast["t_trip"])
             + slow["i_low"] * (10.9e-6 - first_release))
    release = sorted((overdrive, fast[f"release_{index}"]) for index, (_, overdrive) in enumerate(steps))

    # Noise at the DC trip
    source = SERVO.format(trip=trip, decision=runner.vdd - DECISION_BELOW_VIN)
    body = (COMPARATOR.format(vdd=runner.vdd, pbias=pbias, vref=VREF, source=source)
            + NOISE.format(vdd=runner.vdd, band_low=NOISE_BAND[0], band_high=NOISE_BAND[1],
                           edge_low=1 / (2 * math.pi * slow["z_edge"])))
    noise = need(runner.run("model_comparator_noise", body, "Gersc model: comparator noise at its trip"),
                 ["vout_dc_trip", "y_op", "i_bias_op", "gain", "noise", "noise_fast"], "model_comparator_noise")
    trip_state(noise, runner.vdd, slow["i_bias"])
    return {
        "offset": slow["offset"],
        "i_bias": slow["i_bias"],
        "i_comp_low": slow["i_low"],
        "i_comp_high": fast["i_high"],
        "q_call_comparator": fast["q_window"] - quiet,
        "release": release,
        "noise": noise["noise"],
        "noise_fast": noise["noise_fast"],
        "trip_edge": slow["z_edge"] * DROOP_SLOW * ratio,
        "z_edge": slow["z_edge"],
    }


def trip_state(values, vdd, i_bias):
    """The noise deck's operating point must hold Y inside its swing with the gain of the second stage,
    and the bias generator at the current of the transient run, with its precharge over."""
    if not 0.2 * vdd < values["y_op"] < 0.9 * vdd or values["gain"] < MIN_GAIN:
        raise MeasureError(f"model_comparator_noise: Y sits at {values['y_op']:.3f} V with a gain of "
                           f"{values['gain']:.4g}, not at the trip")
    if abs(values["i_bias_op"] / i_bias - 1) > 0.2:
        raise MeasureError(f"model_comparator_noise: the bias generator draws {1e9 * values['i_bias_op']:.1f} nA "
                           f"against {1e9 * i_bias:.1f} nA in the transient run")


def parameters(runner):
    """Every block figure of the model at this corner."""
    ratios, r_string = divider(runner)
    found = comparator(runner, ratios[8])
    charges = stage(runner)
    capacitances = plates(runner)
    vin = runner.vdd
    swing = vin - 2 * VOUT_HOLD
    settling = ((charges["q_out"] - capacitances["c_top"] * (vin - VOUT_HOLD)
                 + capacitances["c_bottom"] * VOUT_HOLD) / (2 * capacitances["cfly"] * swing))
    result = model.Parameters(
        vin=vin, vref=VREF, cfly=capacitances["cfly"], c_top=capacitances["c_top"],
        c_bottom=capacitances["c_bottom"], settling=settling, q_drive=charges["q_drive"],
        q_clock=charges["q_clock"], i_bias=found["i_bias"], i_comp_low=found["i_comp_low"],
        i_comp_high=found["i_comp_high"], q_call=found["q_call_comparator"] + charges["q_latch"],
        offset=found["offset"], ratios=ratios, r_string=r_string, release=found["release"],
        noise=found["noise"], trip_edge=found["trip_edge"]).check()
    measured = {"q_stage": charges["q_stage"], "q_out": charges["q_out"], "z_edge": found["z_edge"],
                "noise_fast": found["noise_fast"]}
    return result, measured


def converter(runner, root):
    """The whole converter at 10 uA from the converter bench's own deck, with this run's netlist."""
    with open(os.path.join(root, "benches", "converter.sp")) as handle:
        lines = handle.read().splitlines()
    body = "\n".join(line.replace("$ROOT", root) for line in lines[1:]) + "\n"
    runner.run("model_converter", body, "Gersc model: whole converter at 10 uA")
    return post.converter(runner.folder_of("model_converter"))


# REPORT

def report(parameters, measured, iload=10e-6):
    result = model.losses(parameters, iload)
    p_in = result["p_out"] + sum(result["terms"].values())
    low, high, step = model.trim_reach(parameters)
    lines = {
        "eff_model_pct": 100 * result["p_out"] / p_in,
        "vout_model": result["vout"],
        "ripple_model_mv": 1e3 * result["ripple"],
        "bursts_model": result["bursts"],
        "p_in_model_uw": 1e6 * p_in,
        **{f"loss_{name}_uw": 1e6 * value for name, value in result["terms"].items()},
        "cfly_pf": 1e12 * parameters.cfly,
        "c_top_ff": 1e15 * parameters.c_top,
        "c_bottom_ff": 1e15 * parameters.c_bottom,
        "settling": parameters.settling,
        "q_stage_pc": 1e12 * measured["q_stage"],
        "q_stage_model_pc": 1e12 * model.burst_charges(parameters, VOUT_HOLD)[0],
        "q_drive_pc": 1e12 * parameters.q_drive,
        "q_clock_fc": 1e15 * parameters.q_clock,
        "q_call_pc": 1e12 * parameters.q_call,
        "i_bias_na": 1e9 * parameters.i_bias,
        "i_comp_low_na": 1e9 * parameters.i_comp_low,
        "i_comp_high_na": 1e9 * parameters.i_comp_high,
        "offset_mv": 1e3 * parameters.offset,
        "r_string_mohm": 1e-6 * parameters.r_string,
        "trim_low_mv": 1e3 * low,
        "trim_high_mv": 1e3 * high,
        "trim_step_mv": 1e3 * step,
        **{f"release_{1e3 * overdrive:.0f}mv_ns": 1e9 * time for overdrive, time in parameters.release},
        "noise_uv": 1e6 * parameters.noise,
        "noise_fast_uv": 1e6 * measured["noise_fast"],
        "trip_edge_uv": 1e6 * parameters.trip_edge,
        "z_edge_ns": 1e9 * measured["z_edge"],
        "noise_ratio": model.noise_ratio(parameters),
        "noise_fast_ratio": measured["noise_fast"] / parameters.trip_edge,
    }
    return lines


def main(argv):
    whole = "--converter" in argv
    try:
        folder = os.environ["SIGNOFF_DIR"]
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
    except KeyError as error:
        print(f"model: {error.args[0]} is not set", file=sys.stderr)
        return 2
    runner = Runner(folder, header, netlist, vdd)
    try:
        # The whole converter runs beside the block decks, which take a quarter of its time one after
        # the other. The model bench starts late in the sign-off, and its converter run is what ends it.
        with concurrent.futures.ThreadPoolExecutor(max_workers=1) as pool:
            transistors_run = pool.submit(converter, runner, os.getcwd()) if whole else None
            found, measured = parameters(runner)
            lines = report(found, measured)
            transistors = transistors_run.result() if whole else None
        if whole:
            lines.update({
                "eff_transistor_pct": transistors["eff_pct"],
                "eff_delta_pts": lines["eff_model_pct"] - transistors["eff_pct"],
                "vout_transistor": transistors["vout_mean"],
                "ripple_transistor_mv": transistors["ripple_mv"],
                "bursts_transistor": transistors["bursts_mean"],
                "p_in_transistor_uw": transistors["p_in_uw"],
            })
    except (MeasureError, model.ModelError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    with open(os.path.join(folder, "model_parameters.json"), "w") as handle:
        json.dump(dataclasses.asdict(found), handle, indent=1)
    for name, value in lines.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
