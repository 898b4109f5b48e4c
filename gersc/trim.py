"""Production trim of the output: measure at mid-code, program, verify, then check over supply and load."""
import os
import subprocess
import sys

from gersc.measure import MeasureError, burst_window, crossings, load_columns, mean

TARGET = 1.100           # V
STEP = 0.005             # V per code
MID_CODE = 8
CODES = 16
TOLERANCE = 0.004        # V, verified error that passes without a second insertion
TRIM_VDD = 3.0
TRIM_TEMP = 27
TRIM_LOAD = 10e-6
# The mean output at 1 uA sits 6.5 to 8.0 mV above the mean at 10 uA (3.0 V, code 8, trim runs at tt
# and fast), so the trim aims the 10 uA mean half of that below the target to centre the load range.
LOAD_OFFSET = 0.0035     # V
AIM = TARGET - LOAD_OFFSET
CHECK_LOADS = (1e-6, 10e-6)
CHECK_VDD = (2.7, 3.3)
CHECK_TEMPS = {"tt": (27,), "slow": (0,), "fast": (70,)}
SPARE_PERIODS = (1.4, 3.2)
SETTLE = 20e-6           # supply ramp, bias start-up with the tail of NCAS, catch-up bursts from 1.05 V
CFLY = 10e-12

# A failed operating point silently becomes a transient one, which leaves the latches undefined.
REFUSED = ("Transient op started", "Timestep too small")
FINISHED = "Total analysis time"

DECK = """Gersc trim run {name}
.include {header}
.include {netlist}
.include {root}/spice/gersc.spice
.include {root}/benches/fixture.spi
.temp {temp}
.param vdd={vdd}
.param iload={iload}
.param code={code}
.param vstart=0
.ic v(vout)=1.05 v(vpin)=1.05 v(xdut.xpower.ct)=1.05 v(xdut.xpower.cb)=0 v(xdut.fb)=0.573
.tran 5n {stop}
.control
save v(vout) v(vin) v(xdut.g2)
run
set wr_singlescale
set wr_vecnames
option numdgt=15
wrdata {name}.dat v(vout) v(vin) v(xdut.g2)
rusage time
.endc
.end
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


def check_log(path):
    """Refuses a run that fell back to a transient operating point, stopped early or left no log."""
    try:
        with open(path, errors="replace") as handle:
            text = handle.read()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    for marker in REFUSED:
        if marker in text:
            raise MeasureError(f"{os.path.basename(path)}: {marker}")
    if FINISHED not in text:
        raise MeasureError(f"{os.path.basename(path)} shows no finished analysis")


class ShortRun(MeasureError):
    """The run ended before the window of whole calls was complete."""


def burst_mean(path, length):
    columns = load_columns(path, ["v(vout)", "v(vin)", "v(xdut.g2)"])
    time = columns["time"]
    threshold = 0.5 * float(columns["v(vin)"].max())
    starts = call_starts(list(crossings(time, columns["v(xdut.g2)"], threshold, 1)))
    try:
        start, stop = burst_window(starts, SETTLE, length)
    except MeasureError as error:
        raise ShortRun(str(error)) from error
    return mean(time, columns["v(vout)"], start, stop)


class Tester:
    """Runs one transient of the whole converter for each measurement, with this sample's mismatch."""

    def __init__(self, folder, header, netlist, root, ngspice="ngspice"):
        self.folder, self.header, self.netlist, self.root = folder, header, netlist, root
        self.ngspice = ngspice
        self.runs = 0

    def measure(self, vdd, temp, iload, code):
        # The window spans whole calls, at least 6 us of them at heavy load. The first call waits for
        # the catch-up overshoot to droop away. Most runs end with less than one and a half spare
        # periods; a call of two or three bursts, or a slow corner, needs the longer run that follows.
        period = burst_period(vdd, iload)
        length = max(0.8 * period, min(6e-6, 4 * period))
        for spare in SPARE_PERIODS:
            try:
                return self._run(vdd, temp, iload, code, length, SETTLE + length + spare * period + 2e-6)
            except ShortRun:
                if spare == SPARE_PERIODS[-1]:
                    raise

    def _run(self, vdd, temp, iload, code, length, stop):
        self.runs += 1
        name = f"trim{self.runs:02d}"
        deck = DECK.format(name=name, header=self.header, netlist=self.netlist, root=self.root, temp=temp,
                           vdd=vdd, iload=iload, code=code, stop=f"{stop:.3e}")
        path = os.path.join(self.folder, f"{name}.sp")
        with open(path, "w") as handle:
            handle.write(deck)
        result = subprocess.run([self.ngspice, "-b", "-o", f"{name}.log", f"{name}.sp"], cwd=self.folder,
                                capture_output=True, text=True)
        if result.returncode != 0:
            raise MeasureError(f"ngspice failed on {name}.sp, see {name}.log")
        check_log(os.path.join(self.folder, f"{name}.log"))
        return burst_mean(os.path.join(self.folder, f"{name}.dat"), length)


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
        errors = [tester.measure(vdd, temp, iload, code) - TARGET
                  for temp in CHECK_TEMPS[corner] for vdd in CHECK_VDD for iload in CHECK_LOADS]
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
