"""Loss and error model of the converter, from parameters measured on its blocks."""
import dataclasses
import math

C_LOAD = 1e-9            # F, front-end decoupling on VOUT
CLOCK_HZ = 2e6
LANDING = 220e-9         # s, from the clock edge to the end of the return to phase 2


class ModelError(ValueError):
    pass


@dataclasses.dataclass
class Parameters:
    """One corner's block figures. Charges in C, currents in A, capacitances in F, times in s."""

    vin: float
    vref: float
    cfly: float            # flying capacitor
    c_top: float           # CT to ground: top plate, S1 and S3 junctions, wiring
    c_bottom: float        # CB to ground: bottom plate, S2 and S4 junctions, wiring
    settling: float        # share of the ideal flying charge moved in one burst
    q_drive: float         # phase generator, per burst, beyond its clock charge
    q_clock: float         # phase generator, per clock period without a burst
    i_bias: float          # bias generator
    i_comp_low: float      # comparator while COMP is low
    i_comp_high: float     # comparator while COMP is high
    q_call: float          # comparator, trip and release edges of one call
    offset: float          # FB at the trip less VREF, on a slow droop
    ratios: list           # FB over VOUT at each trim code
    r_string: float        # divider string, VOUT to VSS
    release: list          # (overdrive at FB in V, release in s), overdrive rising
    noise: float = math.nan        # comparator noise at FB, rms, from .noise
    trip_edge: float = math.nan    # FB travel while the trip edge is in progress, on the slowest droop

    def check(self):
        for field in dataclasses.fields(self):
            value = getattr(self, field.name)
            if field.name in ("ratios", "release"):
                continue
            if value is None or not math.isfinite(value):
                if field.name in ("noise", "trip_edge"):
                    continue
                raise ModelError(f"parameter {field.name} is not a finite number")
        positive = ("vin", "vref", "cfly", "settling", "r_string")
        for name in positive:
            if getattr(self, name) <= 0:
                raise ModelError(f"parameter {name} must be positive")
        for name in ("c_top", "c_bottom", "q_drive", "q_clock", "i_bias", "i_comp_low", "i_comp_high", "q_call"):
            if getattr(self, name) < 0:
                raise ModelError(f"parameter {name} is negative")
        if len(self.ratios) != 16 or not all(0 < ratio < 1 for ratio in self.ratios):
            raise ModelError("the divider needs 16 ratios between 0 and 1")
        if not self.release or any(b[0] <= a[0] for a, b in zip(self.release, self.release[1:])):
            raise ModelError("release times need overdrives in rising order")
        return self


def release_time(parameters, overdrive):
    """Release after a step to overdrive at FB, by linear interpolation in the measured points."""
    points = parameters.release
    if overdrive <= points[0][0]:
        return points[0][1]
    for (x0, y0), (x1, y1) in zip(points, points[1:]):
        if overdrive <= x1:
            return y0 + (y1 - y0) * (overdrive - x0) / (x1 - x0)
    return points[-1][1]


# BURST CHARGE

def flying_charge(parameters, vout):
    """Charge that VIN gives to CFLY in one burst, and that CFLY gives again to VOUT in phase 2."""
    swing = parameters.vin - 2 * vout
    if swing <= 0:
        raise ModelError(f"no charge moves at {parameters.vin:.3f} V in and {vout:.4f} V out")
    return parameters.settling * parameters.cfly * swing


def burst_charges(parameters, vout):
    """Charge from VIN into the stage, and charge delivered to VOUT, in one burst. CT swings from VOUT to
    VIN and back, so its plate charge comes from VIN and returns to VOUT. CB swings from 0 to VOUT and
    back, so its plate charge comes from VOUT and goes to ground."""
    flying = flying_charge(parameters, vout)
    top = parameters.c_top * (parameters.vin - vout)
    bottom = parameters.c_bottom * vout
    return flying + top, 2 * flying + top - bottom


# OUTPUT

def threshold(parameters, code):
    """VOUT at which the comparator calls for charge."""
    return (parameters.vref + parameters.offset) / parameters.ratios[code]


def operating_point(parameters, iload, code=8):
    """Bursts per call, mean output and ripple of the regulated output under PFM.

    After a call is detected the output droops until its first burst lands, half a clock period on
    average and a whole one at worst, then steps by the burst charge on C_LOAD. A call takes a second
    burst when the comparator has not released by the next clock edge."""
    trip = threshold(parameters, code)
    vout = trip
    for _ in range(20):
        delivered = burst_charges(parameters, vout)[1]
        step = delivered / C_LOAD
        droop_rate = (iload + vout / parameters.r_string) / C_LOAD
        overdrive = (step - droop_rate * LANDING) * parameters.ratios[code]
        late = LANDING + release_time(parameters, max(overdrive, 0.0))
        bursts = 1 + math.floor(late * CLOCK_HZ)
        wait_mean = 0.5 / CLOCK_HZ + LANDING
        low_mean = trip - droop_rate * wait_mean
        high_mean = low_mean + bursts * step
        new_vout = 0.5 * (low_mean + high_mean)
        if abs(new_vout - vout) < 1e-6:
            vout = new_vout
            break
        vout = new_vout
    ripple = bursts * step + droop_rate * (1 / CLOCK_HZ + LANDING)
    return {"vout": vout, "bursts": bursts, "ripple": ripple, "trip": trip}


# LOSSES

def losses(parameters, iload, code=8):
    """Power of each loss term in W, with the output power and the operating point."""
    point = operating_point(parameters, iload, code)
    vout, vin = point["vout"], parameters.vin
    i_divider = vout / parameters.r_string
    charge_in, charge_out = burst_charges(parameters, vout)
    burst_rate = (iload + i_divider) / charge_out
    call_rate = burst_rate / point["bursts"]
    flying = flying_charge(parameters, vout)

    # COMP is high from the trip until the release after the last burst of the call
    high_time = point["bursts"] / CLOCK_HZ
    duty_high = min(1.0, call_rate * high_time)
    i_comparator = parameters.i_comp_low + (parameters.i_comp_high - parameters.i_comp_low) * duty_high

    terms = {
        "charge_sharing": burst_rate * flying * (vin - 2 * vout),
        "top_plate": burst_rate * parameters.c_top * (vin - vout) ** 2,
        "bottom_plate": burst_rate * parameters.c_bottom * vout ** 2,
        "drive": vin * burst_rate * parameters.q_drive,
        "clock": vin * CLOCK_HZ * parameters.q_clock,
        "bias": vin * parameters.i_bias,
        "comparator": vin * (i_comparator + call_rate * parameters.q_call),
        "divider": vout * i_divider,
    }
    return {
        "terms": terms,
        "p_out": vout * iload,
        "p_in_stage": vin * burst_rate * charge_in,
        "burst_rate": burst_rate,
        **point,
    }


def efficiency(parameters, iload, code=8):
    """Output power over output power plus every loss, in percent."""
    result = losses(parameters, iload, code)
    p_in = result["p_out"] + sum(result["terms"].values())
    return 100.0 * result["p_out"] / p_in


def input_power(parameters, iload, code=8):
    result = losses(parameters, iload, code)
    return result["p_out"] + sum(result["terms"].values())


# ERRORS

def trim_reach(parameters):
    """Output threshold at codes 0 and 15 less the one at mid-code, and the mean step a code."""
    middle = threshold(parameters, 8)
    low, high = threshold(parameters, 0) - middle, threshold(parameters, 15) - middle
    return low, high, (high - low) / 15


def noise_ratio(parameters):
    """Comparator noise over the FB travel of one trip edge. Above 1, noise can add edges on COMP. The
    noise is an estimate from .noise at the DC trip, since ngspice has no periodic noise analysis."""
    if not (math.isfinite(parameters.noise) and math.isfinite(parameters.trip_edge)) or parameters.trip_edge <= 0:
        raise ModelError("noise and trip edge travel are needed for the ratio")
    return parameters.noise / parameters.trip_edge
