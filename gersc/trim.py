"""Production trim of the output: measure at mid-code, program, verify, then check over supply and load."""
import os
import subprocess
import sys

from gersc.measure import MeasureError, burst_window, crossings, load_columns, mean

TARGET = 1.100           # V
STEP = 0.005             # V per code as designed; the output moves 4.67 mV a code at tt, and the second insertion measures it
MID_CODE = 8
CODES = 16
TOLERANCE = 0.004        # V, verified error that passes without a second insertion
TRIM_VDD = 3.0
TRIM_TEMP = 27
TRIM_LOAD = 10e-6
# At tt the four checks span from about 1 mV below to 8 mV above the mean at 3.0 V and 10 uA: the mean
# at 1 uA sits 2.4 to 5.3 mV above the 10 uA mean at 2.7 V, and 6.4 to 7.8 mV above it at 3.3 V (trim
# runs of the five typical samples). The trim aims the 10 uA mean at the centre of that span.
LOAD_OFFSET = 0.0035     # V
AIM = TARGET - LOAD_OFFSET
CHECK_LOADS = (10e-6, 1e-6)    # measured in this order in one run, the heavier load first
CHECK_VDD = (2.7, 3.3)
CHECK_TEMPS = {"tt": (27,), "slow": (0,), "fast": (70,)}
# Spare time after each window, in call periods of its load and 1 us more: the first try, then the
# longer one. The light window is one period from the first call after the step. That call can come
# 1.45 periods after the step (slow samples 2 and 3 at 2.7 V in the CI run of d0cdf20, when the step
# follows a burst), and the first try's 1.4 periods then missed the window and the run was repeated.
# The first try ends early at the burst that closes the light window, so its planned end only bounds it.
SPARES = ((2.0, 2.0), (4.0, 3.2))
VREF = 0.6               # V
HOLD = 4e-6              # s, FB held at the string's nominal ratio of VOUT while the supply ramps and the bias starts
SETTLE = 6e-6            # s, the hold and the catch-up bursts after it
VOUT_START = 1.09        # V, just below the output, so the first bursts come during the hold
CFLY = 10e-12
CLOCK_PERIOD = 0.5e-6
CALL_FLOOR = 2e-6

# A failed operating point silently becomes a transient one, which leaves the latches undefined. An
# error line means a part of the deck was not taken, as when the early end's node was not saved.
REFUSED = ("Transient op started", "Timestep too small", "Error:")
FINISHED = "Total analysis time"

DECK = """Gersc trim run {name}
.include {header}
.include {netlist}
.include {root}/spice/gersc.spice
.include {root}/benches/fixture.spi
.temp {temp}
.param vdd={vdd}
.param iload={last_load}
.param code={code}
.param vstart=0
* KLU: the 58 trim runs of a whole sign-off ran through with it, 6% faster and within 0.02 mV of the
* sparse solver's errors. One of the other 15 runs of the whole converter stopped with it, so the
* other benches keep the sparse solver.
.option klu
.ic v(vout)={vout} v(vpin)={vout} v(xdut.xpower.ct)={vout} v(xdut.xpower.cb)=0 v(xdut.fb)={fb}

* START-UP AID OF THE BENCH
* While the supply ramps and the bias starts, FB rises by about 15 mV as the comparator's input pair
* and the divider's trim lines come up (trim runs at tt), and then relaxes through the string with
* about 7 us. Until {hold:.2e} s a switch holds FB at the string's nominal ratio of VOUT for this code;
* from then on it is open at 1e15 ohm.
ehold fbhold 0 vout 0 {ratio:.6f}
shold xdut.fb fbhold holdon 0 swhold
vhold holdon 0 pwl(0 1 {hold:.3e} 1 {release:.3e} 0)
.model swhold sw vt=0.5 vh=0.1 ron=1k roff=1e15

* LOAD STEP OF THE BENCH, from the first load to iload at {step:.3e} s
bfirst vout 0 i={extra:.3e}*v(firston)*min(1, max(v(vout), 0)/0.2)
vfirst firston 0 pwl(0 1 {step:.3e} 1 {step_end:.3e} 0)
{early_end}
.tran 5n {stop:.3e}
.control
save v(vout) v(vin) v(xdut.g2){stop_save}
{stop_when}run
set wr_singlescale
set wr_vecnames
option numdgt=15
wrdata {name}.dat v(vout) v(vin) v(xdut.g2)
rusage time
.endc
.end
"""


# The light window is one call period from the first call after the step. Its first call comes anywhere
# within a period of the step, so a run planned for the worst case ends on average 0.8 period later than
# it needs to. Bench elements end it at the first burst one window length after the first burst that comes
# 2 us or more after the step, which is later than every burst of a call in progress at the step.
EARLY_END = """
* EARLY END OF THE RUN, BENCH ELEMENTS ONLY
* ENDARMED latches at the first burst from {arm:.3e} s; ENDRAMP then counts 1 V a microsecond, and
* ENDNOW rises at the first burst after it passes {light_us:.3f}, which stops the run.
benarm endarmon 0 v = (time > {arm:.3e}) * (v(xdut.g2) > {half:.3f})
senarm endarmed endarmsrc endarmon 0 swhold
venarm endarmsrc 0 1
cenarm endarmed 0 1p
benramp 0 endramp i = 1e-6 * (v(endarmed) > 0.5)
cenramp endramp 0 1p
bennow endnow 0 v = (v(endramp) > {light_us:.3f}) * (v(xdut.g2) > {half:.3f})
"""
STOP_WHEN = "stop when v(endnow) > 0.5\n"
ARM_AFTER = 2e-6


def code_for(mean_output, code, step=STEP, aim=TARGET):
    """Code that moves the mean output to aim, within the trim's reach."""
    return max(0, min(CODES - 1, code + round((aim - mean_output) / step)))


def worst(errors):
    """The error of largest magnitude, keeping its sign."""
    if not errors:
        raise MeasureError("no verification error was measured")
    return max(errors, key=abs)


def call_starts(starts, gap=0.75e-6):
    """First burst of each call: bursts on neighbouring clock edges belong to one call."""
    calls = [start for index, start in enumerate(starts) if index == 0 or start - starts[index - 1] > gap]
    return calls


def burst_period(vdd, iload):
    """Expected time between calls, from the charge that one burst delivers."""
    return 2 * CFLY * (vdd - 2 * TARGET) / iload


def check_log(path, allowed=()):
    """Refuses a run that fell back to a transient operating point, stopped, printed an error or left no
    log. A deck that checks its own operating point may name markers in allowed."""
    try:
        with open(path, errors="replace") as handle:
            text = handle.read()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    for marker in REFUSED:
        if marker in text and marker not in allowed:
            raise MeasureError(f"{os.path.basename(path)}: {marker}")
    if FINISHED not in text:
        raise MeasureError(f"{os.path.basename(path)} shows no finished analysis")


class ShortRun(MeasureError):
    """The run ended, or its load stepped, before a window of whole calls was complete."""


def nominal_ratio(code, step=STEP):
    """FB over VOUT of the string as drawn, at a code: VREF at the target, step a code."""
    return VREF / (TARGET + (code - MID_CODE) * step)


def window_length(vdd, iload):
    """At least 6 us of whole calls at heavy load, one whole period at light load. Calls start on clock
    edges, so a quarter of a clock period is taken off: calls exactly that far apart close the window."""
    period = burst_period(vdd, iload)
    return max(0.8 * period, min(6e-6, 4 * period)) - 0.25 * CLOCK_PERIOD


def call_period(vdd, iload):
    """Expected time between calls. At low supply and heavy load a call takes two or three bursts and
    comes every 2 to 3 us, so the period is taken as at least CALL_FLOOR."""
    return max(burst_period(vdd, iload), CALL_FLOOR)


def plan(vdd, loads, spares):
    """Time of the load step and end of the run, for windows of whole calls at each load in turn."""
    first = SETTLE + window_length(vdd, loads[0]) + spares[0] * call_period(vdd, loads[0]) + 1e-6
    if len(loads) == 1:
        return first, first
    return first, first + window_length(vdd, loads[1]) + spares[1] * call_period(vdd, loads[1]) + 1e-6


def burst_means(path, vdd, loads, step):
    """Mean output over whole calls at each load: from SETTLE to the step, then after the step."""
    columns = load_columns(path, ["v(vout)", "v(vin)", "v(xdut.g2)"])
    time = columns["time"]
    threshold = 0.5 * float(columns["v(vin)"].max())
    starts = call_starts(list(crossings(time, columns["v(xdut.g2)"], threshold, 1)))
    means = []
    for index, iload in enumerate(loads):
        earliest = SETTLE if index == 0 else step
        try:
            start, stop = burst_window(starts, earliest, window_length(vdd, iload))
        except MeasureError as error:
            raise ShortRun(str(error)) from error
        if index == 0 and len(loads) > 1:
            before = [call for call in starts if start + window_length(vdd, iload) <= call <= step]
            if not before:
                raise ShortRun(f"the window from {start:.3e} s is not complete before the load step")
            stop = before[0]
        means.append(mean(time, columns["v(vout)"], start, stop))
    return means


class Tester:
    """Runs one transient of the whole converter for each supply, with this sample's mismatch."""

    def __init__(self, folder, header, netlist, root, ngspice="ngspice"):
        self.folder, self.header, self.netlist, self.root = folder, header, netlist, root
        self.ngspice = ngspice
        self.runs = 0

    def measure(self, vdd, temp, iload, code):
        return self.measure_loads(vdd, temp, code, (iload,))[0]

    def measure_loads(self, vdd, temp, code, loads):
        """Mean output at each load in turn, in one run. The first window waits for the end of the
        start-up aid and the catch-up bursts; the window after the load step starts at the first call
        after it, which brings the output to the threshold as in the steady state. Most runs end with
        the first spare; a call of two or three bursts, or a slow corner, needs the longer run."""
        for spares in SPARES:
            try:
                return self._run(vdd, temp, code, loads, spares)
            except ShortRun:
                if spares == SPARES[-1]:
                    raise

    def _run(self, vdd, temp, code, loads, spares):
        self.runs += 1
        name = f"trim{self.runs:02d}"
        step, stop = plan(vdd, loads, spares)
        ratio = nominal_ratio(code)
        early_end, stop_when, stop_save = "", "", ""
        if len(loads) > 1 and spares == SPARES[0]:
            early_end = EARLY_END.format(arm=step + ARM_AFTER, half=vdd / 2,
                                         light_us=1e6 * window_length(vdd, loads[-1]))
            stop_when, stop_save = STOP_WHEN, " v(endnow)"
        deck = DECK.format(name=name, header=self.header, netlist=self.netlist, root=self.root, temp=temp,
                           vdd=vdd, code=code, vout=VOUT_START, fb=f"{VOUT_START * ratio:.4f}", ratio=ratio,
                           hold=HOLD, release=HOLD + 0.1e-6, last_load=loads[-1], extra=loads[0] - loads[-1],
                           step=step, step_end=step + 10e-9, stop=stop, early_end=early_end,
                           stop_when=stop_when, stop_save=stop_save)
        path = os.path.join(self.folder, f"{name}.sp")
        with open(path, "w") as handle:
            handle.write(deck)
        result = subprocess.run([self.ngspice, "-b", "-o", f"{name}.log", f"{name}.sp"], cwd=self.folder,
                                capture_output=True, text=True)
        if result.returncode != 0:
            raise MeasureError(f"ngspice failed on {name}.sp, see {name}.log")
        check_log(os.path.join(self.folder, f"{name}.log"))
        return burst_means(os.path.join(self.folder, f"{name}.dat"), vdd, loads, step)


def production_trim(tester):
    """Returns the programmed code and the insertions used (3 when two were not enough)."""

    measured = {}

    def mean_at(code):
        if code not in measured:
            measured[code] = tester.measure(TRIM_VDD, TRIM_TEMP, TRIM_LOAD, code)
        return measured[code]

    # FIRST INSERTION
    middle = mean_at(MID_CODE)
    code = code_for(middle, MID_CODE, aim=AIM)
    verified = mean_at(code)
    if abs(verified - AIM) <= TOLERANCE:
        return code, 1

    # SECOND INSERTION
    # The step is taken from the two codes already measured, because a step far from 5 mV is what
    # most often leaves the first code outside the tolerance. Codes next to each other give no step:
    # two means 1 code apart differ by about 2 mV of measurement scatter, which is half a step.
    step = STEP
    if abs(code - MID_CODE) >= 2:
        step = (verified - middle) / (code - MID_CODE)
        if step <= 0.2 * STEP:
            step = STEP
    code = code_for(verified, code, step, aim=AIM)
    verified = mean_at(code)
    return code, 2 if abs(verified - AIM) <= TOLERANCE else 3


def main():
    try:
        folder = os.environ["SIGNOFF_DIR"]
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        corner = os.environ["SIGNOFF_CORNER"]
    except KeyError as error:
        print(f"trim: {error.args[0]} is not set", file=sys.stderr)
        return 2
    if corner not in CHECK_TEMPS:
        print(f"trim: no check temperatures for the corner {corner}", file=sys.stderr)
        return 2
    tester = Tester(folder, header, netlist, os.getcwd())
    try:
        code, insertions = production_trim(tester)
        errors = [value - TARGET for temp in CHECK_TEMPS[corner] for vdd in CHECK_VDD
                  for value in tester.measure_loads(vdd, temp, code, CHECK_LOADS)]
        error = worst(errors)
    except MeasureError as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1
    print(f"code = {code}")
    print(f"insertions = {insertions}")
    print(f"error_mv = {1e3 * error:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
