"""Column model: each frame as the circuit's equations, with parameters from the block benches.

Run by signoff as the command bench model, or as a library by the transfer bench.
"""

import dataclasses
import os
import re
import sys

import numpy as np

from kusan import column_run, linearity, spectrum, threshold

BOLTZMANN = 1.380649e-23
BITS = 10
CODES = 1 << BITS
FULL_SCALE_V = 0.40
CLOCK_S = 625e-9

# frame events, in clocks from the start of clock 0
P_HOLD = 2.5
TRANSFER = 3.0
N_HOLD = 5.0
FIRST_STROBE = 5.5

# the transfer bench's pixel reset level
RESET_LEVEL_V = 0.65

# codes of the threshold search, and the noise bench's common modes
THRESHOLD_CODES = threshold.CODES
NOISE_COMMON_V = (0.40, 0.70)

# sine for the spectral test: centred at half of the 0.40 V input range, inside the unclipped codes
SINE_CENTRE_V = 0.20
SINE_AMPLITUDE_V = 0.1875
SINE_CYCLES = 5
SINE_POINTS = 4096

# slow ramp for the code-density test
RAMP_START_V = -0.01
RAMP_STOP_V = 0.42
RAMP_POINTS = 1 << 16

PARAMETER_BENCHES = (
    ("dac", "benches/model_dac.spice"),
    ("noise", "benches/comparator_noise.spice"),
    ("switch", "benches/model_switch.spice"),
    ("settling", "benches/model_settling.spice"),
)

PEDESTAL_LINE = re.compile(r"localparam\s+logic\s+\[9:0\]\s+PEDESTAL\s*=\s*10'd(\d+)\s*;")


class ModelError(RuntimeError):
    pass


@dataclasses.dataclass
class LeakageTable:
    """Current that each open switch leaks into its held top node, on a plate and column grid."""
    plate_v: np.ndarray
    col_v: np.ndarray
    current_a: dict

    def current(self, node, plate, col):
        plate = np.clip(plate, self.plate_v[0], self.plate_v[-1])
        col = np.clip(col, self.col_v[0], self.col_v[-1])
        table = self.current_a[node]
        i = np.clip(np.searchsorted(self.plate_v, plate) - 1, 0, len(self.plate_v) - 2)
        j = np.clip(np.searchsorted(self.col_v, col) - 1, 0, len(self.col_v) - 2)
        u = (plate - self.plate_v[i]) / (self.plate_v[i + 1] - self.plate_v[i])
        v = (col - self.col_v[j]) / (self.col_v[j + 1] - self.col_v[j])
        return ((1 - u) * (1 - v) * table[i, j] + u * (1 - v) * table[i + 1, j]
                + (1 - u) * v * table[i, j + 1] + u * v * table[i + 1, j + 1])


@dataclasses.dataclass
class InputTable:
    """Current that the comparator's input gives a held top node, in reset and once decided."""
    plate_v: np.ndarray
    reset_a: np.ndarray
    decided_a: np.ndarray

    def current(self, plate, evaluating):
        """The share evaluating of the time is spent decided, the rest in reset."""
        reset = np.interp(plate, self.plate_v, self.reset_a)
        decided = np.interp(plate, self.plate_v, self.decided_a)
        return (1.0 - evaluating) * reset + evaluating * decided


@dataclasses.dataclass
class Parameters:
    temperature_k: float
    pedestal: int
    vref_v: float
    weight_p: np.ndarray
    weight_n: np.ndarray
    cinv_p: dict
    cinv_n: dict
    threshold_v: tuple
    noise_v: tuple
    injection_level_v: np.ndarray
    injection_p_v: np.ndarray
    injection_n_v: np.ndarray
    leakage: LeakageTable
    comparator_input: InputTable
    signal_residue: float
    plate_residue: float
    threshold_sweeps: tuple = ()

    def figures(self):
        """Scalar parameters as printed figures."""
        rows = {"temperature_k": self.temperature_k, "pedestal": self.pedestal, "vref_v": self.vref_v}
        for bit in range(BITS):
            rows[f"weight_p{bit}"] = self.weight_p[bit]
            rows[f"weight_n{bit}"] = self.weight_n[bit]
        for node, value in self.cinv_p.items():
            rows[f"cinv_p_{node}_per_pf"] = value * 1e-12
        for node, value in self.cinv_n.items():
            rows[f"cinv_n_{node}_per_pf"] = value * 1e-12
        rows["ktc_p_uv"] = np.sqrt(BOLTZMANN * self.temperature_k * self.cinv_p["mp"]) * 1e6
        rows["ktc_n_uv"] = np.sqrt(BOLTZMANN * self.temperature_k * self.cinv_n["mn"]) * 1e6
        for code, value in zip(THRESHOLD_CODES, self.threshold_v):
            rows[f"threshold_uv_code{code}"] = value * 1e6
        for common, noise in zip(NOISE_COMMON_V, self.noise_v):
            rows[f"comparator_noise_uv_cm{round(common * 100):03d}"] = noise * 1e6
        rows["signal_residue"] = self.signal_residue
        rows["plate_residue"] = self.plate_residue
        return rows

    def tables(self):
        lines = ["injection: level_v step_p_mv step_n_mv"]
        for level, step_p, step_n in zip(self.injection_level_v, self.injection_p_v, self.injection_n_v):
            lines.append(f"  {level:.3f} {step_p * 1e3:+.4f} {step_n * 1e3:+.4f}")
        lines.append("leakage into the held MSB nodes, pA: plate_v col_v mp mn")
        for i, plate in enumerate(self.leakage.plate_v):
            for j, col in enumerate(self.leakage.col_v):
                if i % 4 == 0 and j % 2 == 0:
                    mp = self.leakage.current_a["mp"][i, j] * 1e12
                    mn = self.leakage.current_a["mn"][i, j] * 1e12
                    lines.append(f"  {plate:.2f} {col:.2f} {mp:+.3f} {mn:+.3f}")
        lines.append("comparator input current into a held MSB node, pA: plate_v reset decided")
        table = self.comparator_input
        for index in range(0, len(table.plate_v), 2):
            lines.append(f"  {table.plate_v[index]:.2f} {table.reset_a[index] * 1e12:+.3f} "
                         f"{table.decided_a[index] * 1e12:+.3f}")
        return lines


class Column:
    """The column's ten trials, vectorised over frames."""

    def __init__(self, parameters, noise=True, seed=1):
        self.parameters = parameters
        self.noise = noise
        self.random = np.random.default_rng(seed)
        self.pedestal_bits = code_bits(parameters.pedestal)

    def gaussian(self, sigma, shape):
        if not self.noise:
            return np.zeros(shape)
        return sigma * self.random.standard_normal(shape)

    def droop_rate(self, side, top_v, col_v, evaluating=0.0):
        """Volts a second on a side's MSB top node, from the leakage into both of its top nodes and
        the comparator's input current, which is decided for the share evaluating of the time."""
        parameters = self.parameters
        msb, lsb, inverse = (("mp", "lp", parameters.cinv_p) if side == "p"
                             else ("mn", "ln", parameters.cinv_n))
        leakage = parameters.leakage
        return (inverse[msb] * (leakage.current(msb, top_v, col_v)
                                + parameters.comparator_input.current(top_v, evaluating))
                + inverse[lsb] * leakage.current(lsb, top_v, col_v))

    def threshold(self, code):
        """Piecewise straight through the thresholds searched at three codes, flat beyond the ends."""
        return np.interp(code, THRESHOLD_CODES, self.parameters.threshold_v)

    def dac_moves(self, state):
        """Top-node moves from the pedestal: a set bit lowers P by its share of vref and raises N."""
        parameters = self.parameters
        change = state - self.pedestal_bits
        move_p = -parameters.vref_v * change @ parameters.weight_p
        move_n = parameters.vref_v * change @ parameters.weight_n
        return move_p, move_n

    def convert(self, reset_v, signal_v):
        parameters = self.parameters
        reset_v = np.atleast_1d(np.asarray(reset_v, dtype=float))
        signal_v = np.atleast_1d(np.asarray(signal_v, dtype=float))
        frames = reset_v.shape[0]
        kt = BOLTZMANN * parameters.temperature_k

        # sampling: P at the reset level, N at the signal level after its settling window
        sampled_p = (reset_v + np.interp(reset_v, parameters.injection_level_v, parameters.injection_p_v)
                     + self.gaussian(np.sqrt(kt * parameters.cinv_p["mp"]), frames))
        settled_n = signal_v + parameters.signal_residue * (reset_v - signal_v)
        sampled_n = (settled_n + np.interp(signal_v, parameters.injection_level_v, parameters.injection_n_v)
                     + self.gaussian(np.sqrt(kt * parameters.cinv_n["mn"]), frames))

        # hold droop up to the first strobe: P sees the reset level until the transfer
        droop_p = self.droop_rate("p", sampled_p, reset_v) * (TRANSFER - P_HOLD) * CLOCK_S
        droop_p += self.droop_rate("p", sampled_p + droop_p, signal_v) * (FIRST_STROBE - TRANSFER) * CLOCK_S
        droop_n = self.droop_rate("n", sampled_n, signal_v) * (FIRST_STROBE - N_HOLD) * CLOCK_S

        state = np.tile(self.pedestal_bits, (frames, 1))
        previous_p, previous_n = self.dac_moves(state)
        state[:, :] = 0
        state[:, BITS - 1] = 1
        for bit in range(BITS - 1, -1, -1):
            move_p, move_n = self.dac_moves(state)
            top_p = sampled_p + droop_p + move_p - parameters.plate_residue * (move_p - previous_p)
            top_n = sampled_n + droop_n + move_n - parameters.plate_residue * (move_n - previous_n)

            # comparator: its threshold on the column's loads follows the trial code, its noise the
            # common mode
            code = state @ (1 << np.arange(BITS))
            threshold = self.threshold(code)
            sigma = np.interp((top_p + top_n) / 2, NOISE_COMMON_V, parameters.noise_v)
            decision = (top_p - top_n) > threshold + self.gaussian(1.0, frames) * sigma

            state[:, bit] = decision
            if bit > 0:
                state[:, bit - 1] = 1
            previous_p, previous_n = move_p, move_n

            # a clock of droop to the next strobe, half of it with the comparator decided
            droop_p = droop_p + self.droop_rate("p", sampled_p + droop_p + move_p, signal_v, 0.5) * CLOCK_S
            droop_n = droop_n + self.droop_rate("n", sampled_n + droop_n + move_n, signal_v, 0.5) * CLOCK_S
        return state @ (1 << np.arange(BITS))


# parameter benches

def code_bits(code):
    return np.array([(code >> bit) & 1 for bit in range(BITS)])


def read_pedestal(root):
    path = os.path.join(root, "rtl", "sar_control.sv")
    try:
        with open(path, encoding="ascii") as handle:
            match = PEDESTAL_LINE.search(handle.read())
    except OSError as error:
        raise ModelError(f"cannot read the pedestal: {error}") from None
    if not match:
        raise ModelError(f"{path} has no PEDESTAL localparam")
    return int(match.group(1))


def read_injection(path):
    try:
        rows = np.loadtxt(path, comments="*", ndmin=2)
    except (OSError, ValueError) as error:
        raise ModelError(f"cannot read the injection table {path}: {error}") from None
    if rows.shape[1] != 3 or rows.shape[0] < 2 or not np.all(np.diff(rows[:, 0]) > 0):
        raise ModelError(f"{path}: expected rising levels with two steps each, got shape {rows.shape}")
    if not np.all(np.isfinite(rows)):
        raise ModelError(f"{path}: a step is not a number")
    return rows[:, 0], rows[:, 1], rows[:, 2]


def read_wrdata(path, names, what):
    """The named last columns of a wrdata file written with wr_vecnames."""
    try:
        with open(path, encoding="ascii") as handle:
            header = handle.readline().split()
        rows = np.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise ModelError(f"cannot read the {what} {path}: {error}") from None
    if header[-len(names):] != list(names) or rows.shape[1] != len(header):
        raise ModelError(f"{path}: unexpected columns {header}")
    return {name: rows[:, len(header) - len(names) + index] for index, name in enumerate(names)}


def read_leakage(path):
    """wrdata columns col_v plate_v leak_mp leak_lp leak_mn leak_ln, plate swept inside col."""
    columns = read_wrdata(path, ("col_v", "plate_v", "leak_mp", "leak_lp", "leak_mn", "leak_ln"),
                          "leakage table")
    points = len(columns["plate_v"])
    plate_v = np.unique(np.round(columns["plate_v"], 6))
    col_v = np.unique(np.round(columns["col_v"], 6))
    if len(plate_v) * len(col_v) != points or len(plate_v) < 2 or len(col_v) < 2:
        raise ModelError(f"{path}: {points} points do not fill a {len(plate_v)} x {len(col_v)} grid")
    shape = (len(col_v), len(plate_v))
    current = {node: columns[f"leak_{node}"].reshape(shape).T for node in ("mp", "lp", "mn", "ln")}
    if not all(np.all(np.isfinite(table)) for table in current.values()):
        raise ModelError(f"{path}: a leakage current is not a number")
    return LeakageTable(plate_v, col_v, current)


def read_comparator_input(path):
    """wrdata columns plate_v input_reset input_decided, the plate rising."""
    columns = read_wrdata(path, ("plate_v", "input_reset", "input_decided"), "comparator input table")
    plate, reset, decided = columns["plate_v"], columns["input_reset"], columns["input_decided"]
    if len(plate) < 2 or not np.all(np.diff(plate) > 0):
        raise ModelError(f"{path}: plate voltages do not rise over two or more rows")
    if not (np.all(np.isfinite(reset)) and np.all(np.isfinite(decided))):
        raise ModelError(f"{path}: an input current is not a number")
    return InputTable(plate, reset, decided)


def measure(root, env, sweep_strobes=0):
    """Runs every parameter bench at signoff's corner and sample; returns the parameters.

    With sweep_strobes, each threshold search run goes on through that many strobes about its end."""
    folder = env["SIGNOFF_DIR"]
    column_run.write_spiceinit(folder, root)
    figures = {}
    for name, bench_file in PARAMETER_BENCHES:
        try:
            deck = column_run.bench_deck(root, bench_file, env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"])
            figures[name] = column_run.run_ngspice(folder, f"model_{name}.sp", deck)
        except column_run.RunError as error:
            raise ModelError(f"{bench_file}: {error}") from None

    def need(bench, names):
        try:
            return column_run.require(figures[bench], names, PARAMETER_BENCHES_BY_NAME[bench])
        except column_run.RunError as error:
            raise ModelError(str(error)) from None

    temperature = os.environ.get("SIGNOFF_TEMP")
    try:
        temperature_k = float(temperature) + 273.15
    except (TypeError, ValueError):
        raise ModelError(f"SIGNOFF_TEMP is {temperature!r}, not a temperature") from None

    (vref,) = need("dac", ["vref_v"])
    weight_p = np.array(need("dac", [f"weight_p{bit}" for bit in range(BITS)]))
    weight_n = np.array(need("dac", [f"weight_n{bit}" for bit in range(BITS)]))
    cinv_p = dict(zip(("mp", "lp"), np.array(need("dac", ["cinv_p_mp", "cinv_p_lp"])) * 1e12))
    cinv_n = dict(zip(("mn", "ln"), np.array(need("dac", ["cinv_n_mn", "cinv_n_ln"])) * 1e12))
    noise_uv = need("noise", ["noise_uv_cm040", "noise_uv_cm070"])
    (signal_residue, plate_residue) = need("settling", ["signal_residue", "plate_residue"])
    levels, step_p, step_n = read_injection(os.path.join(folder, "injection.txt"))
    leakage = read_leakage(os.path.join(folder, "leakage.txt"))
    comparator_input = read_comparator_input(os.path.join(folder, "input.txt"))
    pedestal = read_pedestal(root)
    balance = [vref * (weight_p + weight_n) @ (code_bits(code) - code_bits(pedestal))
               for code in THRESHOLD_CODES]
    try:
        threshold_v, sweeps = threshold.thresholds(
            folder, threshold.bench_deck(root, env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"]), balance,
            sweep_strobes=sweep_strobes, name="model_threshold")
    except threshold.ThresholdError as error:
        raise ModelError(str(error)) from None
    return Parameters(
        temperature_k=temperature_k,
        pedestal=pedestal,
        vref_v=vref,
        weight_p=weight_p,
        weight_n=weight_n,
        cinv_p=cinv_p,
        cinv_n=cinv_n,
        threshold_v=threshold_v,
        noise_v=tuple(value * 1e-6 for value in noise_uv),
        injection_level_v=levels,
        injection_p_v=step_p,
        injection_n_v=step_n,
        leakage=leakage,
        comparator_input=comparator_input,
        signal_residue=signal_residue,
        plate_residue=plate_residue,
        threshold_sweeps=tuple(sweeps),
    )


PARAMETER_BENCHES_BY_NAME = dict(PARAMETER_BENCHES)


# records

def sine_record(column):
    difference = np.asarray(spectrum.coherent_sine(SINE_AMPLITUDE_V, SINE_CENTRE_V, SINE_CYCLES, SINE_POINTS))
    reset = np.full(SINE_POINTS, RESET_LEVEL_V)
    return column.convert(reset, reset - difference)


def ramp_record(column):
    difference = np.linspace(RAMP_START_V, RAMP_STOP_V, RAMP_POINTS)
    reset = np.full(RAMP_POINTS, RESET_LEVEL_V)
    return column.convert(reset, reset - difference)


def seed():
    """The noise seed follows the mismatch sample; a run without mismatch takes 0."""
    text = os.environ.get("SIGNOFF_SEED", "").strip() or "0"
    try:
        return int(text)
    except ValueError:
        raise ModelError(f"SIGNOFF_SEED is {text!r}, not a whole number") from None


def main():
    root = os.getcwd()
    try:
        env = column_run.environment()
        parameters = measure(root, env)
        folder = env["SIGNOFF_DIR"]

        sine = sine_record(Column(parameters, noise=True, seed=seed()))
        spectrum.write_codes(os.path.join(folder, "sine_codes.txt"), sine,
                             comment="model codes of the coherent sine, written by kusan.model")
        result = spectrum.analyse(sine, cycles=SINE_CYCLES, points=SINE_POINTS, bits=BITS)

        ramp = ramp_record(Column(parameters, noise=False))
        np.savetxt(os.path.join(folder, "ramp_codes.txt"), ramp, fmt="%d",
                   header="noiseless model codes of a slow ramp, written by kusan.model")
        static = linearity.dnl_inl_from_histogram(ramp, bits=BITS, excluded=(int(ramp.min()), int(ramp.max())))
    except (ModelError, column_run.RunError, spectrum.SpectrumError, linearity.LinearityError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    for line in parameters.tables():
        print(line)
    for name, value in parameters.figures().items():
        print(f"{name} = {value:.6g}")
    print(f"sine_amplitude_lsb = {result.amplitude_lsb:.6g}")
    print(f"sine_offset_lsb = {result.offset_lsb:.6g}")
    print(f"sfdr_db = {result.sfdr_db:.6g}")
    print(f"dnl_worst_lsb = {static.worst_dnl_lsb:.6g}")
    print(f"inl_worst_lsb = {static.worst_inl_lsb:.6g}")
    print(f"missing_codes = {len(static.missing_codes)}")
    print(f"sndr_db = {result.sndr_db:.6g}")
    print(f"enob_bits = {result.enob_bits:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
