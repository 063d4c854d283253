"""The roapeak model."""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

from roapeak.measure import (MIDBAND_HZ, NOISE_BAND_HZ, MeasureError, ac_figures, input_noise_na,
                             read_table)

ROOT = Path(__file__).resolve().parent.parent
BOLTZMANN = 1.380649e-23
OFFSET_SAMPLES = 8               # the model bench's short mismatch run
OFFSET_SEED = 1
SHAPE_BAND_HZ = (0.1e9, 2e9)     # where the largest dB error against the circuit is read
BIAS_TOLERANCE_V = 2e-3          # the block decks' bias against the operating-point deck's
QUADRATURE_TAU = 1 / (2 * math.pi * 1e9)   # the stage deck's 90-degree turn, unity at 1 GHz

# Nets of the two stages' ports, in the order of the stage deck's sources v1 to v6
STAGE_PORTS = ["in_m", "out_m", "lx_m", "in_d", "out_d", "lx_d"]
AC_GROUND = {"0", "vss", "vdd"}

# How roapeak_open connects the blocks (subcircuit name: nets, one list per instance). The
# model's equations assume exactly this, so a changed top level stops the model.
TOP_LEVEL = {
    "tia_core": [["in", "fb", "out_m", "lx_m", "in_d", "fb_d", "out_d", "lx_d", "vcas", "vss", "vbp", "vdd"]],
    "roapeak_coil": [["vdd", "lx_m"], ["vdd", "lx_d"]],
    "sf_buffer": [["out_m", "out", "vrb", "vbn", "vdd", "vss"], ["out_d", "ref", "vrb", "vbn", "vdd", "vss"]],
    "bias": [["vdd", "vss", "vcas", "vrb", "vbn", "vbp"]],
    "cap_cmim": [["in_d", "vss"]],
}
CLOSED_LOOPS = ["in", "in", "in_d", "in_d", "out", "ref", "vdd", "vss", "roapeak_open"]
WIRED_NETS = {"out_m", "out_d", "lx_m", "lx_d"}        # wire loads that enter the equations
BIAS_RAILS = ["vcas", "vrb", "vbn", "vbp"]             # wire loads that the block decks carry


class ModelError(MeasureError):
    """A model figure that cannot be decided from the block runs."""


# --- reading SPICE ---------------------------------------------------------------------

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def spice_number(word):
    """A SPICE value such as 250f, 5.711053e-08 or 1.5meg."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", word.strip().lower())
    if not match:
        raise ModelError(f"not a SPICE number: {word!r}")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def logical_lines(text):
    """Lines with continuations joined, comments and blank lines dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def subcircuit(text, name):
    """(ports, element lines) of `.subckt name` in a SPICE text."""
    found, inside, ports, body = 0, False, [], []
    for line in logical_lines(text):
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == name.lower():
            found, inside, ports = found + 1, True, [word for word in words[2:] if "=" not in word]
        elif inside and words[0].lower() == ".ends":
            inside = False
        elif inside:
            body.append(line)
    if found != 1 or inside:
        raise ModelError(f"subcircuit {name}: found {found} times{' with no .ends' if inside else ''}")
    return ports, body


def passive_elements(lines, nets, prefix):
    """R, C and L elements as (kind, name, node, node, value), the subcircuit's ports mapped
    through `nets` and its inner nodes named under `prefix`."""
    elements = []
    for line in lines:
        words = line.split()
        kind = words[0][0].lower()
        if kind not in "rcl" or len(words) < 4:
            raise ModelError(f"the model knows resistors, capacitors and inductors only: {line!r}")
        nodes = [nets.get(node, node if node in AC_GROUND else f"{prefix}.{node}") for node in words[1:3]]
        elements.append((kind, f"{prefix}.{words[0]}", nodes[0], nodes[1], spice_number(words[3])))
    return elements


def top_level(text):
    """The wire loads {net: farad} and the dummy input's instance line of roapeak_open, after
    checking that its blocks are connected as TOP_LEVEL says."""
    _, lines = subcircuit(text, "roapeak_open")
    instances, loads, dummy_input = {}, {}, None
    for line in lines:
        words = line.split()
        if words[0][0].lower() == "x":
            nets = [word for word in words[1:] if "=" not in word]
            instances.setdefault(nets[-1], []).append(nets[:-1])
            if nets[-1] == "cap_cmim":
                dummy_input = line
        elif words[0][0].lower() == "c" and len(words) >= 4 and words[2] == "vss" and words[1] in WIRED_NETS | set(BIAS_RAILS):
            loads[words[1]] = loads.get(words[1], 0.0) + spice_number(words[3])
        else:
            raise ModelError(f"roapeak_open holds an element the model does not know: {line!r}")
    if instances != TOP_LEVEL:
        raise ModelError(f"roapeak_open's blocks are connected otherwise than the model assumes: {instances}")
    missing = [net for net in BIAS_RAILS if net not in loads]
    if missing:
        raise ModelError(f"roapeak_open has no wire load on {', '.join(missing)}")
    _, lines = subcircuit(text, "roapeak")
    if [line.split()[1:] for line in lines] != [CLOSED_LOOPS]:
        raise ModelError(f"roapeak does not close both loops as the model assumes: {lines}")
    return loads, dummy_input


def printed_values(path, names):
    """Values of an ngspice `print` listing (`v(in) = 5.53e-01`), by name."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: no such file (did the deck run?)")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        match = re.fullmatch(r"\s*(\S+)\s*=\s*(\S+)\s*", line)
        if not match:
            raise ModelError(f"{path}:{number}: not 'name = value': {line!r}")
        try:
            values[match.group(1)] = float(match.group(2))
        except ValueError:
            raise ModelError(f"{path}:{number}: not a number: {line!r}") from None
    missing = [name for name in names if name not in values]
    if missing:
        raise ModelError(f"{path}: no value of {', '.join(missing)}")
    return values


def mismatch_header(text, seed):
    """The run's corner header with each device family's section turned into its mismatch
    section and the seed fixed."""
    lines, changed = [], 0
    for line in text.splitlines():
        match = re.fullmatch(r"(\.lib\s+\S+\s+)((?:mos|res|cap|hbt)_(?:tt|ss|ff|sf|fs|typ|bcs|wcs))(_mismatch)?\s*", line, re.I)
        if match:
            line, changed = f"{match.group(1)}{match.group(2)}_mismatch", changed + 1
        elif re.match(r"\.option", line, re.I) and "seed=" in line.lower():
            line = re.sub(r"seed=\d+", f"seed={seed}", line, flags=re.I)
        lines.append(line)
    if not any(re.match(r"\.lib\s+\S+\s+mos_\w+_mismatch", line, re.I) for line in lines):
        raise ModelError("the corner header names no MOS section")
    if not any("seed=" in line.lower() for line in lines):
        lines.append(f".option seed={seed}")
    return "\n".join(lines) + "\n"


# --- the network -----------------------------------------------------------------------

class Network:
    """Nodal equations Y(f) v = J of the whole IP at each frequency, with the AC ground
    (vss and vdd) left out."""

    def __init__(self, frequencies, nodes):
        self.f = np.asarray(frequencies, float)
        self.s = 2j * math.pi * self.f
        self.index = {node: i for i, node in enumerate(nodes)}
        self.y = np.zeros((len(self.f), len(nodes), len(nodes)), complex)
        self.resistors = []

    def node(self, name):
        if name in AC_GROUND:
            return None
        if name not in self.index:
            raise ModelError(f"node {name} is not in the network")
        return self.index[name]

    def add(self, a, b, admittance):
        """An admittance between nodes a and b (either may be the AC ground)."""
        i, j = self.node(a), self.node(b)
        for p, q, sign in ((i, i, 1), (j, j, 1), (i, j, -1), (j, i, -1)):
            if p is not None and q is not None:
                self.y[:, p, q] += sign * admittance

    def add_element(self, kind, a, b, value):
        if kind == "r":
            self.add(a, b, np.full(len(self.f), 1 / value, complex))
            self.resistors.append((a, b, value))
        elif kind == "c":
            self.add(a, b, self.s * value)
        elif kind == "l":
            self.add(a, b, 1 / (self.s * value))
        else:
            raise ModelError(f"element kind {kind}")

    def add_block(self, nodes, admittance):
        """A block's port admittance matrix, ports at `nodes` (currents into the block)."""
        rows = [self.node(node) for node in nodes]
        for p, i in enumerate(rows):
            for q, j in enumerate(rows):
                self.y[:, i, j] += admittance[:, p, q]

    def weights(self, output):
        """w(f) with v_o = sum over nodes of w J, for v_o = sum over `output` of gain v(node):
        the solution of Y^T w = c."""
        c = np.zeros((len(self.f), len(self.index)), complex)
        for node, gain in output.items():
            c[:, self.node(node)] += gain
        return np.linalg.solve(np.transpose(self.y, (0, 2, 1)), c[..., None])[..., 0]


def transimpedance(network, output, source):
    """v_o per ampere injected into node `source`."""
    return network.weights(output)[:, network.node(source)]


def output_noise(network, output, temperature, ports=(), correlation=None, extra=None):
    """Output noise power density (V^2/Hz): every resistor's 4kT/R, the blocks' short-circuit
    port noise currents with their correlation matrix (A^2/Hz) at `ports`, plus `extra`."""
    w = network.weights(output)
    density = np.zeros(len(network.f))
    for a, b, value in network.resistors:
        i, j = network.node(a), network.node(b)
        share = (w[:, i] if i is not None else 0) - (w[:, j] if j is not None else 0)
        density += 4 * BOLTZMANN * temperature / value * np.abs(share) ** 2
    if ports:
        wp = np.stack([w[:, network.node(node)] for node in ports], axis=1)
        density += np.real(np.einsum("fp,fpq,fq->f", wp, correlation, np.conj(wp)))
    if extra is not None:
        density += extra
    return density


def correlation_matrix(f, own, difference, quadrature, tau=QUADRATURE_TAU):
    """The ports' noise correlation matrix S_pq = E[i_p conj(i_q)] (A^2/Hz) from three kinds
    of .noise run: each port's own density S_pp; each pair's difference,
    S(i_p - i_q) = S_pp + S_qq - 2 Re S_pq; and each pair's quadrature difference, with i_q
    turned by j omega tau, S(i_p - j omega tau i_q) = S_pp + (omega tau)^2 S_qq - 2 omega tau Im S_pq."""
    count, x = len(own), 2 * math.pi * np.asarray(f, float) * tau
    matrix = np.zeros((len(f), count, count), complex)
    for p in range(count):
        matrix[:, p, p] = own[p]
    for (p, q), value in difference.items():
        real = (own[p] + own[q] - value) / 2
        imaginary = (own[p] + x ** 2 * own[q] - quadrature[(p, q)]) / (2 * x)
        matrix[:, p, q] = real + 1j * imaginary
        matrix[:, q, p] = real - 1j * imaginary
    return matrix


def at_frequencies(f_from, values, f_to):
    """Complex values sampled at f_from, interpolated linearly in log f at f_to."""
    f_from, f_to = np.asarray(f_from, float), np.asarray(f_to, float)
    if f_to[0] < f_from[0] * (1 - 1e-6) or f_to[-1] > f_from[-1] * (1 + 1e-6):
        raise ModelError(f"{f_to[0]:.4g} to {f_to[-1]:.4g} Hz lies outside the sweep {f_from[0]:.4g} to {f_from[-1]:.4g} Hz")
    values = np.asarray(values)
    flat = values.reshape(len(f_from), -1)
    x, x_to = np.log10(f_from), np.log10(np.clip(f_to, f_from[0], f_from[-1]))
    out = np.stack([np.interp(x_to, x, column.real) + 1j * np.interp(x_to, x, column.imag) for column in flat.T], axis=1)
    return out.reshape((len(f_to),) + values.shape[1:])


def largest_magnitude(values):
    """The value of largest magnitude, with its sign."""
    values = list(values)
    if not values:
        raise ModelError("no value to pick from")
    return max(values, key=abs)


def bandwidth_error_pct(model_ghz, circuit_ghz):
    """|model - circuit| as a percentage of the circuit's bandwidth."""
    if not circuit_ghz > 0:
        raise ModelError(f"the circuit's bandwidth is {circuit_ghz} GHz")
    return 100 * abs(model_ghz - circuit_ghz) / circuit_ghz


def largest_db_error(f, z_model, z_circuit, band=SHAPE_BAND_HZ):
    """The largest |20 log |z_model| - 20 log |z_circuit|| between the band's edges, and its frequency."""
    f = np.asarray(f, float)
    keep = (f >= band[0] * 0.999) & (f <= band[1] * 1.001)
    if not keep.any():
        raise ModelError(f"no frequency between {band[0]:.3g} and {band[1]:.3g} Hz")
    error = np.abs(20 * np.log10(np.abs(z_model[keep])) - 20 * np.log10(np.abs(z_circuit[keep])))
    worst = int(np.argmax(error))
    return float(error[worst]), float(f[keep][worst])


# --- the run -----------------------------------------------------------------------------

def run_files():
    """The corner header and netlists that signoff gives the command."""
    files = {}
    for name, variable in (("header.spice", "SIGNOFF_HEADER"), ("cells.spice", "SIGNOFF_NETLIST")):
        value = os.environ.get(variable)
        if not value or not Path(value).is_file():
            raise ModelError(f"${variable} names no file ({value!r}): run the model as a signoff command bench")
        files[name] = Path(value).resolve()
    return files


def prepare_deck(deck, run_dir, files, name=None, add_includes=()):
    """Copy `deck` into the run folder with every .include made a full path: the run's own
    files from `files`, the rest beside the deck. `add_includes` go after the title line."""
    deck = Path(deck)
    if not deck.is_file():
        raise ModelError(f"{deck}: no such deck")
    lines = deck.read_text().splitlines()
    out = lines[:1] + [f'.include "{files[item]}"' for item in add_includes]
    for line in lines[1:]:
        match = re.match(r'\s*\.include\s+"?([^"\s]+)"?\s*$', line, re.I)
        if match:
            target = match.group(1)
            path = files.get(target) or (deck.parent / target).resolve()
            if not Path(path).is_file():
                raise ModelError(f"{deck}: include {target} not found")
            line = f'.include "{path}"'
        out.append(line)
    written = Path(run_dir) / (name or deck.name)
    written.write_text("\n".join(out) + "\n")
    return written


def ngspice(deck, run_dir, who="model"):
    """Run one deck in the run folder; fail on a non-zero exit or an error line."""
    log = Path(run_dir) / (Path(deck).stem + ".log")
    print(f"# {who}: ngspice {Path(deck).name}", flush=True)
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=run_dir, stdout=handle, stderr=subprocess.STDOUT)
    errors = [line for line in log.read_text(errors="replace").splitlines() if line.strip().lower().startswith("error")]
    if result.returncode != 0 or errors:
        raise ModelError(f"{Path(deck).name}: ngspice exit {result.returncode}{', ' + errors[0].strip() if errors else ''} (log {log})")


OP_NAMES = {net: f"v({net})" for net in STAGE_PORTS + ["vcas", "vbp", "vrb", "vbn"]}


def ports_include(op, loads, dummy_input):
    """The block decks' .params: the ports' operating point and the bias rails' wire loads."""
    lines = ["* operating point and wire loads, written by python -m roapeak.model"]
    lines += [f".param v_{net}={op[net]:.10g}" for net in STAGE_PORTS]
    lines += [f".param cw_{net}={loads[net]:.6g}" for net in BIAS_RAILS]
    lines.append(f".param tau={QUADRATURE_TAU:.10g}")
    words = dummy_input.split()
    lines += [".subckt dummy_input in_d vss", " ".join(["xcin_d"] + words[1:]), ".ends dummy_input"]
    return "\n".join(lines) + "\n"


def offset_deck(samples, op, header, cells):
    """Followers and bias, `samples` copies, each with its own mismatch draw."""
    lines = ["roapeak model offset samples", f'.include "{header}"', f'.include "{cells}"',
             "vdd vdd 0 {vdd}", f"vin_m in_m 0 {op['out_m']:.10g}", f"vin_d in_d 0 {op['out_d']:.10g}"]
    for k in range(1, samples + 1):
        lines += [f"xbias_{k} vdd 0 vcas_{k} vrb_{k} vbn_{k} vbp_{k} bias",
                  f"xbuf_m_{k} in_m out_{k} vrb_{k} vbn_{k} vdd 0 sf_buffer",
                  f"xbuf_d_{k} in_d ref_{k} vrb_{k} vbn_{k} vdd 0 sf_buffer"]
    lines += [".control", "op"]
    for k in range(1, samples + 1):
        lines.append(f"print v(out_{k}) v(ref_{k}) v(vbn_{k}) {'>' if k == 1 else '>>'} offset.txt")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def simulate(run_dir, files, samples):
    """Every block run the model needs, and the full-circuit ac, in the run folder."""
    run_dir = Path(run_dir)
    topology = (ROOT / "spice" / "roapeak.spice").read_text()
    loads, dummy_input = top_level(topology)

    # operating point of the stages' ports
    ngspice(prepare_deck(ROOT / "benches" / "model_op.sp", run_dir, files), run_dir)
    values = printed_values(run_dir / "op.txt", OP_NAMES.values())
    op = {net: values[name] for net, name in OP_NAMES.items()}
    files = dict(files, **{"ports.spice": run_dir / "ports.spice"})
    files["ports.spice"].write_text(ports_include(op, loads, dummy_input))

    # stage ports, followers
    for deck in ("model_stage.sp", "model_follower.sp"):
        bias = run_dir / "bias.txt"
        bias.unlink(missing_ok=True)
        ngspice(prepare_deck(ROOT / "benches" / deck, run_dir, files), run_dir)
        bias.rename(run_dir / f"bias_{Path(deck).stem}.txt")

    # followers' offset over the short mismatch run
    header = Path(files["header.spice"]).read_text()
    (run_dir / "header_mismatch.spice").write_text(mismatch_header(header, OFFSET_SEED))
    (run_dir / "model_offset.sp").write_text(offset_deck(samples, op, run_dir / "header_mismatch.spice", files["cells.spice"]))
    ngspice(run_dir / "model_offset.sp", run_dir)

    # the transistors' own response: the ac bench as it stands
    ngspice(prepare_deck(ROOT / "benches" / "ac.sp", run_dir, files, name="model_circuit_ac.sp",
                         add_includes=("header.spice", "cells.spice")), run_dir)
    shutil.move(run_dir / "ac.data", run_dir / "circuit_ac.data")
    return op


def check_sweep(f, reference, name):
    """Two runs' frequencies must be the same points."""
    if len(f) != len(reference) or not np.allclose(f, reference, rtol=1e-9, atol=0):
        raise ModelError(f"{name}: a sweep unlike the other runs'")


def stage_admittance(run_dir):
    """Y of the six stage ports and of the dummy input (A/V, currents into the block), from
    the stage deck: driving port j, the sources' currents are minus column j."""
    names = [f"{part}(i(v{k}))" for k in range(1, 8) for part in ("real", "imag")]
    columns, f = [], None
    for j in range(1, 8):
        table = read_table(Path(run_dir) / f"y_{j}.data", names)
        if f is not None:
            check_sweep(table["frequency"], f, f"y_{j}.data")
        f = table["frequency"]
        columns.append(np.stack([-(table[f"real(i(v{k}))"] + 1j * table[f"imag(i(v{k}))"]) for k in range(1, 8)], axis=1))
    y = np.stack(columns, axis=2)
    return f, y[:, :6, :6], y[:, 6, 6]


def stage_noise(run_dir):
    """Frequencies and the correlation matrix (A^2/Hz) of the six stage ports' short-circuit
    noise currents."""
    own, difference, quadrature, f = [], {}, {}, None

    def density(name):
        nonlocal f
        table = read_table(Path(run_dir) / name, ["onoise_spectrum"])
        if f is None:
            f = table["frequency"]
        check_sweep(table["frequency"], f, name)
        return table["onoise_spectrum"] ** 2

    for p in range(1, 7):
        own.append(density(f"noise_{p}_{p}.data"))
        for q in range(p + 1, 7):
            difference[(p - 1, q - 1)] = density(f"noise_{p}_{q}.data")
            quadrature[(p - 1, q - 1)] = density(f"noise_{p}_{q}_quadrature.data")
    return f, correlation_matrix(f, own, difference, quadrature)


def follower_pair(run_dir):
    """Both followers as one block with inputs (out_m, out_d): the gain of ref - out from
    each input, and the inputs' admittance matrix, over frequency."""
    names = [f"{part}({vector})" for vector in ("v(out)", "v(ref)", "i(v1)", "i(v2)") for part in ("real", "imag")]
    gains, columns, f = [], [], None
    for j in (1, 2):
        table = read_table(Path(run_dir) / f"follower_{j}.data", names)
        if f is not None:
            check_sweep(table["frequency"], f, f"follower_{j}.data")
        f = table["frequency"]
        value = {vector: table[f"real({vector})"] + 1j * table[f"imag({vector})"] for vector in ("v(out)", "v(ref)", "i(v1)", "i(v2)")}
        gains.append(value["v(ref)"] - value["v(out)"])
        columns.append(np.stack([-value["i(v1)"], -value["i(v2)"]], axis=1))
    return f, np.stack(gains, axis=1), np.stack(columns, axis=2)


def offsets(run_dir, samples):
    """ref - out (V) of each mismatch sample."""
    names = [f"v({net}_{k})" for k in range(1, samples + 1) for net in ("out", "ref", "vbn")]
    values = printed_values(Path(run_dir) / "offset.txt", names)
    dead = [k for k in range(1, samples + 1) if values[f"v(vbn_{k})"] < 0.2]
    if dead:
        raise ModelError(f"offset run: the bias of samples {dead} did not start (vbn below 0.2 V)")
    return [values[f"v(ref_{k})"] - values[f"v(out_{k})"] for k in range(1, samples + 1)]


def check_bias(run_dir, op):
    """The block decks' own bias must sit where the operating-point deck's does."""
    for deck, nets in (("model_stage", ("vcas", "vbp")), ("model_follower", ("vrb", "vbn"))):
        values = printed_values(Path(run_dir) / f"bias_{deck}.txt", [f"v({net})" for net in nets])
        for net in nets:
            if abs(values[f"v({net})"] - op[net]) > BIAS_TOLERANCE_V:
                raise ModelError(f"{deck}: {net} at {values[f'v({net})']:.4f} V, the operating-point deck's at {op[net]:.4f} V")


def passive_network(f, photodiode, coil, loads):
    """The network of the whole IP around its blocks: photodiode, coils and wire loads."""
    pd_ports, pd_lines = photodiode
    coil_ports, coil_lines = coil
    elements = passive_elements(pd_lines, {pd_ports[0]: "pd", pd_ports[1]: "in_m"}, "xpd")
    for side in ("m", "d"):
        elements += passive_elements(coil_lines, {coil_ports[0]: "vdd", coil_ports[1]: f"lx_{side}"}, f"xcoil_{side}")
    nodes = ["pd"] + STAGE_PORTS
    nodes += sorted({node for _, _, a, b, _ in elements for node in (a, b)} - set(nodes) - AC_GROUND)
    network = Network(f, nodes)
    for kind, _, a, b, value in elements:
        network.add_element(kind, a, b, value)
    for net in WIRED_NETS:
        network.add_element("c", net, "vss", loads.get(net, 0.0))
    return network


def model(run_dir, temperature, samples=OFFSET_SAMPLES):
    """Figures of the model and of the circuit from the runs in `run_dir`, with the curves."""
    run_dir = Path(run_dir)
    loads, _ = top_level((ROOT / "spice" / "roapeak.spice").read_text())
    photodiode = subcircuit((ROOT / "benches" / "photodiode.spice").read_text(), "photodiode")
    coil_file = ROOT / "build" / "coil" / "roapeak_coil.spice"
    if not coil_file.is_file():
        raise ModelError(f"{coil_file}: no coil model (make coil)")
    coil = subcircuit(coil_file.read_text(), "roapeak_coil")

    # blocks
    f, y_stage, y_dummy_input = stage_admittance(run_dir)
    f_noise, s_stage = stage_noise(run_dir)
    f_follower, g_follower, y_follower = follower_pair(run_dir)
    check_sweep(f_follower, f, "follower_1.data")
    table = read_table(run_dir / "noise_follower.data", ["onoise_spectrum"])
    check_sweep(table["frequency"], f_noise, "noise_follower.data")
    s_follower = table["onoise_spectrum"] ** 2

    # Zt(s) of ref - out: v_o = G_m v(out_m) + G_d v(out_d), photocurrent into pd
    def network_at(frequencies, y_ports, y_cin, y_followers):
        network = passive_network(frequencies, photodiode, coil, loads)
        network.add_block(STAGE_PORTS, y_ports)
        network.add("in_d", "vss", y_cin)
        network.add_block(["out_m", "out_d"], y_followers)
        return network

    network = network_at(f, y_stage, y_dummy_input, y_follower)
    output = {"out_m": g_follower[:, 0], "out_d": g_follower[:, 1]}
    zt = transimpedance(network, output, "pd")

    # output noise of ref - out on the noise decks' sweep, referred to the input
    resample = lambda values: at_frequencies(f, values, f_noise)
    noisy = network_at(f_noise, resample(y_stage), resample(y_dummy_input), resample(y_follower))
    g_noise = resample(g_follower)
    noisy_output = {"out_m": g_noise[:, 0], "out_d": g_noise[:, 1]}
    density = output_noise(noisy, noisy_output, temperature, STAGE_PORTS, s_stage, s_follower)
    if np.any(density < 0):
        raise ModelError("a negative output noise density")
    zt_noise = np.abs(transimpedance(noisy, noisy_output, "pd"))
    shares = {"tia_core": output_noise(noisy, noisy_output, 0.0, STAGE_PORTS, s_stage),
              "followers": s_follower,
              "photodiode and coils": output_noise(noisy, noisy_output, temperature)}

    # the circuit's own response
    table = read_table(run_dir / "circuit_ac.data", ["real(z)", "imag(z)"])
    z_circuit = table["real(z)"] + 1j * table["imag(z)"]
    check_sweep(table["frequency"], f, "circuit_ac.data")

    figures = ac_figures(f, zt)
    circuit = ac_figures(f, z_circuit)
    shape_db, shape_hz = largest_db_error(f, zt, z_circuit)
    offset = offsets(run_dir, samples)
    figures.update({
        "in_rms_na": input_noise_na(f_noise, np.sqrt(density), 10 ** (figures["zt_db"] / 20), NOISE_BAND_HZ),
        "offset_mv": largest_magnitude(offset) * 1e3,
        "offset_sigma_mv": float(np.std(offset, ddof=1)) * 1e3 if len(offset) > 1 else float("nan"),
        "follower_gain": float(abs(at_frequencies(f, g_follower[:, 0], [MIDBAND_HZ])[0])),
        "circuit_bw_ghz": circuit["bw_ghz"],
        "circuit_zt_db": circuit["zt_db"],
        "bw_error_pct": bandwidth_error_pct(figures["bw_ghz"], circuit["bw_ghz"]),
        "shape_error_db": shape_db,
        "shape_error_ghz": shape_hz / 1e9,
    })
    curves = {"f": f, "zt": zt, "z_circuit": z_circuit, "f_noise": f_noise,
              "input_density": np.sqrt(density) / zt_noise, "offsets": offset,
              "noise_shares": {name: noise_share(f_noise, part, density) for name, part in shares.items()}}
    return figures, curves


def noise_share(f, part, total, band=NOISE_BAND_HZ):
    """A part's share of the output noise power over the band."""
    f = np.asarray(f, float)
    keep = (f >= band[0] * 0.999) & (f <= band[1] * 1.001)
    return float(np.trapezoid(part[keep], f[keep]) / np.trapezoid(total[keep], f[keep]))


def density_points(f, density, per_decade=(1, 2, 5)):
    """(frequency, density) at 1-2-5 points of each decade that the sweep covers."""
    points = []
    for decade in range(int(math.floor(math.log10(f[0]))), int(math.ceil(math.log10(f[-1]))) + 1):
        for step in per_decade:
            at = step * 10.0 ** decade
            if f[0] * (1 - 1e-6) <= at <= f[-1] * (1 + 1e-6):
                points.append((at, float(np.interp(math.log10(at), np.log10(f), density))))
    return points


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m roapeak.model", description=__doc__.split("\n\n")[0])
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"), help="the run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--samples", type=int, default=OFFSET_SAMPLES, help="mismatch samples of the offset run")
    parser.add_argument("--density", action="store_true", help="also list the input-referred noise density")
    parser.add_argument("--no-sim", action="store_true", help="read the runs already in the folder")
    args = parser.parse_args(argv)
    try:
        if not args.dir:
            raise ModelError("no run folder: give --dir or run as a signoff command bench")
        if args.samples < 2:
            raise ModelError("the offset run needs two samples or more")
        temperature = os.environ.get("SIGNOFF_TEMP")
        if temperature is None:
            raise ModelError("$SIGNOFF_TEMP is not set: the resistors' thermal noise needs the corner's temperature")
        temperature = float(temperature) + 273.15
        if not args.no_sim:
            simulate(args.dir, run_files(), args.samples)
        figures, curves = model(args.dir, temperature, args.samples)
        op_check = printed_values(Path(args.dir) / "op.txt", OP_NAMES.values())
        check_bias(args.dir, {net: op_check[name] for net, name in OP_NAMES.items()})
    except (MeasureError, OSError) as error:
        print(f"roapeak.model: error: {error}", file=sys.stderr)
        return 1
    if args.density:
        print("# input-referred noise density of ref - out, from the blocks' .noise runs")
        for at, value in density_points(curves["f_noise"], curves["input_density"]):
            print(f"# density {at:10.4g} Hz  {value * 1e12:8.3f} pA/sqrt(Hz)")
    print("# shares of the output noise power, 10 kHz to 1 GHz: "
          + ", ".join(f"{name} {100 * share:.1f}%" for name, share in curves["noise_shares"].items()))
    offset = np.array(curves["offsets"]) * 1e3
    print(f"# offset of ref - out over {len(offset)} samples: mean {offset.mean():+.3f} mV, sigma {offset.std(ddof=1):.3f} mV,"
          f" from {offset.min():+.3f} to {offset.max():+.3f} mV")
    if len(offset) <= 20:
        print("# offsets (mV): " + " ".join(f"{value:+.3f}" for value in offset))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
