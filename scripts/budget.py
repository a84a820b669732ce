#!/usr/bin/env python3
import math
import os
import re
import resource
import subprocess
import sys

import numpy

ROOT = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

F_REF = 100e6
WORD = 24.37
FRACTION_BITS = 20
F_LOW = 1e4
F_HIGH = 50e6
VC_MARGIN = 0.35
BAND_GUESS = 7
BAND_STEP = 1.065
KICKS = 20
KICK_SPACING = 2
KICK_CHARGE = 2e-15
KICK_EDGE = 5e-12
BIAS_POINTS = 24
RING_NODES = ("o1a", "o1b", "o2a", "o2b", "o3a", "o3b")
STEPS_FREQUENCY = 50
STEPS_JITTER = 200
MASH_SAMPLES = 1 << 18
MASH_SEGMENT = 1 << 14
TRAIN_FROM = 4096
PUSH_STEP = 0.02
TRAIN_CYCLES = 48
TRAIN_SETTLE = 6

# The reference is external to the IP. Its phase noise is an assumption of the budget, typical of
# a 100 MHz crystal oscillator: -140 dBc/Hz at 10 kHz, falling 10 dB a decade to a -155 dBc/Hz
# floor.
REFERENCE_AT_10K_DBC = -140.0
REFERENCE_FLOOR_DBC = -155.0

K_BOLTZMANN = 1.380649e-23
Q_ELECTRON = 1.602176634e-19


class BudgetError(Exception):
    pass


# numbers and files

def finite(values, what):
    array = numpy.asarray(values, dtype=float)
    if array.size == 0 or not numpy.all(numpy.isfinite(array)):
        raise BudgetError(f"{what}: not a finite number in {values!r}")
    return array


def read_table(path):
    if not os.path.exists(path):
        raise BudgetError(f"{path} is missing")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if len(lines) < 3:
        raise BudgetError(f"{path} holds {len(lines)} lines, too few for a table")
    names = lines[0]
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise BudgetError(f"{path} line {number}: {len(fields)} fields under {len(names)} names")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise BudgetError(f"{path} line {number}: '{' '.join(fields)}' is not numbers")
    data = finite(rows, path)
    return {name: data[:, index] for index, name in enumerate(names)}


def read_raw(path):
    if not os.path.exists(path):
        raise BudgetError(f"{path} is missing")
    with open(path) as handle:
        lines = handle.read().splitlines()
    count_vars = count_points = None
    names = []
    complex_data = False
    index = 0
    while index < len(lines):
        line = lines[index]
        if line.startswith("Flags:"):
            complex_data = "complex" in line
        elif line.startswith("No. Variables:"):
            count_vars = int(line.split(":")[1])
        elif line.startswith("No. Points:"):
            count_points = int(line.split(":")[1])
        elif line.startswith("Variables:"):
            if count_vars is None:
                raise BudgetError(f"{path}: variables before their count")
            for offset in range(count_vars):
                fields = lines[index + 1 + offset].split()
                if len(fields) < 3:
                    raise BudgetError(f"{path}: garbled variable line '{lines[index + 1 + offset]}'")
                names.append(fields[1])
            index += count_vars
        elif line.startswith("Values:"):
            index += 1
            break
        index += 1
    else:
        raise BudgetError(f"{path} has no values")
    if not count_vars or not count_points or len(names) != count_vars:
        raise BudgetError(f"{path}: no variables or points in its header")
    tokens = " ".join(lines[index:]).split()
    values = []
    for token in tokens:
        if complex_data:
            parts = token.split(",")
            if len(parts) != 2:
                continue
            try:
                values.append(complex(float(parts[0]), float(parts[1])))
            except ValueError:
                raise BudgetError(f"{path}: '{token}' is not a number")
        else:
            try:
                values.append(float(token))
            except ValueError:
                raise BudgetError(f"{path}: '{token}' is not a number")
    # each point starts with its index, which the real format writes as a field of its own
    if not complex_data:
        per_point = count_vars + 1
        if len(values) != per_point * count_points:
            raise BudgetError(f"{path}: {len(values)} numbers for {count_points} points of {count_vars} variables")
        data = numpy.array(values).reshape(count_points, per_point)[:, 1:]
    else:
        if len(values) != count_vars * count_points:
            raise BudgetError(f"{path}: {len(values)} numbers for {count_points} points of {count_vars} variables")
        data = numpy.array(values).reshape(count_points, count_vars)
    if not numpy.all(numpy.isfinite(data)):
        raise BudgetError(f"{path}: a value is not finite")
    return {name: data[:, column] for column, name in enumerate(names)}


def measures(log, names):
    values = {}
    for line in log.splitlines():
        match = re.match(r"^\s*@(\w+)\s+(\S+)\s*$", line)
        if match:
            values[match.group(1)] = match.group(2)
    result = {}
    for name in names:
        if name not in values:
            raise BudgetError(f"no {name} in the log")
        try:
            value = float(values[name])
        except ValueError:
            raise BudgetError(f"{name} reads '{values[name]}', not a number")
        if not math.isfinite(value):
            raise BudgetError(f"{name} reads '{values[name]}', not a number")
        result[name] = value
    return result


# waveforms

def crossings(times, values, level=0.0, direction="rise"):
    times = numpy.asarray(times)
    shifted = numpy.asarray(values) - level
    before, after = shifted[:-1], shifted[1:]
    if direction == "rise":
        index = numpy.nonzero((before < 0) & (after >= 0))[0]
    else:
        index = numpy.nonzero((before > 0) & (after <= 0))[0]
    share = before[index] / (before[index] - after[index])
    return times[index] + share * (times[index + 1] - times[index])


def frequency_after(times, values, settle, cycles):
    edges = crossings(times, values)
    edges = edges[edges > settle]
    if len(edges) < cycles + 1:
        raise BudgetError(f"{len(edges)} rising edges after {settle * 1e9:.2f} ns, {cycles + 1} needed")
    edges = edges[: cycles + 1]
    half = cycles // 2
    first = half / (edges[half] - edges[0])
    second = (cycles - half) / (edges[cycles] - edges[half])
    if abs(first / second - 1) > 0.002:
        raise BudgetError(f"the frequency still moves: {first / 1e9:.5f} and {second / 1e9:.5f} GHz in two halves")
    return cycles / (edges[cycles] - edges[0]), edges[0], edges[cycles]


def window_mean(times, values, start, stop):
    times = numpy.asarray(times)
    values = numpy.asarray(values)
    inside = (times >= start) & (times <= stop)
    if numpy.count_nonzero(inside) < 3:
        raise BudgetError("a window holds fewer than three samples")
    return numpy.trapezoid(values[inside], times[inside]) / (times[inside][-1] - times[inside][0])


# loop

def filter_impedance(frequency, r, c1, c2):
    s = 2j * math.pi * numpy.asarray(frequency, dtype=float)
    return 1 / (s * c2 + 1 / (r + 1 / (s * c1)))


def open_loop(frequency, loop):
    for name in ("icp", "kvco", "n", "r", "c1", "c2", "delay"):
        if name not in loop or not math.isfinite(loop[name]):
            raise BudgetError(f"loop: no finite {name}")
    for name in ("icp", "kvco", "n", "c1"):
        if loop[name] <= 0:
            raise BudgetError(f"loop: {name} must be positive, not {loop[name]}")
    frequency = numpy.asarray(frequency, dtype=float)
    s = 2j * math.pi * frequency
    impedance = 1 / (s * loop["c2"] + 1 / (loop["r"] + 1 / (s * loop["c1"])))
    return loop["icp"] * loop["kvco"] * impedance / (loop["n"] * s / (2 * math.pi)) / (2 * math.pi) \
        * numpy.exp(-s * loop["delay"])


def transfers(frequency, loop):
    gain = open_loop(frequency, loop)
    s = 2j * math.pi * numpy.asarray(frequency, dtype=float)
    impedance = filter_impedance(frequency, loop["r"], loop["c1"], loop["c2"])
    return {
        "reference": numpy.abs(loop["n"] * gain / (1 + gain)) ** 2,
        "oscillator": numpy.abs(1 / (1 + gain)) ** 2,
        "divider": numpy.abs(gain / (1 + gain)) ** 2,
        "current": numpy.abs(impedance * 2 * math.pi * loop["kvco"] / s / (1 + gain)) ** 2,
    }


def crossover(loop):
    low, high = 1e3, 1e9
    if abs(open_loop(low, loop)) < 1 or abs(open_loop(high, loop)) > 1:
        raise BudgetError("loop: the gain does not cross one between 1 kHz and 1 GHz")
    for _ in range(80):
        middle = math.sqrt(low * high)
        if abs(open_loop(middle, loop)) > 1:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def fit_filter(low_frequency, low_admittance, high_frequency, high_admittance):
    finite([low_frequency, high_frequency, low_admittance.real, low_admittance.imag,
            high_admittance.real, high_admittance.imag], "filter admittances")
    w_low = 2 * math.pi * low_frequency
    w_high = 2 * math.pi * high_frequency
    g_high, b_high = high_admittance.real, high_admittance.imag
    b_low = low_admittance.imag
    if b_low <= 0 or b_high <= 0 or g_high <= 0 or w_high <= w_low:
        raise BudgetError("the filter's admittance is not that of R, C1 and C2")
    r = 1 / g_high
    c2 = b_high / w_high
    c1 = b_low / w_low - c2
    for _ in range(200):
        if c1 <= 0:
            break
        x = w_high * r * c1
        c2 = (b_high - w_high * c1 / (1 + x * x)) / w_high
        root = 1 - 4 * g_high * g_high / (w_high * w_high * c1 * c1)
        if root < 0:
            break
        r = (1 + math.sqrt(root)) / (2 * g_high)
        x = w_low * r * c1
        following = (b_low / w_low - c2) * (1 + x * x)
        if abs(following - c1) < 1e-12 * c1:
            return r, following, c2
        c1 = following
    raise BudgetError("the filter fit did not converge to positive R, C1 and C2")


# noise

def integrated_jitter(frequency, phase_noise, carrier, low=F_LOW, high=F_HIGH):
    frequency = finite(frequency, "frequencies")
    phase_noise = finite(phase_noise, "phase noise")
    if frequency.shape != phase_noise.shape:
        raise BudgetError("the phase noise and its frequencies differ in length")
    if numpy.any(numpy.diff(frequency) <= 0) or frequency[0] > low * (1 + 1e-9) or frequency[-1] < high * (1 - 1e-9):
        raise BudgetError(f"the frequency grid must rise and cover {low:g} to {high:g} Hz")
    if numpy.any(phase_noise < 0):
        raise BudgetError("a phase noise density is negative")
    if carrier <= 0:
        raise BudgetError(f"the carrier must be positive, not {carrier}")
    inside = (frequency > low) & (frequency < high)
    ends = numpy.interp([low, high], frequency, phase_noise)
    grid = numpy.concatenate([[low], frequency[inside], [high]])
    density = numpy.concatenate([[ends[0]], phase_noise[inside], [ends[1]]])
    variance = numpy.trapezoid(density, grid)
    return math.sqrt(variance) / (2 * math.pi * carrier)


def dbc(phase_noise):
    return 10 * numpy.log10(numpy.maximum(numpy.asarray(phase_noise) / 2, 1e-300))


def reference_noise(frequency):
    frequency = numpy.asarray(frequency, dtype=float)
    slope = REFERENCE_AT_10K_DBC - 10 * numpy.log10(frequency / 1e4)
    return 2 * 10 ** (numpy.maximum(slope, REFERENCE_FLOOR_DBC) / 10)


def mash_closed_form(frequency, f_ref, order=2):
    frequency = numpy.asarray(frequency, dtype=float)
    shaping = (2 * numpy.sin(math.pi * frequency / f_ref)) ** (2 * (order - 1))
    return 2 * (2 * math.pi) ** 2 / (12 * f_ref) * shaping


def fraction_word(word):
    if not 20.0 <= word <= 28.0:
        raise BudgetError(f"the word {word} is outside 20.0 to 28.0")
    fraction = int(round((word - math.floor(word)) * (1 << FRACTION_BITS))) % (1 << FRACTION_BITS)
    return int(math.floor(word)), (fraction << 1) | 1, FRACTION_BITS + 1


def mash_sequence(word, samples):
    whole, step, bits = fraction_word(word)
    modulus = 1 << bits
    first = second = 0
    carry_before = 0
    output = numpy.empty(samples, dtype=numpy.int64)
    for index in range(samples):
        first += step
        carry_first = first >> bits
        first &= modulus - 1
        second += first
        carry_second = second >> bits
        second &= modulus - 1
        output[index] = carry_first + carry_second - carry_before
        carry_before = carry_second
    return whole, step / modulus, output


def mash_spectrum(word, f_ref, samples=MASH_SAMPLES, segment=MASH_SEGMENT):
    whole, fraction, output = mash_sequence(word, samples)
    if output.min() < -1 or output.max() > 2:
        raise BudgetError(f"the modulator's output leaves -1 to +2 ({output.min()} to {output.max()})")
    if abs(output.mean() - fraction) > 1e-3:
        raise BudgetError(f"the modulator's mean {output.mean():.6f} is not its fraction {fraction:.6f}")
    phase = 2 * math.pi * numpy.cumsum(output - fraction)
    window = numpy.hanning(segment)
    norm = (window ** 2).sum()
    spectra = []
    for start in range(0, samples - segment + 1, segment // 2):
        piece = phase[start:start + segment]
        piece = piece - piece.mean()
        spectra.append(numpy.abs(numpy.fft.rfft(piece * window)) ** 2)
    density = 2 * numpy.mean(spectra, axis=0) / (norm * f_ref)
    frequency = numpy.fft.rfftfreq(segment, 1 / f_ref)
    return whole + fraction, frequency[1:], density[1:]


def periodic_fit(phases, values, harmonics):
    phases = numpy.asarray(phases, dtype=float)
    columns = [numpy.ones_like(phases)]
    for harmonic in range(1, harmonics + 1):
        columns += [numpy.cos(2 * math.pi * harmonic * phases), numpy.sin(2 * math.pi * harmonic * phases)]
    matrix = numpy.array(columns).T
    if matrix.shape[0] < matrix.shape[1]:
        raise BudgetError(f"{matrix.shape[0]} samples for {matrix.shape[1]} Fourier terms")
    coefficients = numpy.linalg.lstsq(matrix, numpy.asarray(values, dtype=float), rcond=None)[0]

    def evaluate(points):
        points = numpy.asarray(points, dtype=float)
        total = coefficients[0] * numpy.ones_like(points)
        for harmonic in range(1, harmonics + 1):
            total = total + coefficients[2 * harmonic - 1] * numpy.cos(2 * math.pi * harmonic * points) \
                + coefficients[2 * harmonic] * numpy.sin(2 * math.pi * harmonic * points)
        return total
    return evaluate


def white_and_flicker(frequency, density):
    frequency = finite(frequency, "noise frequencies")
    density = finite(density, "noise densities")
    if numpy.any(density < 0):
        raise BudgetError("a noise density is negative")
    scale = numpy.maximum(density, 1e-60)
    matrix = numpy.array([numpy.ones_like(frequency), 1 / frequency]).T / scale[:, None]
    white, flicker = numpy.linalg.lstsq(matrix, density / scale, rcond=None)[0]
    return max(white, 0.0), max(flicker, 0.0)


def ring_phase_noise(frequency, sensitivity, white, flicker, nodes):
    # sensitivity in rad/C at each bias point, white in A^2/Hz, flicker in A^2 (S = K/f), one
    # row a device
    sensitivity = finite(sensitivity, "impulse sensitivity")
    white = numpy.atleast_2d(finite(white, "white noise"))
    flicker = numpy.atleast_2d(finite(flicker, "flicker noise"))
    frequency = numpy.asarray(frequency, dtype=float)
    white_term = nodes * numpy.mean(sensitivity ** 2 * white.sum(axis=0))
    flicker_term = nodes * numpy.sum(numpy.mean(sensitivity * numpy.sqrt(flicker), axis=1) ** 2)
    omega = 2 * math.pi * frequency
    return white_term / omega ** 2, flicker_term / (frequency * omega ** 2)


# ngspice

class Corner:
    def __init__(self):
        missing = [name for name in ("CORNER", "PROCESS", "VDD", "VDD33", "TEMP", "HEADER", "NETLIST", "DIR")
                   if not os.environ.get(f"SIGNOFF_{name}")]
        if missing:
            raise BudgetError(f"SIGNOFF_{missing[0]} is not set: run this bench through signoff")
        self.name = os.environ["SIGNOFF_CORNER"]
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        self.vdd33 = float(os.environ["SIGNOFF_VDD33"])
        self.temp = float(os.environ["SIGNOFF_TEMP"])
        self.header = os.environ["SIGNOFF_HEADER"]
        self.netlist = os.environ["SIGNOFF_NETLIST"]
        self.folder = os.environ["SIGNOFF_DIR"]
        with open(self.netlist) as handle:
            self.netlist_text = handle.read()
        for cell in ("ring", "replica", "band_dac", "v2i", "vco_buf", "prescaler", "ldo", "bandgap", "cp", "lpf", "pfd"):
            if not re.search(rf"^\.subckt\s+{cell}\s", self.netlist_text, re.IGNORECASE | re.MULTILINE):
                raise BudgetError(f"cell {cell} is not in {self.netlist}")
        self.write_spiceinit()

    def write_spiceinit(self):
        osdi = os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2", "libs.tech", "ngspice", "osdi")
        text = "set num_threads=1\nset ng_nomodcheck\nset numdgt=10\n"
        for model in ("psp103", "psp103_nqs", "r3_cmc", "mosvar"):
            path = os.path.join(osdi, f"{model}.osdi")
            if not os.path.exists(path):
                raise BudgetError(f"kit model {path} is missing")
            text += f"osdi {path}\n"
        with open(os.path.join(self.folder, ".spiceinit"), "w") as handle:
            handle.write(text)

    def head(self, title):
        return f"* {title}\n.include {self.header}\n.include {self.netlist}\n"

    def kit_cells(self, names):
        path = os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "spice",
                            "sg13g2_stdcell.spice")
        with open(path) as handle:
            library = handle.read()
        text = ""
        for name in names:
            if re.search(rf"^\.subckt\s+{name}\s", self.netlist_text, re.IGNORECASE | re.MULTILINE):
                continue
            match = re.search(rf"^\.subckt\s+{name}\s.*?^\.ends.*?$", library, re.IGNORECASE | re.MULTILINE | re.DOTALL)
            if not match:
                raise BudgetError(f"kit cell {name} not found")
            text += match.group(0) + "\n"
        return text


ERROR_LINE = re.compile(r"^\s*(error|fatal)|simulation\(s\) aborted|Timestep too small|Unable to open|singular matrix"
                        r"|no such vector|measure.*failed|noise simulation\(s\) aborted", re.IGNORECASE)


def start_deck(corner, name, text):
    log = os.path.join(corner.folder, f"{name}.log")
    if os.path.exists(log):
        os.remove(log)
    with open(os.path.join(corner.folder, f"{name}.sp"), "w") as handle:
        handle.write(text)
    return subprocess.Popen(["ngspice", "-b", f"{name}.sp", "-o", f"{name}.log"], cwd=corner.folder,
                            stdout=subprocess.DEVNULL, stderr=subprocess.STDOUT)


def finish_deck(corner, name, process):
    status = process.wait()
    path = os.path.join(corner.folder, f"{name}.log")
    if not os.path.exists(path):
        raise BudgetError(f"ngspice left no log for {name}.sp")
    with open(path, errors="replace") as handle:
        log = handle.read()
    for line in drop_stepping_warnings(log).splitlines():
        if ERROR_LINE.search(line):
            raise BudgetError(f"ngspice {name}.sp: {line.strip()}")
    if status:
        raise BudgetError(f"ngspice {name}.sp exited with status {status}")
    if "@done" not in log:
        raise BudgetError(f"ngspice {name}.sp stopped before its end")
    return log


# a singular matrix inside a gmin or source stepping that then completes is dropped, as the
# bands bench does; the same warning anywhere else fails the run
def drop_stepping_warnings(log):
    kept, held, inside = [], [], False
    for line in log.splitlines():
        if not inside and re.match(r"^Note: Starting .*stepping", line):
            inside, held = True, []
            kept.append(line)
        elif inside and re.match(r"^Note: .*stepping completed", line, re.IGNORECASE):
            inside = False
            kept += [entry for entry in held if not entry.startswith("Warning: singular matrix")]
            kept.append(line)
            held = []
        elif inside:
            held.append(line)
        else:
            kept.append(line)
    return "\n".join(kept + held)


def run_decks(corner, decks):
    # at most two simulations at once
    logs = {}
    pending = list(decks)
    while pending:
        batch = pending[:2]
        pending = pending[2:]
        running = [(name, start_deck(corner, name, text)) for name, text in batch]
        errors = []
        for name, process in running:
            try:
                logs[name] = finish_deck(corner, name, process)
            except BudgetError as error:
                errors.append(error)
        if errors:
            raise errors[0]
    return logs


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    return usage.ru_utime + usage.ru_stime + own.ru_utime + own.ru_stime


# decks

def levels(values):
    text = ""
    for pin, value in values.items():
        text += f"vs_{pin} s_{pin} 0 {'{vdd}' if value else 0}\nxs_{pin} {pin} s_{pin} vbench 0 sg13g2_buf_1\n"
    return text


BIAS_LOADS = """xdac_in ib_dac ib_dac 0 0 sg13_hv_nmos w=2u l=2u ng=1 m=9 ad=0.8p as=0.8p pd=4.8u ps=4.8u
xv2i_in ib_v2i ib_v2i 0 0 sg13_hv_nmos w=2u l=2u ng=1 m=4 ad=0.8p as=0.8p pd=4.8u ps=4.8u
xpre_in ib_pre ib_pre 0 0 sg13_hv_nmos w=1u l=1u ng=1 ad=0.4p as=0.4p pd=2.8u ps=2.8u
cw_ib_dac ib_dac 0 8f
cw_ib_v2i ib_v2i 0 8f
cw_ib_pre ib_pre 0 8f
"""


def filter_deck(corner):
    text = corner.head("loop filter admittance")
    text += """iin 0 vc dc 0 ac 1
xlpf vc 0 lpf
rbias vc middle 1e12
vmiddle middle 0 {vdd/2}
.control
"""
    for side, frequency in (("low", 1e4), ("high", 1e8)):
        text += f"ac lin 1 {frequency:g} {frequency:g}\nlet zre = real(v(vc))\nlet zim = imag(v(vc))\n"
        text += f"echo \"@{side}_re $&zre\"\necho \"@{side}_im $&zim\"\ndestroy all\n"
    text += "echo @done\n.endc\n.end\n"
    return text


def read_filter(log):
    values = measures(log, ["low_re", "low_im", "high_re", "high_im"])
    admittances = []
    for side in ("low", "high"):
        impedance = complex(values[f"{side}_re"], values[f"{side}_im"])
        if impedance == 0:
            raise BudgetError("the filter reads zero impedance")
        admittances.append(1 / impedance)
    return fit_filter(1e4, admittances[0], 1e8, admittances[1])


def pump_deck(corner, vc):
    text = corner.head(f"pump and filter noise at vc {vc:.4f} V") + corner.kit_cells(["sg13g2_buf_1"])
    text += f"""vsup33 vdd33 0 {{vdd33}}
vsup12 vdd12 0 {{vdd}}
vbench vbench 0 {{vdd}}
{levels({"up": 0, "upb": 1, "dn": 0, "dnb": 1, "icp1": 0, "icp0": 1, "hold1": 0, "hold0": 0})}xbandgap vdd33 0 vbg ib_dac ib_v2i ib_cp ib_pre bandgap
{BIAS_LOADS}xcp vdd12 0 up upb dn dnb ib_cp icp1 icp0 hold1 hold0 vc cp
xlpf vc 0 lpf
vvc vc 0 dc {vc:.6f} ac 1
hout out 0 vvc 1
vforce forced 0 dc {{vdd/2}}
rforce xcp.vdum forced 1e15
.options rshunt=1e12
.control
set filetype=ascii
op
let idle = v(xcp.vdum)
echo "@idle $&idle"
set idle_level = "$&idle"
noise v(out) vvc dec 5 1e3 1e8 1
setplot noise1
write pump_off.raw
destroy all
alter vs_up dc = {corner.vdd}
alter vs_upb dc = 0
op
let current = -i(vvc)
echo "@up $&current"
destroy all
"""
    # the dummy is held at its idle level while dn is on, because no source reaches it then
    text += f"""alter vs_up dc = 0
alter vs_upb dc = {corner.vdd}
alter vs_dn dc = {corner.vdd}
alter vs_dnb dc = 0
alter rforce = 1
alter vforce dc = $idle_level
op
let current = i(vvc)
echo "@down $&current"
destroy all
alter vs_up dc = {corner.vdd}
alter vs_upb dc = 0
op
noise v(out) vvc dec 5 1e3 1e8 1
setplot noise1
write pump_on.raw
destroy all
echo @done
.endc
.end
"""
    return text


def detector_deck(corner, vc):
    period = 1 / F_REF
    edges = [2e-9, 2e-9 + period]
    points = ["0 0"]
    for edge in edges:
        points += [f"{edge - 20e-12:.6g} 0", f"{edge + 20e-12:.6g} {{vdd}}",
                   f"{edge + period / 2 - 20e-12:.6g} {{vdd}}", f"{edge + period / 2 + 20e-12:.6g} 0"]
    source = "pwl(" + " ".join(points) + ")"
    text = corner.head("detector on time at zero phase error") + corner.kit_cells(["sg13g2_buf_1", "sg13g2_buf_2"])
    text += f"""vsup33 vdd33 0 {{vdd33}}
vsup12 vdd12 0 {{vdd}}
vbench vbench 0 {{vdd}}
vs_ref s_ref 0 {source}
vs_fb s_fb 0 {source}
vs_en s_en 0 pwl(0 0 1n 0 1.04n {{vdd}})
xs_ref ref s_ref vbench 0 sg13g2_buf_2
xs_fb fb s_fb vbench 0 sg13g2_buf_2
xs_en en s_en vbench 0 sg13g2_buf_1
{levels({"icp1": 0, "icp0": 1, "hold1": 0, "hold0": 0})}xbandgap vdd33 0 vbg ib_dac ib_v2i ib_cp ib_pre bandgap
{BIAS_LOADS}xpfd vdd12 0 ref fb en up upb dn dnb pfd
xcp vdd12 0 up upb dn dnb ib_cp icp1 icp0 hold1 hold0 vc cp
xlpf vc 0 lpf
cw_up up 0 3f
cw_upb upb 0 3f
cw_dn dn 0 3f
cw_dnb dnb 0 3f
.ic v(vc)={vc:.6f} v(xlpf.zero)={vc:.6f}
.options method=trap reltol=1e-4 rshunt=1e12 noopiter
.control
set wr_singlescale
set wr_vecnames
option numdgt=12
tran 5p 14n 0 5p
let up_on = v(up) - v(upb)
let dn_on = v(dn) - v(dnb)
wrdata detector.txt up_on dn_on
echo @done
.endc
.end
"""
    return text


def read_detector(corner):
    table = read_table(os.path.join(corner.folder, "detector.txt"))
    times = table["time"]
    widths = []
    for name in ("up_on", "dn_on"):
        rises = crossings(times, table[name], 0.0, "rise")
        falls = crossings(times, table[name], 0.0, "fall")
        rises = rises[rises > 5e-9]
        falls = falls[falls > 5e-9]
        if len(rises) != 1 or len(falls) != 1 or falls[0] <= rises[0]:
            raise BudgetError(f"detector: {len(rises)} rising and {len(falls)} falling edges of {name} in the second cycle, one each expected")
        widths.append(falls[0] - rises[0])
    if not all(0 < width < 2e-9 for width in widths):
        raise BudgetError(f"detector: on times {widths} s")
    return sum(widths) / 2


def clock_pwl(edges):
    high = 0.5 / F_REF
    points = ["0 0"]
    for edge in edges:
        points += [f"{edge - 20e-12:.9g} 0", f"{edge + 20e-12:.9g} {{vdd}}",
                   f"{edge + high - 20e-12:.9g} {{vdd}}", f"{edge + high + 20e-12:.9g} 0"]
    return "pwl(" + " ".join(points) + ")"


def train_deck(corner, vc, offsets):
    period = 1 / F_REF
    references = [3e-9 + index * period for index in range(len(offsets))]
    feedbacks = [reference + offset for reference, offset in zip(references, offsets)]
    stop = references[-1] + 0.8 * period
    text = corner.head("pump train on the modulator's phase errors") + corner.kit_cells(["sg13g2_buf_1", "sg13g2_buf_2"])
    text += f"""vsup33 vdd33 0 {{vdd33}}
vsup12 vdd12 0 {{vdd}}
vbench vbench 0 {{vdd}}
vs_ref s_ref 0 {clock_pwl(references)}
vs_fb s_fb 0 {clock_pwl(feedbacks)}
vs_en s_en 0 pwl(0 0 1n 0 1.04n {{vdd}})
xs_ref ref s_ref vbench 0 sg13g2_buf_2
xs_fb fb s_fb vbench 0 sg13g2_buf_2
xs_en en s_en vbench 0 sg13g2_buf_1
{levels({"icp1": 0, "icp0": 1, "hold1": 0, "hold0": 0})}xbandgap vdd33 0 vbg ib_dac ib_v2i ib_cp ib_pre bandgap
{BIAS_LOADS}xpfd vdd12 0 ref fb en up upb dn dnb pfd
xcp vdd12 0 up upb dn dnb ib_cp icp1 icp0 hold1 hold0 pump cp
vcharge pump vc 0
xlpf vc 0 lpf
vset set 0 {vc:.6f}
xrset vc set 0 rhigh w=0.5u l=368u
cw_up up 0 3f
cw_upb upb 0 3f
cw_dn dn 0 3f
cw_dnb dnb 0 3f
.ic v(vc)={vc:.6f} v(xlpf.zero)={vc:.6f}
.options method=trap reltol=1e-4 rshunt=1e12 noopiter
.control
set wr_singlescale
set wr_vecnames
option numdgt=12
tran 10p {stop:.9g} 0 100p
wrdata train.txt v(ref) v(fb) i(vcharge)
echo @done
.endc
.end
"""
    return text


def train_charges(table, level, count):
    times = table["time"]
    references = crossings(times, table["v(ref)"], level)
    feedbacks = crossings(times, table["v(fb)"], level)
    if len(references) != count or len(feedbacks) != count:
        raise BudgetError(f"pump train: {len(references)} reference and {len(feedbacks)} feedback edges, {count} each expected")
    period = 1 / F_REF
    offsets, charges = [], []
    for index, reference in enumerate(references):
        start = reference - period / 4
        stop = start + period
        if stop > times[-1]:
            break
        inside = (times >= start) & (times <= stop)
        charges.append(numpy.trapezoid(table["i(vcharge)"][inside], times[inside]))
        offsets.append(feedbacks[index] - reference)
    return numpy.array(offsets), numpy.array(charges)


def pump_curve(offsets, charges):
    offsets = finite(offsets, "pump train offsets")
    charges = finite(charges, "pump train charges")
    if len(offsets) < 12 or numpy.ptp(offsets) < 0.2e-9:
        raise BudgetError(f"pump train: {len(offsets)} cycles over {numpy.ptp(offsets) * 1e12:.0f} ps, too few to fit")
    scale = 1e-9
    coefficients = numpy.polyfit(offsets / scale, charges, 3)
    gain = coefficients[2] / scale
    if gain <= 0:
        raise BudgetError(f"pump train: the charge falls with the offset ({gain:.3g} A)")
    return coefficients, scale


def nonlinear_charge(coefficients, scale, offsets):
    x = numpy.asarray(offsets) / scale
    residual = coefficients[0] * x ** 3 + coefficients[1] * x ** 2
    return residual - residual.mean()


def charge_spectrum(charges, f_ref, segment=MASH_SEGMENT):
    current = numpy.asarray(charges) * f_ref
    window = numpy.hanning(segment)
    norm = (window ** 2).sum()
    spectra = []
    for start in range(0, len(current) - segment + 1, segment // 2):
        piece = current[start:start + segment]
        spectra.append(numpy.abs(numpy.fft.rfft((piece - piece.mean()) * window)) ** 2)
    if not spectra:
        raise BudgetError("too few cycles for a spectrum")
    density = 2 * numpy.mean(spectra, axis=0) / (norm * f_ref)
    return numpy.fft.rfftfreq(segment, 1 / f_ref)[1:], density[1:]


def noise_groups(raw, groups):
    names = [name for name in raw if name.startswith("onoise_") and name != "onoise_spectrum"]
    totals = [name for name in names if not any(name != other and name.startswith(other + "_") for other in names)]
    result = {group: numpy.zeros_like(raw["frequency"].real) for group in groups}
    result["other"] = numpy.zeros_like(raw["frequency"].real)
    for name in totals:
        device = name[len("onoise_"):]
        instance = device.split(".", 1)[1] if "." in device else device
        for group, prefixes in groups.items():
            if any(instance.startswith(prefix) for prefix in prefixes):
                result[group] += raw[name].real ** 2
                break
        else:
            result["other"] += raw[name].real ** 2
    total = raw["onoise_spectrum"].real ** 2
    summed = sum(result.values())
    if numpy.any(numpy.abs(summed - total) > 0.02 * total + 1e-40):
        raise BudgetError("the devices' noise does not add up to the total")
    return raw["frequency"].real, result


def oscillator_head(corner, band, vc, title):
    text = corner.head(title)
    text += f""".include {os.path.join(ROOT, "analog", "vco.sp")}
vsup33 vdd33 vss {{vdd33}}
vgnd vss 0 0
vlogic vlogic 0 {{vdd}}
vs_en s_en 0 {{vdd}}
xs_en s_en en vss rppd w=1u l=3.85u
xbandgap vdd33 vss vbg ib_dac ib_v2i ib_cp ib_pre bandgap
xldo vdd33 vlogic vss vbg en regulated pg ldo
cw_pg pg vss 2f
xcp_bias ib_cp ib_cp vss vss sg13_lv_nmos w=2u l=1u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
vsup vdd27 regulated 0
vload vload regulated 0
vvc vc 0 dc {vc:.6f}
"""
    for bit in range(4):
        text += f"vs_b{bit} s_b{bit} 0 {'{vdd}' if (band >> bit) & 1 else 0}\nxs_b{bit} s_b{bit} b{bit} vss rppd w=1u l=3.85u\n"
    text += """xvco vdd27 vss vc ib_dac ib_v2i b0 b1 b2 b3 op on vco
cw_op op vss 12f
cw_on on vss 12f
xbuf vload vlogic vss op on out vco_buf
xout out vss cap_cmim w=8.16u l=8.16u
xpre vload vlogic vss op on step ib_pre pout prescaler
vs_step s_step 0 0
xs_step s_step step vss rppd w=1u l=3.85u
cw_pout pout vss 6f
"""
    return text


KICK_START = "ikick xvco.xring.o1a xvco.xring.o1b pulse(0 0.2m 0.1n 20p 20p 100p)\n"
SAVED = "v(op) v(on) v(xvco.vtb) v(xvco.vgp) v(vdd27)"


def sweep_deck(corner, band, vcs, guess, name, supplies=None):
    step = 1 / (STEPS_FREQUENCY * 1.15 * guess)
    settle = 12 / (0.85 * guess)
    stop = settle + 9 / (0.85 * guess)
    text = oscillator_head(corner, band, vcs[0], f"oscillator at band {band}") + KICK_START
    text += ".options method=trap rshunt=1e12 noopiter klu\n.control\nset wr_singlescale\nset wr_vecnames\noption numdgt=12\n"
    for index, vc in enumerate(vcs):
        supply = supplies[index] if supplies else 0.0
        text += f"alter vvc dc = {vc:.6f}\nalter vsup dc = {supply:.6f}\ntran {step:.6g} {stop:.6g} 0 {step:.6g}\n"
        text += f"let diff = v(op) - v(on)\nwrdata {name}_{index}.txt diff {SAVED}\ndestroy all\n"
    text += "echo @done\n.endc\n.end\n"
    return text, settle, step


def read_point(corner, path, settle, step, cycles=8):
    table = read_table(path)
    times = table["time"]
    frequency, first, last = frequency_after(times, table["diff"], settle, cycles)
    if step * frequency * STEPS_FREQUENCY > 1 + 1e-9:
        raise BudgetError(f"{os.path.basename(path)}: {1 / (step * frequency):.1f} steps a cycle at {frequency / 1e9:.4f} GHz")
    point = {"frequency": frequency}
    for key, name in (("vtb", "v(xvco.vtb)"), ("vgp", "v(xvco.vgp)"), ("vdd27", "v(vdd27)")):
        point[key] = window_mean(times, table[name], first, last)
    return point


# The kicked runs' solvers, tried in turn on both runs when one stops on a collapsed time step:
# with KLU, without it, and with KLU at half the step. At tt the run with negative kicks
# stopped 10.9 ns in with KLU once the prescaler's hold-side clock devices had two emitters,
# and ran through without KLU and at half the step (that deck run alone in ngspice).
ISF_SOLVERS = (("klu", 1), ("", 1), ("klu", 2))


def isf_deck(corner, band, vc, frequency, sign, name, solver="klu", finer=1):
    period = 1 / frequency
    step = period / (STEPS_JITTER * finer)
    settle = 8 * period
    spacing = (KICK_SPACING + 1 / KICKS) * period
    stop = settle + KICKS * spacing + period
    current = sign * KICK_CHARGE / KICK_EDGE
    nodes = " ".join(f"v(xvco.xring.{node})" for node in RING_NODES)
    text = oscillator_head(corner, band, vc, f"impulse sensitivity at band {band}, vc {vc:.4f} V") + KICK_START
    # the kicks are triangles of KICK_EDGE rise and fall, each slid by a share of a period
    text += f"iisf 0 xvco.xring.o1a pulse(0 {current:.6g} {settle:.6g} {KICK_EDGE:.3g} {KICK_EDGE:.3g} 1e-15 {spacing:.9g})\n"
    text += f""".options method=trap rshunt=1e12 noopiter {solver}
.control
set wr_singlescale
set wr_vecnames
option numdgt=12
tran {step:.6g} {stop:.6g} 0 {step:.6g}
let diff = v(xvco.xring.o1a) - v(xvco.xring.o1b)
wrdata {name}.txt diff {nodes} v(xvco.vtb) v(xvco.vgp) v(vdd27)
echo @done
.endc
.end
"""
    return text, settle, spacing


def kick_shifts(times_plus, diff_plus, times_minus, diff_minus, settle, spacing, kicks, charge):
    # The runs take kicks of either sign, and half their difference in edge times is each kick's
    # shift. Rising and falling edges both count, and the shifts are solved from every edge at
    # once with a common response that settles over a share of a cycle, because the edge right
    # after a kick is still moving.
    edges = {}
    for direction in ("rise", "fall"):
        plus = crossings(times_plus, diff_plus, 0.0, direction)
        minus = crossings(times_minus, diff_minus, 0.0, direction)
        if len(plus) < 4 or abs(len(plus) - len(minus)) > 1:
            raise BudgetError(f"the kicked runs give {len(plus)} and {len(minus)} {direction} edges")
        count = min(len(plus), len(minus))
        edges[direction] = ((plus[:count] + minus[:count]) / 2, (plus[:count] - minus[:count]) / 2)
    rising = edges["rise"][0]
    early = rising[rising < settle]
    if len(early) < 3:
        raise BudgetError("fewer than three cycles before the first kick")
    period = numpy.median(numpy.diff(early))
    moments = settle + numpy.arange(kicks) * spacing + KICK_EDGE
    if moments[-1] + period > rising[-1]:
        raise BudgetError("the kicked runs end before the last kick has settled")
    middle = numpy.concatenate([edges[direction][0] for direction in edges])
    difference = numpy.concatenate([edges[direction][1] for direction in edges])
    keep = middle > settle - 2 * period
    middle, difference = middle[keep], difference[keep]
    best = None
    for tau in period * numpy.array([0.05, 0.1, 0.2, 0.3, 0.5, 0.7, 1.0, 1.5, 2.0, 3.0]):
        for prompt in numpy.linspace(0.2, 1.0, 9):
            lag = middle[:, None] - moments[None, :]
            response = numpy.where(lag > 0, prompt + (1 - prompt) * (1 - numpy.exp(-numpy.maximum(lag, 0) / tau)), 0.0)
            matrix = numpy.hstack([response, numpy.ones((len(middle), 1))])
            solution = numpy.linalg.lstsq(matrix, difference, rcond=None)[0]
            residual = math.sqrt(numpy.mean((difference - matrix @ solution) ** 2))
            if best is None or residual < best[0]:
                best = (residual, solution[:-1])
    residual, shifts = best
    phases = []
    for moment in moments:
        before = rising[rising < moment]
        if len(before) == 0:
            raise BudgetError("a kick comes before the first edge")
        phases.append(((moment - before[-1]) / period) % 1.0)
    sensitivities = -2 * math.pi * shifts / period / charge
    rms_shift = math.sqrt(numpy.mean(shifts ** 2))
    if rms_shift == 0:
        raise BudgetError("the kicks moved no edge")
    return numpy.array(phases), sensitivities, period, residual / rms_shift


def partials_deck(corner, bias, name):
    text = corner.head("ring with its loads, bias nodes held") + f"""vsup33 vdd33 0 {{vdd33}}
vlogic vlogic 0 {{vdd}}
xbandgap vdd33 0 vbg ib_dac ib_v2i ib_cp ib_pre bandgap
xdac_in ib_dac ib_dac 0 0 sg13_hv_nmos w=2u l=2u ng=1 m=9 ad=0.8p as=0.8p pd=4.8u ps=4.8u
xv2i_in ib_v2i ib_v2i 0 0 sg13_hv_nmos w=2u l=2u ng=1 m=4 ad=0.8p as=0.8p pd=4.8u ps=4.8u
xcp_bias ib_cp ib_cp 0 0 sg13_lv_nmos w=2u l=1u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
vring vdd27 0 {ramp(bias['vdd27'])}
vgpf vgp 0 {ramp(bias['vgp'])}
vtbf vtb 0 {ramp(bias['vtb'])}
xring vdd27 0 vgp vtb op on ring
cw_op op 0 12f
cw_on on 0 12f
xbuf vdd27 vlogic 0 op on out vco_buf
xout out 0 cap_cmim w=8.16u l=8.16u
xpre vdd27 vlogic 0 op on step ib_pre pout prescaler
vs_step s_step 0 0
xs_step s_step step 0 rppd w=1u l=3.85u
cw_pout pout 0 6f
ikick xring.o1a xring.o1b pulse(0 0.2m 0.6n 20p 20p 100p)
.options method=trap rshunt=1e12 noopiter klu
.control
set wr_singlescale
set wr_vecnames
option numdgt=12
"""
    guess = bias["frequency"]
    step = 1 / (STEPS_FREQUENCY * 1.15 * guess)
    settle = 12 / (0.85 * guess)
    stop = settle + 9 / (0.85 * guess)
    for index, (sources, value, _) in enumerate(PARTIAL_STEPS):
        for source in sources:
            text += f"alter @{source}[pwl] = [ {ramp(bias[PARTIAL_NODES[source]] + value, True)} ]\n"
        text += f"tran {step:.6g} {stop:.6g} 0 {step:.6g}\nlet diff = v(op) - v(on)\n"
        text += f"wrdata {name}_{index}.txt diff v(op)\ndestroy all\n"
        for source in sources:
            text += f"alter @{source}[pwl] = [ {ramp(bias[PARTIAL_NODES[source]], True)} ]\n"
    text += "echo @done\n.endc\n.end\n"
    return text, settle, step


# The held nodes rise from zero over half a nanosecond, because an operating point with them at
# their levels reached a NaN in the hbt self-heating under every stepping.
def ramp(level, bare=False):
    points = f"0 0 0.5e-9 {level:.6f}"
    return points if bare else f"pwl({points})"


# The loads' gate drive is vdd27 - vgp, and the supply step moves vgp with vdd27. Taken apart,
# the two sensitivities nearly cancel, and a few % of error in either flipped the pushing's sign.
PARTIAL_NODES = {"vtbf": "vtb", "vgpf": "vgp", "vring": "vdd27"}
PARTIAL_STEPS = (((), 0.0, 0.0), (("vtbf",), 0.5e-3, 0.5e-3), (("vgpf",), -5e-3, 5e-3), (("vring", "vgpf"), 10e-3, 10e-3))
PARTIAL_NAMES = ("vtb", "drive", "supply")


def read_partials(corner, name, settle, step):
    frequencies = []
    for index in range(len(PARTIAL_STEPS)):
        table = read_table(os.path.join(corner.folder, f"{name}_{index}.txt"))
        frequency = frequency_after(table["time"], table["diff"], settle, 8)[0]
        if step * frequency * STEPS_FREQUENCY > 1 + 1e-9:
            raise BudgetError(f"{name}_{index}: {1 / (step * frequency):.1f} steps a cycle")
        frequencies.append(frequency)
    partials = {}
    for index, ((_, _, change), key) in enumerate(zip(PARTIAL_STEPS[1:], PARTIAL_NAMES), start=1):
        partials[key] = (frequencies[index] - frequencies[0]) / change
    return frequencies[0], partials


def supply_deck(corner, band, vc, partials):
    text = oscillator_head(corner, band, vc, f"oscillator bias and supply noise at band {band}, vc {vc:.4f} V")
    text += f"""bproxy proxy 0 v = {partials['vtb']:.6e}*v(xvco.vtb) + {partials['drive']:.6e}*(v(vdd27) - v(xvco.vgp)) + {partials['supply']:.6e}*v(vdd27)
.options rshunt=1e12 noopiter
.control
set filetype=ascii
op
let vtb = v(xvco.vtb)
let vgp = v(xvco.vgp)
echo "@op_vtb $&vtb"
echo "@op_vgp $&vgp"
alter vvc ac = 1
ac lin 1 1e4 1e4
let gain = real(v(proxy))
echo "@tuning $&gain"
destroy all
alter vvc ac = 0
alter vsup ac = 1
ac lin 1 1e4 1e4
let gain = real(v(proxy)) / real(v(vdd27))
echo "@pushing $&gain"
destroy all
alter vsup ac = 0
alter vvc ac = 1
noise v(proxy) vvc dec 20 1e3 1e8 1
setplot noise1
write supply_noise.raw
destroy all
noise v(vdd27) vvc dec 20 1e3 1e8 1
setplot noise1
write supply_vdd27.raw
echo @done
.endc
.end
"""
    return text


SUPPLY_GROUPS = {
    "regulator": ["xldo"],
    "v2i": ["xvco.xv2i"],
    "band DAC": ["xvco.xband_dac"],
    "bandgap": ["xbandgap"],
    "replica": ["xvco.xreplica"],
    "ring through vtb": ["xvco.xring"],
}


def frozen_deck(corner, bias, points, weights):
    # Each moment is an operating point with the six ring nodes held at their voltages then. Two
    # noise runs follow: the current into o1a alone, and the sum of the currents into all six
    # nodes, each weighted by its own sensitivity at that moment, which keeps the correlation of
    # one device's noise across the nodes.
    text = corner.head("ring noise at the bias points of its cycle") + f"""vring vdd27 0 dc {bias['vdd27']:.6f}
vgpf vgp 0 dc {bias['vgp']:.6f} ac 1
vtbf vtb 0 dc {bias['vtb']:.6f}
xring vdd27 0 vgp vtb op on ring
"""
    for node in RING_NODES:
        text += f"vf_{node} xring.{node} 0 dc {points[0][node]:.6f}\n"
    text += "hout out 0 vf_o1a 1\n"
    below = "0"
    for node in RING_NODES:
        text += f"hw_{node} w_{node} {below} vf_{node} {weights[0][node]:.6e}\n"
        below = f"w_{node}"
    text += ".options rshunt=1e12\n.control\nset filetype=ascii\n"
    for index, (point, weight) in enumerate(zip(points, weights)):
        for node in RING_NODES:
            text += f"alter vf_{node} dc = {point[node]:.6f}\nalter hw_{node} gain = {weight[node]:.6e}\n"
        text += f"noise v(out) vgpf dec 5 1e3 1e8 1\nsetplot noise1\nwrite frozen_{index}.raw\ndestroy all\n"
        text += f"noise v({below}) vgpf dec 5 1e3 1e8 1\nsetplot noise1\nwrite weighted_{index}.raw\ndestroy all\n"
    text += "echo @done\n.endc\n.end\n"
    return text


def node_delays(times, table, start, stop, samples=360):
    # share of a period by which each ring node lags o1a
    grid = numpy.linspace(start, stop, samples, endpoint=False)
    reference = numpy.interp(grid, times, table["v(xvco.xring.o1a)"])
    reference = reference - reference.mean()
    delays = {}
    for node in RING_NODES:
        wave = numpy.interp(grid, times, table[f"v(xvco.xring.{node})"])
        wave = wave - wave.mean()
        scores = [numpy.dot(numpy.roll(reference, shift), wave) for shift in range(samples)]
        delays[node] = int(numpy.argmax(scores)) / samples
    if delays["o1a"] != 0.0:
        raise BudgetError("o1a does not line up with itself")
    return delays


# the budget

def lock_point(vcs, frequencies, target):
    vcs = finite(vcs, "control voltages")
    logs = numpy.log(finite(frequencies, "frequencies"))
    if numpy.any(numpy.diff(logs) <= 0):
        raise BudgetError("the band's frequency does not rise with vc")
    curve = numpy.polyfit(vcs, logs, 2)
    roots = numpy.roots(curve - numpy.array([0, 0, math.log(target)]))
    roots = [root.real for root in roots if abs(root.imag) < 1e-12 and vcs[0] - 0.2 <= root.real <= vcs[-1] + 0.2]
    if not roots:
        raise BudgetError(f"the band does not reach {target / 1e9:.4f} GHz near its control range")
    vc = min(roots, key=lambda root: abs(root - numpy.mean(vcs)))
    slope = 2 * curve[0] * vc + curve[1]
    return vc, target * slope


def larger_pushing(first, second):
    finite([first, second], "supply pushing")
    return max(abs(first), abs(second))


def source_table(sources, carrier):
    rows = []
    for name, (frequency, density) in sources.items():
        rows.append((name, integrated_jitter(frequency, density, carrier)))
    total = math.sqrt(sum(jitter ** 2 for _, jitter in rows))
    return rows, total


def main():
    corner = Corner()
    start_cpu = cpu_seconds()
    target = WORD * F_REF
    vc_low, vc_high, vc_mid = VC_MARGIN, corner.vdd - VC_MARGIN, corner.vdd / 2
    print(f"corner {corner.name}: noise budget at W = {WORD}, an estimate from simulated sensitivities and device noise (schematic)")

    # band and lock vc, as the search picks it at the middle of vc
    band = BAND_GUESS
    vcs = [vc_mid - 0.15, vc_mid, vc_mid + 0.15]
    guess = target
    tried = []
    while True:
        text, settle, step = sweep_deck(corner, band, vcs, guess, f"sweep_b{band:02d}")
        decks = [(f"sweep_b{band:02d}", text)]
        if not tried:
            decks.append(("filter", filter_deck(corner)))
        logs = run_decks(corner, decks)
        if not tried:
            r, c1, c2 = read_filter(logs["filter"])
        points = [read_point(corner, os.path.join(corner.folder, f"sweep_b{band:02d}_{index}.txt"), settle, step)
                  for index in range(len(vcs))]
        tried.append(band)
        for vc, point in zip(vcs, points):
            print(f"oscillator band {band} at vc {vc:.3f} V: {point['frequency'] / 1e9:.4f} GHz (run sweep_b{band:02d})")
        move = int(round(math.log(target / points[1]["frequency"]) / math.log(BAND_STEP)))
        if move == 0:
            break
        if len(tried) >= 3 or not 0 <= band + move <= 15 or band + move in tried:
            raise BudgetError(f"no band found for {target / 1e9:.4f} GHz after bands {tried}")
        band += move
        guess = points[1]["frequency"] * BAND_STEP ** move
    vc_lock, kvco = lock_point(vcs, [point["frequency"] for point in points], target)
    if not vc_low <= vc_lock <= vc_high:
        raise BudgetError(f"band {band} locks at vc {vc_lock:.3f} V, outside {vc_low} to {vc_high} V")
    print(f"lock: band {band}, vc {vc_lock:.4f} V, K_vco {kvco / 1e6:.1f} MHz/V (three vc of run sweep_b{band:02d})")
    print(f"filter: R {r:.1f} ohm, C1 {c1 * 1e12:.2f} pF, C2 {c2 * 1e12:.3f} pF (run filter, 10 kHz and 100 MHz)")

    # pump, detector and the kicked oscillator
    push_text, push_settle, push_step = sweep_deck(corner, band, [vc_lock, vc_lock], target, "push", [0.0, PUSH_STEP])
    _, fraction, sequence = mash_sequence(WORD, MASH_SAMPLES)
    accumulated = numpy.cumsum(sequence - fraction)
    errors = (accumulated - accumulated.mean()) / target
    train_offsets = errors[TRAIN_FROM:TRAIN_FROM + TRAIN_CYCLES]
    logs = run_decks(corner, [("pump", pump_deck(corner, vc_lock)), ("detector", detector_deck(corner, vc_lock))])
    run_decks(corner, [("train", train_deck(corner, vc_lock, train_offsets)), ("push", push_text)])
    pushed = [read_point(corner, os.path.join(corner.folder, f"push_{index}.txt"), push_settle, push_step) for index in range(2)]
    pushing = (pushed[1]["frequency"] - pushed[0]["frequency"]) / (pushed[1]["vdd27"] - pushed[0]["vdd27"])
    print(f"supply pushing {pushing / 1e9:.3f} GHz/V with the oscillator's supply {1e3 * PUSH_STEP:.0f} mV up at the lock vc (run push)")
    offsets, charges = train_charges(read_table(os.path.join(corner.folder, "train.txt")), corner.vdd / 2, TRAIN_CYCLES)
    coefficients, scale = pump_curve(offsets[TRAIN_SETTLE:], charges[TRAIN_SETTLE:])
    fitted = numpy.polyval(coefficients, offsets[TRAIN_SETTLE:] / scale)
    bent = numpy.polyval([coefficients[0], coefficients[1], 0, 0], offsets[TRAIN_SETTLE:] / scale)
    print(f"pump train on {TRAIN_CYCLES} cycles of the modulator's phase errors ({offsets.min() * 1e12:.0f} to "
          f"{offsets.max() * 1e12:.0f} ps): {coefficients[2] / scale * 1e6:.2f} uA, bend up to "
          f"{100 * numpy.max(numpy.abs(bent)) / numpy.max(numpy.abs(charges[TRAIN_SETTLE:])):.2f} % of the largest charge, "
          f"fit residual {numpy.std(charges[TRAIN_SETTLE:] - fitted) * 1e15:.3f} fC rms (run train)")
    pump = measures(logs["pump"], ["idle", "up", "down"])
    icp = (abs(pump["up"]) + abs(pump["down"])) / 2
    if not 20e-6 < icp < 500e-6:
        raise BudgetError(f"the pump reads {icp * 1e6:.1f} uA")
    on_time = read_detector(corner)
    print(f"pump at vc {vc_lock:.4f} V: up {abs(pump['up']) * 1e6:.2f} uA, down {abs(pump['down']) * 1e6:.2f} uA; "
          f"detector on {on_time * 1e12:.1f} ps at zero error (runs pump, detector)")

    for attempt, (solver, finer) in enumerate(ISF_SOLVERS):
        suffix = "" if attempt == 0 else f"_{attempt}"
        isf_text = {}
        for sign, label in ((1, "plus"), (-1, "minus")):
            text, settle, spacing = isf_deck(corner, band, vc_lock, target, sign, f"isf_{label}{suffix}", solver, finer)
            isf_text[f"isf_{label}{suffix}"] = text
        try:
            run_decks(corner, list(isf_text.items()))
            break
        except BudgetError as error:
            if attempt == len(ISF_SOLVERS) - 1 or "timestep too small" not in str(error).lower():
                raise
            following, finer_next = ISF_SOLVERS[attempt + 1]
            # ngspice's own message is left out, since signoff reads it in the output as a failed run
            print(f"the kicked runs{suffix} stopped on a collapsed time step, so both run again "
                  f"{'with KLU' if following else 'without KLU'} at {STEPS_JITTER * finer_next} steps a cycle "
                  f"(runs isf_plus_{attempt + 1}, isf_minus_{attempt + 1})")
    isf_runs = f"isf_plus{suffix}, isf_minus{suffix}"
    tables = {label: read_table(os.path.join(corner.folder, f"isf_{label}{suffix}.txt")) for label in ("plus", "minus")}
    phases, sensitivity, period, settled = kick_shifts(
        tables["plus"]["time"], tables["plus"]["diff"], tables["minus"]["time"], tables["minus"]["diff"],
        settle, spacing, KICKS, KICK_CHARGE)
    frequency_lock = 1 / period
    if abs(frequency_lock / target - 1) > 0.01:
        raise BudgetError(f"the kicked runs oscillate at {frequency_lock / 1e9:.4f} GHz, not at {target / 1e9:.4f}")
    if settled > 0.25:
        raise BudgetError(f"the kicks' shifts fit the edges only within {100 * settled:.1f} % of their size")
    print(f"impulse sensitivity: {KICKS} kicks of {KICK_CHARGE * 1e15:.1f} fC into o1a at {frequency_lock / 1e9:.4f} GHz, "
          f"rms {numpy.sqrt(numpy.mean(sensitivity ** 2)):.4g} rad/C, mean {numpy.mean(sensitivity):.4g} rad/C, "
          f"edges fitted within {100 * settled:.1f} % of a shift (runs {isf_runs}, {STEPS_JITTER * finer} steps a cycle)")

    # bias points of one cycle before the first kick
    minus = tables["minus"]
    times = minus["time"]
    edges = crossings(times, minus["diff"])
    edges = edges[edges < settle]
    if len(edges) < 4:
        raise BudgetError("fewer than four cycles before the first kick")
    first, last = edges[-3], edges[-1]
    bias = {"frequency": frequency_lock}
    for key, column in (("vtb", "v(xvco.vtb)"), ("vgp", "v(xvco.vgp)"), ("vdd27", "v(vdd27)")):
        bias[key] = window_mean(times, minus[column], first, last)
    cycle_start, cycle_end = edges[-2], edges[-1]
    bias_phases = numpy.arange(BIAS_POINTS) / BIAS_POINTS
    points = []
    for phase in bias_phases:
        moment = cycle_start + phase * (cycle_end - cycle_start)
        points.append({node: float(numpy.interp(moment, times, minus[f"v(xvco.xring.{node})"])) for node in RING_NODES})
    print(f"bias of the cycle: vtb {bias['vtb']:.4f} V, vgp {bias['vgp']:.4f} V, vdd27 {bias['vdd27']:.4f} V, "
          f"{BIAS_POINTS} points of o1a to o3b")

    # sensitivities of the frequency to the ring's bias nodes, and the ring's own noise
    sensitivity_at = periodic_fit(phases, sensitivity, 6)
    delays = node_delays(times, minus, cycle_start, cycle_end)
    weights = [{node: float(sensitivity_at((phase - delays[node]) % 1.0)) for node in RING_NODES} for phase in bias_phases]
    print("ring nodes lag o1a by " + ", ".join(f"{node} {delays[node]:.3f}" for node in RING_NODES[1:]) + " of a period")
    partial_text, partial_settle, partial_step = partials_deck(corner, bias, "partials")
    run_decks(corner, [("partials", partial_text), ("frozen", frozen_deck(corner, bias, points, weights))])
    held_frequency, partials = read_partials(corner, "partials", partial_settle, partial_step)
    if abs(held_frequency / frequency_lock - 1) > 0.03:
        raise BudgetError(f"the ring with its bias nodes held runs at {held_frequency / 1e9:.4f} GHz, "
                          f"not near {frequency_lock / 1e9:.4f}")
    print(f"ring with vtb, vgp and vdd27 held: {held_frequency / 1e9:.4f} GHz; df/dvtb {partials['vtb'] / 1e9:.2f} GHz/V, "
          f"df/d(vdd27 - vgp) {partials['drive'] / 1e9:.3f} GHz/V, df/dvdd27 with vdd27 - vgp held "
          f"{partials['supply'] / 1e9:.3f} GHz/V (run partials)")

    white, flicker, weighted_white = [], [], []
    for index in range(BIAS_POINTS):
        raw = read_raw(os.path.join(corner.folder, f"frozen_{index}.raw"))
        noise_frequency, groups = noise_devices(raw)
        white.append({}), flicker.append({})
        for device, density in groups.items():
            white[-1][device], flicker[-1][device] = white_and_flicker(noise_frequency, density)
        raw = read_raw(os.path.join(corner.folder, f"weighted_{index}.raw"))
        weighted_white.append(white_and_flicker(raw["frequency"].real, raw["onoise_spectrum"].real ** 2)[0])
    devices = sorted(set().union(*[row.keys() for row in white]))
    white_matrix = numpy.array([[row.get(device, 0.0) for row in white] for device in devices])
    flicker_matrix = numpy.array([[row.get(device, 0.0) for row in flicker] for device in devices])
    bias_sensitivity = sensitivity_at(bias_phases)

    # bias and supply through the frequency
    logs = run_decks(corner, [("supply", supply_deck(corner, band, vc_lock, partials))])
    supply = measures(logs["supply"], ["tuning", "pushing", "op_vtb", "op_vgp"])
    print(f"operating point of the whole oscillator: vtb {supply['op_vtb']:.4f} V, vgp {supply['op_vgp']:.4f} V")
    print(f"through vtb, vgp and vdd27 at the operating point: tuning {supply['tuning'] / 1e6:.1f} MHz/V against "
          f"{kvco / 1e6:.1f} from the sweep, supply pushing {supply['pushing'] / 1e9:.3f} GHz/V against "
          f"{pushing / 1e9:.3f} from run push (run supply)")
    if not 0.5 < supply["tuning"] / kvco < 1.5:
        raise BudgetError(f"the sensitivities give a tuning gain of {supply['tuning'] / 1e6:.1f} MHz/V, "
                          f"the sweep {kvco / 1e6:.1f}")
    supply_frequency, supply_groups = noise_groups(read_raw(os.path.join(corner.folder, "supply_noise.raw")), SUPPLY_GROUPS)
    rail_frequency, rail_groups = noise_groups(read_raw(os.path.join(corner.folder, "supply_vdd27.raw")), {"regulator": ["xldo"]})

    # The pushing is the small difference of the loads' drive and the replica's tracking of
    # vdd27, so the regulator's noise on vdd27 takes the larger of the two pushings measured.
    push_bound = larger_pushing(pushing, supply["pushing"])

    pump_frequency, pump_on = noise_groups(read_raw(os.path.join(corner.folder, "pump_on.raw")), {"filter": ["xlpf"]})
    _, pump_off = noise_groups(read_raw(os.path.join(corner.folder, "pump_off.raw")), {"filter": ["xlpf"]})

    # the modulator and the loop
    spread = numpy.mean(numpy.abs(accumulated - accumulated.mean())) / target
    duty = (on_time + spread / 2) / (1 / F_REF)
    loop = {"icp": icp, "kvco": kvco, "n": WORD, "r": r, "c1": c1, "c2": c2, "delay": 0.5 / F_REF}
    bandwidth = crossover(loop)
    margin = 180 + math.degrees(numpy.angle(open_loop(bandwidth, loop)))
    print(f"loop: Icp {icp * 1e6:.2f} uA, K_vco {kvco / 1e6:.1f} MHz/V, N {WORD}, crossover {bandwidth / 1e6:.3f} MHz, "
          f"margin {margin:.1f} deg with half a reference period of delay")
    print(f"pump noise taken over {100 * duty:.2f} % of each cycle ({on_time * 1e12:.0f} ps both on, and half of "
          f"{spread * 1e12:.0f} ps, the modulator's mean phase error, one on)")

    grid = numpy.exp(numpy.linspace(math.log(F_LOW), math.log(F_HIGH), 2001))
    shaping = transfers(grid, loop)

    def on_grid(frequency, density):
        return numpy.exp(numpy.interp(numpy.log(grid), numpy.log(frequency), numpy.log(numpy.maximum(density, 1e-300))))

    sources = {}
    apart_white, ring_flicker = ring_phase_noise(grid, bias_sensitivity, white_matrix, flicker_matrix, len(RING_NODES))
    ring_white = numpy.mean(weighted_white) / (2 * math.pi * grid) ** 2
    print(f"ring white noise with each device's currents into the six nodes summed: "
          f"{10 * math.log10(ring_white[0] / apart_white[0]):+.2f} dB against the nodes taken apart")
    sources["ring, white"] = (grid, ring_white * shaping["oscillator"])
    sources["ring, flicker"] = (grid, ring_flicker * shaping["oscillator"])
    for group in list(SUPPLY_GROUPS) + ["other"]:
        if group == "regulator":
            density = on_grid(rail_frequency, rail_groups["regulator"]) * push_bound ** 2
        else:
            density = on_grid(supply_frequency, supply_groups[group])
        label = {"v2i": "V-to-I", "other": "oscillator loads and bench"}.get(group, group)
        sources[label] = (grid, density / grid ** 2 * shaping["oscillator"])
    pump_density = duty * pump_on["other"] + (1 - duty) * pump_off["other"]
    sources["pump"] = (grid, on_grid(pump_frequency, pump_density) * shaping["current"])
    sources["filter resistor"] = (grid, on_grid(pump_frequency, pump_off["filter"]) * shaping["current"])
    sources["reference (assumed)"] = (grid, reference_noise(grid) * shaping["reference"])
    word, mash_frequency, mash_density = mash_spectrum(WORD, F_REF)
    mash_shaped = mash_density * transfers(mash_frequency, loop)["divider"]
    inside = (mash_frequency >= F_LOW / 2) & (mash_frequency <= F_HIGH)
    sources["modulator (MASH 1-1)"] = (mash_frequency[inside], mash_shaped[inside])
    nonlinear_frequency, nonlinear_density = charge_spectrum(nonlinear_charge(coefficients, scale, errors), F_REF)
    keep = (nonlinear_frequency >= F_LOW / 2) & (nonlinear_frequency <= F_HIGH)
    sources["pump bend on the modulator"] = (nonlinear_frequency[keep],
        nonlinear_density[keep] * transfers(nonlinear_frequency[keep], loop)["current"])
    closed = integrated_jitter(grid, mash_closed_form(grid, F_REF) * shaping["divider"], target)

    rows, total = source_table(sources, target)
    free_ring = (ring_white + ring_flicker)[numpy.argmin(numpy.abs(grid - 1e6))]
    print(f"free-running ring at 1 MHz: {dbc(free_ring):.1f} dBc/Hz ({dbc(ring_white[numpy.argmin(numpy.abs(grid - 1e6))]):.1f} white)")
    print(f"modulator: sequence of {MASH_SAMPLES} samples at W = {word:.7f}; the white closed form gives {closed * 1e12:.3f} ps")
    print(f"reference: an external source, assumed {REFERENCE_AT_10K_DBC:.0f} dBc/Hz at 10 kHz falling 10 dB a decade "
          f"to {REFERENCE_FLOOR_DBC:.0f} dBc/Hz")
    print("")
    print(f"{'source':32s} {'jitter ps':>10s} {'share %':>8s}")
    for name, jitter in rows:
        print(f"{name:32s} {jitter * 1e12:10.3f} {100 * jitter ** 2 / total ** 2:8.2f}")
    print(f"{'total':32s} {total * 1e12:10.3f} {100.0:8.2f}")
    print("")

    write_phase_noise(corner, grid, sources, rows)
    print(f"phase noise by source: {os.path.join(corner.folder, 'phase_noise.txt')}")
    print(f"cpu {cpu_seconds() - start_cpu:.1f} s")
    for name, jitter in rows:
        key = re.sub(r"[^a-z0-9]+", "_", name.lower()).strip("_")
        print(f"{key}_ps = {jitter * 1e12:.4f}")
    print(f"kvco_mhz_per_v = {kvco / 1e6:.2f}")
    print(f"icp_ua = {icp * 1e6:.3f}")
    print(f"pushing_ghz_per_v = {pushing / 1e9:.4f}")
    print(f"ring_1mhz_dbc = {dbc(free_ring):.2f}")
    print(f"jitter_ps = {total * 1e12:.4f}")


def noise_devices(raw):
    names = [name for name in raw if name.startswith("onoise_") and name != "onoise_spectrum"]
    totals = [name for name in names if not any(name != other and name.startswith(other + "_") for other in names)]
    if not totals:
        raise BudgetError("a noise run holds no device's noise")
    return raw["frequency"].real, {name[len("onoise_"):]: raw[name].real ** 2 for name in totals}


def write_phase_noise(corner, grid, sources, rows):
    names = [name for name, _ in rows]
    columns = []
    for name in names:
        frequency, density = sources[name]
        columns.append(numpy.exp(numpy.interp(numpy.log(grid), numpy.log(frequency), numpy.log(numpy.maximum(density, 1e-300)))))
    total = numpy.sum(columns, axis=0)
    keys = [re.sub(r"[^a-z0-9]+", "_", name.lower()).strip("_") for name in names]
    with open(os.path.join(corner.folder, "phase_noise.txt"), "w") as handle:
        handle.write(f"# single-sideband phase noise in dBc/Hz by source at W = {WORD}, corner {corner.name}, "
                     "an estimate from simulated sensitivities and device noise (schematic), written by scripts/budget.py\n")
        handle.write("frequency_hz " + " ".join(keys) + " total\n")
        for index, frequency in enumerate(grid[::10]):
            values = [dbc(column[index * 10]) for column in columns] + [dbc(total[index * 10])]
            handle.write(f"{frequency:.6e} " + " ".join(f"{value:.2f}" for value in values) + "\n")


if __name__ == "__main__":
    try:
        main()
    except BudgetError as error:
        print(f"budget failed: {error}", file=sys.stderr)
        sys.exit(1)
