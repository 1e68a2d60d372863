"""Schavo's real-number model (model/schavo_model.sv) run in Icarus, and the figures of its codes.

Parameters: one "name value" pair a line (PARAMS below); bit weights and the top plates' parasitic in
fF, vcm and the references in V, the comparator's offset in mV and its decision noise in uV rms (an
estimate from .noise), the noise draw's seed.

Linearity, from noise-free transitions (DR-5): the input at which the code first reaches C, for C = 1
.. 1023, found by a ramp of LSB/2 steps and then seven rounds of bisection of every transition at
once (LSB/256). DNL and INL against the end-point line through transitions 1 and 1023.
Code density (noise on): the hits of each code of a ramp, for the longer records.
SNDR: a coherent 4,096-point sine, 1987 cycles (97.0 kHz at 200 kS/s), no window; the noise is every
bin but DC and the signal's.
"""

import cmath
import math
import os
import re
import subprocess
from pathlib import Path

import adc
import spicedeck
from adc import LSB, MID, TOP_CODE, RunError

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ["model/model_run.sv", "model/schavo_model.sv", "rtl/sar_ctrl.sv"]

BITS = 10
PARAMS = ([f"cp{k}" for k in range(BITS)] + [f"cn{k}" for k in range(BITS)]
          + ["cp_dummy", "cn_dummy", "cpar_p", "cpar_n", "vcm", "vrefp", "vrefn", "vos_mv", "noise_uv", "seed"])

FFT_POINTS = 4096
SINE_CYCLES = 1987          # odd and prime to 4096: every sample at its own phase
FS = 200e3
SINE_AMPLITUDE = 1.2 - LSB / 2   # V peak differential: the top code's threshold is 1.2 V - LSB
VCMI = 0.6
LONG_RECORD = (16384, 7949)      # make sndr: 16,384 points, 7949 cycles (97.0 kHz)
DENSITY_HITS = 64                # make dnl: code density, samples a code of a ramp (DR-5)


def ideal_params(unit_ff=10.0):
    p = {f"cp{k}": unit_ff * 2**k for k in range(BITS)}
    p.update({f"cn{k}": unit_ff * 2**k for k in range(BITS)})
    p.update(cp_dummy=unit_ff, cn_dummy=unit_ff, cpar_p=0.0, cpar_n=0.0, vcm=0.9, vrefp=1.2, vrefn=0.0,
             vos_mv=0.0, noise_uv=0.0, seed=1)
    return p


def write_params(params, path):
    unknown = set(params) - set(PARAMS)
    missing = set(PARAMS) - set(params)
    if unknown or missing:
        raise RunError(f"model parameters: unknown {sorted(unknown)}, missing {sorted(missing)}")
    for name in PARAMS:
        value = float(params[name])
        if not math.isfinite(value):
            raise RunError(f"model parameter {name} = {value} is not a number")
    Path(path).write_text("".join(f"{name} {float(params[name]):.9g}\n" for name in PARAMS))


def read_params(path):
    """The parameters of a file written by write_params; a missing, unknown or garbled line fails."""
    path = Path(path)
    if not path.is_file():
        raise RunError(f"{path} is missing")
    params = {}
    for n, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != 2 or words[0] not in PARAMS:
            raise RunError(f"{path}:{n} does not read as a model parameter: {line!r}")
        try:
            params[words[0]] = float(words[1])
        except ValueError as error:
            raise RunError(f"{path}:{n}: {words[1]!r} is not a number") from error
    missing = set(PARAMS) - set(params)
    if missing:
        raise RunError(f"{path} lacks {', '.join(sorted(missing))}")
    return params


class Model:
    """The model compiled once in a folder of its own; convert() runs it on a list of inputs."""

    def __init__(self, folder):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.image = self.folder / "model.vvp"
        self.runs = 0
        self.conversions = 0
        cmd = ["iverilog", "-g2012", "-o", str(self.image)] + [str(ROOT / s) for s in SOURCES]
        done = subprocess.run(cmd, capture_output=True, text=True)
        if done.returncode != 0 or not self.image.is_file():
            raise RunError(f"iverilog could not build the model: {done.stderr.strip()[:400]}")

    def convert(self, vinds, params, vcmi=VCMI):
        """The codes of the model for each differential input (V), in order."""
        if not vinds:
            raise RunError("no inputs to convert")
        self.runs += 1
        tag = f"run{self.runs}"
        pfile, ifile, cfile = (self.folder / f"{tag}.{x}" for x in ("params", "inputs", "codes"))
        write_params(params, pfile)
        ifile.write_text("".join(f"{vcmi + v / 2:.12f} {vcmi - v / 2:.12f}\n" for v in vinds))
        cfile.unlink(missing_ok=True)
        done = subprocess.run(["vvp", "-n", str(self.image), f"+params={pfile}", f"+inputs={ifile}",
                               f"+codes={cfile}"], capture_output=True, text=True, cwd=self.folder)
        if done.returncode != 0 or "MODEL ERROR" in done.stdout or not cfile.is_file():
            raise RunError(f"the model run {tag} failed: {(done.stdout + done.stderr).strip()[-400:]}")
        codes = []
        for line in cfile.read_text().split():
            if not re.fullmatch(r"\d+", line) or int(line) > TOP_CODE:
                raise RunError(f"the model wrote {line!r}, not a code")
            codes.append(int(line))
        if len(codes) != len(vinds):
            raise RunError(f"the model wrote {len(codes)} codes for {len(vinds)} inputs")
        for f in (ifile, cfile):
            f.unlink()
        self.conversions += len(codes)
        return codes


def quiet(params):
    p = dict(params)
    p["noise_uv"] = 0.0
    return p


def transitions(model, params, rounds=7):
    """Noise-free transition levels T[1..1023] (V); T[0] is None. The code first reaches C at T[C]."""
    p = quiet(params)
    step = LSB / 2
    ramp = [-1.2 - LSB + step * i for i in range(int(round((2.4 + 2 * LSB) / step)) + 1)]
    codes = model.convert(ramp, p)
    lo, hi = [None] * (TOP_CODE + 1), [None] * (TOP_CODE + 1)
    for c in range(1, TOP_CODE + 1):
        j = next((i for i, k in enumerate(codes) if k >= c), None)
        if j is None or j == 0:
            raise RunError(f"code {c} is never reached or is reached at the ramp's start")
        lo[c], hi[c] = ramp[j - 1], ramp[j]
    for _ in range(rounds):
        mids = [(lo[c] + hi[c]) / 2 for c in range(1, TOP_CODE + 1)]
        got = model.convert(mids, p)
        for c, mid, k in zip(range(1, TOP_CODE + 1), mids, got):
            if k >= c:
                hi[c] = mid
            else:
                lo[c] = mid
    return [None] + [(lo[c] + hi[c]) / 2 for c in range(1, TOP_CODE + 1)]


def dnl_inl(levels):
    """DNL[C] for C = 1..1022 and INL[C] for C = 1..1023 (LSB), end-point line through T[1] and T[1023].
    levels[C] is T[C]; levels[0] is unused."""
    if len(levels) != TOP_CODE + 1 or any(v is None or not math.isfinite(v) for v in levels[1:]):
        raise RunError("need a finite transition level for every code 1..1023")
    width = (levels[TOP_CODE] - levels[1]) / (TOP_CODE - 1)
    if width <= 0:
        raise RunError("the transitions do not rise: no LSB to measure against")
    dnl = [None] + [(levels[c + 1] - levels[c]) / width - 1 for c in range(1, TOP_CODE)]
    inl = [None] + [(levels[c] - levels[1]) / width - (c - 1) for c in range(1, TOP_CODE + 1)]
    return dnl, inl


def density_dnl_inl(codes):
    """DNL and INL (LSB) from a code-density ramp: the hits of codes 1..1022 against their mean (the two
    end codes collect the overrange). INL[C] is the sum of DNL below C, less its end-point line."""
    hits = [0] * (TOP_CODE + 1)
    for k in codes:
        hits[k] += 1
    inner = hits[1:TOP_CODE]
    mean = sum(inner) / len(inner)
    if mean < 1:
        raise RunError("too few hits a code for code density")
    dnl = [None] + [h / mean - 1 for h in inner]
    edges = [0.0]
    for d in dnl[1:]:
        edges.append(edges[-1] + d)
    slope = edges[-1] / (len(edges) - 1)
    inl = [None] + [e - slope * i for i, e in enumerate(edges)]
    return dnl, inl, min(inner)


def density_ramp(hits):
    """A ramp over the whole range and half an LSB beyond, `hits` samples a code."""
    n = hits * (TOP_CODE + 2)
    lo = -1.2 - LSB / 2
    return [lo + (2.4 + LSB) * (i + 0.5) / n for i in range(n)]


def peak(values):
    vals = [abs(v) for v in values if v is not None]
    if not vals:
        raise RunError("no values to take the peak of")
    return max(vals)


def sine_inputs(points=FFT_POINTS, cycles=SINE_CYCLES, amplitude=SINE_AMPLITUDE, phase=0.3):
    return [amplitude * math.sin(2 * math.pi * cycles * n / points + phase) for n in range(points)]


def fft(values):
    """Radix-2 FFT of a list whose length is a power of two."""
    n = len(values)
    if n < 2 or n & (n - 1):
        raise RunError(f"{n} points: the FFT needs a power of two")
    a = [complex(v) for v in values]
    j = 0
    for i in range(1, n):
        bit = n >> 1
        while j & bit:
            j ^= bit
            bit >>= 1
        j |= bit
        if i < j:
            a[i], a[j] = a[j], a[i]
    size = 2
    while size <= n:
        w = cmath.exp(-2j * math.pi / size)
        for start in range(0, n, size):
            t = 1 + 0j
            for k in range(start, start + size // 2):
                u, v = a[k], a[k + size // 2] * t
                a[k], a[k + size // 2] = u + v, u - v
                t *= w
        size *= 2
    return a


def sndr_db(codes, cycles=SINE_CYCLES):
    """SNDR of a coherent record: the signal bin against every other bin but DC, one side."""
    n = len(codes)
    if n < 64 or cycles <= 0 or cycles >= n // 2:
        raise RunError(f"a record of {n} points with {cycles} cycles is no coherent sine record")
    mean = sum(codes) / n
    spectrum = fft([c - mean for c in codes])
    power = [abs(x) ** 2 for x in spectrum[: n // 2 + 1]]
    signal = power[cycles]
    rest = sum(power[1:]) - signal
    if signal <= 0 or rest <= 0:
        raise RunError("no signal or no noise in the record: not a converter's output")
    return 10 * math.log10(signal / rest)


def spectrum_db(codes):
    """One-sided spectrum in dB against the signal bin's power (for the datasheet's plot)."""
    n = len(codes)
    mean = sum(codes) / n
    power = [abs(x) ** 2 for x in fft([c - mean for c in codes])[: n // 2 + 1]]
    top = max(power)
    return [10 * math.log10(max(p / top, 1e-30)) for p in power]


def params_from_benches(weights, noise_uv=0.0, vos_mv=0.0, vref=1.2, seed=1):
    """The model's parameters from the cdac charge bench's figures (and the noise and offset benches)."""
    p = {}
    for k in range(BITS):
        p[f"cp{k}"] = weights[f"cp{k}"]
        p[f"cn{k}"] = weights[f"cn{k}"]
    p.update(cp_dummy=weights["cp_dummy"], cn_dummy=weights["cn_dummy"], cpar_p=weights["cpar_p"],
             cpar_n=weights["cpar_n"], vcm=weights["vcm_v"], vrefp=vref, vrefn=0.0, vos_mv=vos_mv,
             noise_uv=noise_uv, seed=seed)
    for name, value in p.items():
        if name.startswith("c") and not value > 0 and name not in ("cpar_p", "cpar_n"):
            raise RunError(f"the charge bench gave {name} = {value} fF: not a capacitor")
    return p


WEIGHT_NAMES = ([f"cp{k}" for k in range(BITS)] + [f"cn{k}" for k in range(BITS)]
                + ["cp_dummy", "cn_dummy", "cpar_p", "cpar_n", "vcm_v"])


def bench_weights(folder):
    """The cdac charge bench (benches/cdac_charge.spice) through the sign-off's header and netlist."""
    deck = Path(folder) / "cdac_charge.sp"
    spicedeck.write_deck(ROOT / "benches" / "cdac_charge.spice", deck)
    return spicedeck.run(deck, Path(folder) / "cdac_charge.log", WEIGHT_NAMES)


def bench_noise(folder):
    """The decision noise in uV rms from the noise bench (benches/noise.spice): an estimate."""
    deck = Path(folder) / "noise.sp"
    spicedeck.write_deck(ROOT / "benches" / "noise.spice", deck)
    return spicedeck.run(deck, Path(folder) / "noise.log", ["vn_in_uv"])["vn_in_uv"]


def signoff_number(name, low, high):
    """A SIGNOFF_* figure of the corner, which must be set and lie within [low, high]."""
    text = os.environ.get(name, "")
    try:
        value = float(text)
    except ValueError:
        raise RunError(f"{name} is {text!r}: run under signoff, which sets it for the corner") from None
    if not low <= value <= high:
        raise RunError(f"{name} = {value} lies outside {low} .. {high}")
    return value


def signoff_seed():
    """The sample's seed; a run without a mismatch draw has none and draws its noise with seed 1."""
    text = os.environ.get("SIGNOFF_SEED", "")
    return int(text) if text.strip() else 1
