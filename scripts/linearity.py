"""linearity: the command bench of the rows dnl, inl and sndr (the model, at one corner and sample).

Under signoff (SIGNOFF_* set) it simulates, through $SIGNOFF_HEADER and $SIGNOFF_NETLIST:
  the cdac charge bench (benches/cdac_charge.spice): each bit's capacitance with this sample's
  capacitor mismatch, the dummies and the top plates' parasitic;
  the noise bench (benches/noise.spice): the decision noise, an estimate from .noise.
Then it runs the model in Icarus and prints:
  dnl_lsb, inl_lsb  peak |DNL| and |INL| from noise-free transitions (DR-5), end-point line;
  sndr_db           a coherent 4,096-point near-Nyquist sine, 1987 cycles, noise on.
No offset search: an offset shifts every transition alike and leaves DNL, INL and SNDR as they are,
so the model's offset is 0 here.
"""

import argparse
import os
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import model  # noqa: E402
from adc import RunError  # noqa: E402

ROOT = model.ROOT
# the 8 DC inputs of the conv bench (tests/cases/dc_inputs.csv), converted noise-free: make model prints them
DC_INPUTS = [float(row["vind_v"]) for row in model.adc.read_cases(ROOT / "tests" / "cases" / "dc_inputs.csv", ["vind_v"])]


def write_columns(path, header, rows):
    Path(path).write_text(header + "\n" + "".join(" ".join(f"{v:.6g}" for v in row) + "\n" for row in rows))


def figures(m, params, folder, record=None):
    """The bench's figures; a record (dnl or sndr) adds the longer ones and writes their data."""
    found = {}
    if record in (None, "dnl"):
        levels = model.transitions(m, params)
        dnl, inl = model.dnl_inl(levels)
        found.update(dnl_lsb=model.peak(dnl), inl_lsb=model.peak(inl))
        write_columns(folder / "transitions.dat", "code level_v dnl_lsb inl_lsb",
                      [(c, levels[c], dnl[c] if c < model.TOP_CODE else 0.0, inl[c]) for c in range(1, model.TOP_CODE + 1)])
    if record == "dnl":
        ramp = model.density_ramp(model.DENSITY_HITS)
        ddnl, dinl, fewest = model.density_dnl_inl(m.convert(ramp, params))
        found.update(density_dnl_lsb=model.peak(ddnl), density_inl_lsb=model.peak(dinl), density_min_hits=fewest)
    if record in (None, "sndr"):
        points, cycles = (model.FFT_POINTS, model.SINE_CYCLES) if record is None else model.LONG_RECORD
        codes = m.convert(model.sine_inputs(points, cycles), params)
        found["sndr_db"] = model.sndr_db(codes, cycles)
        write_columns(folder / "sine.dat", "n code", list(enumerate(codes)))
    if record is None:
        dc = m.convert(DC_INPUTS, model.quiet(params))
        found.update({f"dc_code{n}": code for n, code in enumerate(dc, 1)})
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--noise-uv", type=float, help="the decision noise (uV rms) instead of the noise bench")
    parser.add_argument("--record", choices=["dnl", "sndr"],
                        help="a longer record (make dnl, make sndr): code density as well, or a 16,384-point sine")
    args = parser.parse_args(argv)
    start = time.time()
    try:
        folder = Path(os.environ.get("SIGNOFF_DIR") or "")
        if not os.environ.get("SIGNOFF_DIR") or not folder.is_dir():
            raise RunError("run under signoff: SIGNOFF_DIR is not a folder")
        w = model.bench_weights(folder)
        vn = args.noise_uv if args.noise_uv is not None else model.bench_noise(folder)
        vref = model.signoff_number("SIGNOFF_VREF", 0.5, 1.8)
        params = model.params_from_benches(w, noise_uv=vn, vref=vref, seed=model.signoff_seed())
        model.write_params(params, folder / "model.params")
        m = model.Model(folder / "model")
        found = figures(m, params, folder, args.record)
    except RunError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    ctot = sum(params[f"cp{k}"] for k in range(10)) + params["cp_dummy"]
    print(f"ctot_p_pf = {ctot / 1000:.5f}")
    print(f"c9_over_c0 = {params['cp9'] / params['cp0']:.5f}")
    print(f"noise_uv = {params['noise_uv']:.2f}")
    print(f"conversions = {m.conversions}")
    for name, value in found.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    print(f"linearity_s = {time.time() - start:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
