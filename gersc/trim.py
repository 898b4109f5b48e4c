"""Production trim of the output: measure at mid-code, program, verify, then check over supply and load."""
import os
import subprocess
import sys

from gersc.measure import MeasureError, crossings, load_columns, mean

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
# How long a run may go on, in call periods of each load and 1 us more beyond its window: the first
# try, then the longer one. The bench ends the run itself at the call that closes its last window, so
# this only bounds it. The first call after the load step can come 1.45 periods after it (slow samples
# 2 and 3 at 2.7 V in the CI run of d0cdf20, when the step followed a burst).
SPARES = ((2.0, 2.0), (4.0, 3.2))
VREF = 0.6               # V
HOLD = 4e-6              # s, FB held at the string's nominal ratio of VOUT while the supply ramps and the bias starts
SETTLE = 6e-6            # s, the hold and the catch-up bursts after it
VOUT_START = 1.09        # V, just below the output, so the first bursts come during the hold
CFLY = 10e-12
CLOCK_PERIOD = 0.5e-6
CALL_FLOOR = 2e-6
LIGHT_ARM = 0.3e-6       # s, so that a call in progress at the step is not taken as the first light call
STEP_SKEW = 50e-9        # s, between the closing call that the analysis finds and the bench's latch
STEP_ABOVE_TRIP = 4e-3   # V, about twice the trip's fall between the heavy and the light droop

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

{windows}
.tran 5n {stop:.3e}
.control
save v(vout) v(vin) v(xdut.g2) {saved}
stop when v({last}) > 0.5
run
set wr_singlescale
set wr_vecnames
option numdgt=15
wrdata {name}.dat v(vout) v(vin) v(xdut.g2) {saved}
rusage time
.endc
.end
"""


# Each window runs from the first call after its start to the first call one window length later. The
# bench finds those calls as the analysis does and ends the run at the call that closes the last window,
# so no run goes on past what it measures.
WINDOWS = """
* WINDOWS OF THE BENCH, BENCH ELEMENTS ONLY
* A call starts at a burst that begins 0.6 us or more after the last one ended. RECENT charges while
* G2 is high and falls 1 V a microsecond after it; each latch is a switch onto 1 pF, and each ramp
* counts 1 V a microsecond from its latch.
vone one 0 1
bburst burst 0 v = v(xdut.g2) > {half:.3f}
srecent recent one burst 0 swrecent
crecent recent 0 1p
brecent recent 0 i = 1e-6 * min(1, max(v(recent), 0) / 0.05)
bcall callstart 0 v = v(burst) * (v(recent) < 0.4)
.model swrecent sw vt=0.5 vh=0.1 ron=20k roff=1e15
"""
# Each window latches ARMED at the first call that its condition lets through, counts from it on RAMP,
# and latches DONE at the first call one window length later.
WINDOW = """
b{name}arm {name}armon 0 v = v(callstart) * ({condition})
s{name}arm {name}armed one {name}armon 0 swhold
c{name}arm {name}armed 0 1p
b{name}ramp 0 {name}ramp i = 1e-6 * (v({name}armed) > 0.5)
c{name}ramp {name}ramp 0 1p
b{name}done {name}doneon 0 v = v(callstart) * (v({name}ramp) > {length_us:.3f})
s{name}done {name}done one {name}doneon 0 swhold
c{name}done {name}done 0 1p
"""
# A step at a call would leave the output one whole burst above the trip, and the light load then takes
# a whole light period to bring the first call. The bench steps instead when the output, falling at the
# heavy load, comes within STEP_ABOVE_TRIP of the level at which COMP rose in the last call, so the
# first light call follows in a few microseconds.
LIGHT_WINDOW = """
* LOAD STEP, once the first window has closed and VOUT falls to {above_mv:.1f} mV above the last trip
* TRACK follows VOUT while COMP is low and holds at its rise, and TRIP takes that level while COMP is high.
bfirst vout 0 i={extra:.3e}*(1-min(1, max(v(stepped), 0)))*min(1, max(v(vout), 0)/0.2)
etrack tracksrc 0 vout 0 1
bcomphigh comphigh 0 v = v(xdut.comp) > {half:.3f}
bcomplow complow 0 v = v(xdut.comp) <= {half:.3f}
strack track tracksrc complow 0 swhold
ctrack track 0 1p
etrip tripsrc 0 track 0 1
strip trip tripsrc comphigh 0 swhold
ctrip trip 0 1p
bstep stepon 0 v = (v(firstdone) > 0.5) * v(complow) * (v(vout) < v(trip) + {above:.4f})
sstep stepped one stepon 0 swhold
cstep stepped 0 1p

* SECOND WINDOW, from the first call {arm_us:.1f} us or more after the step
bstepramp 0 stepramp i = 1e-6 * (v(stepped) > 0.5)
cstepramp stepramp 0 1p
"""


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


def bound(vdd, loads, spares):
    """Latest end of a run: the settling time, then each window with its spare calls."""
    return SETTLE + sum(window_length(vdd, iload) + spare * call_period(vdd, iload) + 1e-6
                        for iload, spare in zip(loads, spares))


def closing(starts, earliest, length):
    """First call at or after earliest, and the first call at least length after it."""
    later = [call for call in starts if call >= earliest]
    if not later:
        raise ShortRun(f"no call starts after {earliest:.3e} s")
    closed = [call for call in later if call >= later[0] + length]
    if not closed:
        raise ShortRun(f"the calls after {later[0]:.3e} s span less than {length:.3e} s")
    return later[0], closed[0]


def burst_means(path, vdd, loads):
    """Mean output over whole calls at each load: from SETTLE, then from the first call after the load
    step, which the bench makes once the first window has closed."""
    names = ["v(vout)", "v(vin)", "v(xdut.g2)"] + (["v(stepped)"] if len(loads) > 1 else [])
    columns = load_columns(path, names)
    time, vout = columns["time"], columns["v(vout)"]
    threshold = 0.5 * float(columns["v(vin)"].max())
    starts = call_starts(list(crossings(time, columns["v(xdut.g2)"], threshold, 1)))

    start, stop = closing(starts, SETTLE, window_length(vdd, loads[0]))
    means = [mean(time, vout, start, stop)]
    if len(loads) == 1:
        return means

    steps = crossings(time, columns["v(stepped)"], 0.5, 1)
    if len(steps) == 0:
        raise ShortRun("the bench never stepped the load")
    step = float(steps[0])
    if step < stop - STEP_SKEW:
        raise MeasureError(f"the load stepped at {step:.4e} s, before the call that closes the first "
                           f"window ({stop:.4e} s)")
    start, stop = closing(starts, step + LIGHT_ARM, window_length(vdd, loads[1]))
    means.append(mean(time, vout, start, stop))
    return means


class Tester:
    """Runs transients of the whole converter with this sample's mismatch, one at a time and each in a
    folder of its own."""

    def __init__(self, folder, header, netlist, root, ngspice="ngspice"):
        self.folder, self.header, self.netlist, self.root = folder, header, netlist, root
        self.ngspice = ngspice
        self.runs = 0

    def measure(self, vdd, temp, iload, code):
        return self.measure_loads(vdd, temp, code, (iload,))[0]

    def measure_loads(self, vdd, temp, code, loads):
        """Mean output at each load in turn, in one run. A run whose last window was not complete by
        its end is run again, longer."""
        for spares in SPARES:
            try:
                return self._finish(*self._start(vdd, temp, code, loads, spares))
            except ShortRun:
                if spares == SPARES[-1]:
                    raise

    def _start(self, vdd, temp, code, loads, spares):
        self.runs += 1
        name = f"trim{self.runs:02d}"
        folder = os.path.join(self.folder, name)
        os.makedirs(folder, exist_ok=True)
        windows = WINDOWS.format(half=vdd / 2) + f"\n* FIRST WINDOW, from the first call after {SETTLE:.2e} s"
        windows += WINDOW.format(name="first", condition=f"time > {SETTLE:.3e}",
                                 length_us=1e6 * window_length(vdd, loads[0]))
        saved = ["firstdone"]
        if len(loads) > 1:
            windows += LIGHT_WINDOW.format(half=vdd / 2, extra=loads[0] - loads[1], above=STEP_ABOVE_TRIP,
                                           above_mv=1e3 * STEP_ABOVE_TRIP, arm_us=1e6 * LIGHT_ARM)
            windows += WINDOW.format(name="light", condition=f"v(stepramp) > {1e6 * LIGHT_ARM:.3f}",
                                     length_us=1e6 * window_length(vdd, loads[1]))
            saved += ["stepped", "lightdone"]
        ratio = nominal_ratio(code)
        deck = DECK.format(name=name, header=self.header, netlist=self.netlist, root=self.root, temp=temp,
                           vdd=vdd, code=code, vout=VOUT_START, fb=f"{VOUT_START * ratio:.4f}", ratio=ratio,
                           hold=HOLD, release=HOLD + 0.1e-6, last_load=loads[-1], windows=windows,
                           stop=bound(vdd, loads, spares), last=saved[-1],
                           saved=" ".join(f"v({node})" for node in saved))
        with open(os.path.join(folder, f"{name}.sp"), "w") as handle:
            handle.write(deck)
        process = subprocess.Popen([self.ngspice, "-b", "-o", f"{name}.log", f"{name}.sp"], cwd=folder,
                                   stdin=subprocess.DEVNULL, stdout=subprocess.DEVNULL,
                                   stderr=subprocess.DEVNULL)
        return process, folder, name, vdd, loads

    def _finish(self, process, folder, name, vdd, loads):
        if process.wait() != 0:
            raise MeasureError(f"ngspice failed on {name}.sp, see {name}/{name}.log")
        check_log(os.path.join(folder, f"{name}.log"))
        return burst_means(os.path.join(folder, f"{name}.dat"), vdd, loads)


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
