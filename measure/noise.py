"""Noise figure from ngspice noise analysis."""

import re
from pathlib import Path
from dataclasses import dataclass

import numpy as np

from . import checks
from .errors import MeasureError
from .spicedata import read_log_values, read_text, read_wrdata

BOLTZMANN = 1.380649e-23
T0_K = 290.0
T0_TOL_K = 0.1
ZERO_C_K = 273.15
GAIN_TOL = 0.02


@dataclass(frozen=True)
class NoiseResult:
    freq: np.ndarray
    factor: np.ndarray
    nf_db: np.ndarray
    emf_gain: np.ndarray

    def nf_db_at(self, f_hz):
        return float(self.nf_db[checks.index_at(self.freq, f_hz)])


@dataclass(frozen=True)
class NoisePorts:
    in_port: str
    out_port: str
    source: str
    resistor: str
    resistance: object
    dtemp_c: object


# ngspice-45 adds a resistor's dtemp= to the circuit temperature for its noise,
# but temp= does not set it (temp=16.85 gives 290 K plus TNOM in degrees C, 317 K
# at the default TNOM). Hold the source resistor at 290 K with dtemp.
def source_dtemp_c(corner_temp_c):
    """dtemp= for the source resistor so that its noise temperature is 290 K."""
    return T0_K - ZERO_C_K - checks.real_number("corner temperature", corner_temp_c)


def source_temp_k(corner_temp_c, dtemp_c):
    return (checks.real_number("corner temperature", corner_temp_c) + ZERO_C_K
            + checks.real_number("dtemp", dtemp_c))


def check_ports(in_port, out_port, expected_in, expected_out):
    ports = [str(p).strip().lower() for p in (in_port, out_port, expected_in, expected_out)]
    got_in, got_out, want_in, want_out = ports
    if not all(ports):
        raise MeasureError(f"empty port name in {in_port!r}, {out_port!r}, "
                           f"{expected_in!r}, {expected_out!r}")
    if (got_in, got_out) == (want_in, want_out):
        return
    if (got_in, got_out) == (want_out, want_in):
        raise MeasureError(
            f"noise ports swapped: the deck takes noise from in={in_port!r} to "
            f"out={out_port!r}, expected in={expected_in!r} out={expected_out!r}")
    raise MeasureError(
        f"noise ports in={in_port!r} out={out_port!r} are not the expected "
        f"in={expected_in!r} out={expected_out!r}")


def noise_factor(inoise, rs_ohm):
    inoise = checks.real_array("inoise", inoise)
    if np.any(inoise <= 0):
        raise MeasureError(f"inoise: non-positive value {inoise[inoise <= 0][0]}")
    return inoise ** 2 / (4 * BOLTZMANN * T0_K * rs_ohm)


def check_gain(freq, emf_gain, forward_gain, gain_freq, tol):
    forward = np.abs(checks.complex_array("forward gain", forward_gain))
    gain_freq = checks.real_array("forward gain frequency", gain_freq)
    checks.same_length(forward_gain=forward, gain_freq=gain_freq)
    checks.same_grid("noise frequency", freq, "forward gain frequency", gain_freq)
    if np.any(forward <= 0):
        raise MeasureError("forward gain: zero magnitude")
    mismatch = emf_gain / forward - 1
    worst = int(np.argmax(np.abs(mismatch)))
    if abs(mismatch[worst]) > tol:
        raise MeasureError(
            f"noise gain |onoise/inoise| = {emf_gain[worst]:.6g} differs from the forward "
            f"gain {forward[worst]:.6g} by {100 * mismatch[worst]:+.2f}% at "
            f"{freq[worst]:.6g} Hz (limit {100 * tol:.1f}%): the noise was not taken "
            f"over the forward port pair")


def noise_figure(freq, inoise, onoise, *, rs_ohm, source_temp_k, in_port, out_port,
                 expected_in, expected_out, forward_gain=None, gain_freq=None,
                 gain_tol=GAIN_TOL):
    """F = inoise^2 / (4 k 290 Rs), with inoise referred to the source EMF in series
    with Rs. Every resistor of the deck adds its noise, the load too, so the load
    must be noiseless (noisy=0) for the figure of the two-port alone.
    forward_gain is V(out)/EMF from the AC analysis with the same source and load
    (S21/2 at equal 50 ohm ports), complex or magnitude, on gain_freq."""
    # Check ports and source
    check_ports(in_port, out_port, expected_in, expected_out)
    rs_ohm = checks.real_number("Rs", rs_ohm)
    if rs_ohm <= 0:
        raise MeasureError(f"Rs must be positive, got {rs_ohm}")
    t_src = checks.real_number("source temperature", source_temp_k)
    if abs(t_src - T0_K) > T0_TOL_K:
        raise MeasureError(
            f"source temperature {t_src:.3f} K: the noise figure is referred to "
            f"{T0_K} K (within {T0_TOL_K} K)")
    # Refer the noise to 290 K
    freq = checks.real_array("noise frequency", freq)
    checks.increasing_grid("noise frequency", freq)
    onoise = checks.real_array("onoise", onoise)
    checks.same_length(freq=freq, inoise=np.asarray(inoise), onoise=onoise)
    factor = noise_factor(inoise, rs_ohm)
    if np.any(onoise <= 0):
        raise MeasureError(f"onoise: non-positive value {onoise[onoise <= 0][0]}")
    # Compare with the forward gain
    emf_gain = onoise / np.asarray(inoise, dtype=float)
    if forward_gain is not None or gain_freq is not None:
        if forward_gain is None or gain_freq is None:
            raise MeasureError("forward gain needs both the gain and its frequency grid")
        check_gain(freq, emf_gain, forward_gain, gain_freq, gain_tol)
    return NoiseResult(freq=freq, factor=factor, nf_db=10 * np.log10(factor), emf_gain=emf_gain)


def read_noise_wrdata(path, single_scale=False):
    """(freq, inoise, onoise) from `wrdata FILE inoise_spectrum onoise_spectrum`."""
    data = read_wrdata(path, ["inoise_spectrum", "onoise_spectrum"], single_scale=single_scale)
    return data.scale, data["inoise_spectrum"], data["onoise_spectrum"]


SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3,
          "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
SPICE_NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpf])?[a-z]*$",
                          re.IGNORECASE)
NOISE_CMD = re.compile(r"^\.?noise\s+v\(\s*([^,)\s]+)\s*(?:,\s*([^)\s]+)\s*)?\)\s+(\S+)",
                       re.IGNORECASE)
GROUND = {"0", "gnd"}
INSTANCE_PARAM = re.compile(r"(\w+)\s*=\s*(\S+)")


def spice_number(token):
    m = SPICE_NUMBER.match(token)
    if not m:
        return None
    return float(m.group(1)) * SUFFIX.get((m.group(2) or "").lower(), 1.0)


def deck_lines(path):
    """Logical lines of a deck: title dropped, comments stripped, '+' lines joined."""
    lines = []
    for raw in read_text(path).splitlines()[1:]:  # the first line of a deck is its title
        line = re.split(r";|\s\$\s|//", raw)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1] = lines[-1] + " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def read_noise_ports(deck_path):
    """The ports of the deck's one noise analysis: in_port is the node that the
    source resistor in series with the noise source drives, out_port the node
    of v(out). Refuses a source resistor given temp= (see the module note)."""
    # Collect elements and noise commands
    lines = deck_lines(deck_path)
    elements, noise_cmds, depth, control = {}, [], 0, False
    for line in lines:
        low = line.lower()
        if low.startswith(".subckt"):
            depth += 1
        elif low.startswith(".ends"):
            depth -= 1
        elif low.startswith(".control"):
            control = True
        elif low.startswith(".endc"):
            control = False
        elif NOISE_CMD.match(line):
            noise_cmds.append(NOISE_CMD.match(line))
        elif depth == 0 and not control and low[0].isalpha():
            elements[low.split()[0]] = line.split()
    if len(noise_cmds) != 1:
        raise MeasureError(f"{deck_path}: {len(noise_cmds)} noise analyses, expected one")
    out_node, ref_node, source = noise_cmds[0].groups()
    out_port = out_node if ref_node is None or ref_node.lower() in GROUND else f"{out_node},{ref_node}"
    if source.lower() not in elements:
        raise MeasureError(f"{deck_path}: noise source {source!r} is not a top-level element")
    # Follow the source resistor
    src_nodes = {n.lower() for n in elements[source.lower()][1:3]} - GROUND
    series = [tok for name, tok in elements.items()
              if name.startswith("r") and len(tok) >= 4
              and len({tok[1].lower(), tok[2].lower()} & src_nodes) == 1]
    if len(series) != 1:
        raise MeasureError(
            f"{deck_path}: expected one resistor in series with {source!r}, found "
            f"{[t[0] for t in series]}")
    res = series[0]
    in_port = res[2] if res[1].lower() in src_nodes else res[1]
    # Check its temperature setting
    params = {k.lower(): v for k, v in INSTANCE_PARAM.findall(" ".join(res[4:]))}
    if "temp" in params:
        raise MeasureError(
            f"{deck_path}: source resistor {res[0]} sets temp=; ngspice-45 does not take "
            f"it as the noise temperature: use dtemp = 16.85 - corner temperature")
    dtemp = spice_number(params["dtemp"]) if "dtemp" in params else 0.0
    return NoisePorts(in_port=in_port, out_port=out_port, source=source, resistor=res[0],
                      resistance=spice_number(res[3]), dtemp_c=dtemp)


def deck_source(folder, corner_temp_c):
    """The noise deck's ports in run.sp and its source temperature in kelvin, from
    the dtemp the deck printed into source_dtemp.txt."""
    folder = Path(folder)
    ports = read_noise_ports(folder / "run.sp")
    dtemp = read_log_values(folder / "source_dtemp.txt", ["source_dtemp"])["source_dtemp"]
    return ports, source_temp_k(corner_temp_c, dtemp)


def code_noise_figure(folder, code, ports, source_k, forward_gain, gain_freq, expected_in,
                      expected_out):
    """Noise figure of one trim code from its noise_CODE.dat, checked against the
    same code's forward gain."""
    freq, inoise, onoise = read_noise_wrdata(Path(folder) / f"noise_{code}.dat", single_scale=True)
    return noise_figure(freq, inoise, onoise, rs_ohm=ports.resistance, source_temp_k=source_k,
                        in_port=ports.in_port, out_port=ports.out_port, expected_in=expected_in,
                        expected_out=expected_out, forward_gain=forward_gain, gain_freq=gain_freq)
