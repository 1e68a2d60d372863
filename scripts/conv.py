"""conv: the command bench of the rows code_error_typ, code_error and model_agreement (one corner, no
mismatch draw), and of the project's top-plate window rows.

Under signoff it runs, through $SIGNOFF_HEADER and $SIGNOFF_NETLIST (the drawn core and DAC):
  the transistor conversion of the 8 DC inputs (benches/conv.spice, the SAR logic co-simulated in
  Icarus from the image build/cosim/sar_cosim.vvp, linked into the run's folder), at the input common
  mode SIGNOFF_VCMI when the row sets one;
  the cdac charge bench (bit weights, dummies, top-plate parasitic) and the offset search
  (benches/offset.spice), which give the model this corner's parameters;
then the model on the same 8 inputs, with no noise (the transient of the transistors has none).
One transistor conversion a corner thus gives both the code error and the model's agreement.
Prints each transistor code and its error against the ideal code (code_err_lsb, the largest), the
top plates' extremes over the run and their margin inside -0.2 V .. VDD + 0.2 V (top_window_v, DR-9),
each model code, code_diff_lsb (the largest |model - transistors|) and extracted_core (1 when
$SIGNOFF_NETLIST carries the core extracted by Magic: the deck's own copies of the netlist's cells
are left out, so the netlist's view is the one simulated).
"""

import os
import re
import sys
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import adc  # noqa: E402
import conv_post  # noqa: E402
import model  # noqa: E402
import spicedeck  # noqa: E402
from adc import RunError  # noqa: E402

ROOT = model.ROOT
IMAGE = ROOT / "build" / "cosim" / "sar_cosim.vvp"
CASES = ROOT / "tests" / "cases" / "dc_inputs.csv"
TOP_FIGURES = ["top_max_v", "top_min_v", "top_window_v"]
_VCMI = re.compile(r"^\.param\s+vcmi\s*=\s*\S+\s*$", re.M | re.I)


def spice_options():
    """The configuration's [spice] options, which signoff gives its own decks and not a command's."""
    config = tomllib.loads((ROOT / "signoff" / "schavo.toml").read_text())
    options = config.get("spice", {}).get("options", "")
    return f".options {options}" if options else ""


def offset_mv(folder):
    deck = folder / "offset.sp"
    spicedeck.write_deck(ROOT / "benches" / "offset.spice", deck, prefix=spice_options())
    return spicedeck.run(deck, folder / "offset.log", ["vos_mv"])["vos_mv"]


def set_vcmi(text, vcmi):
    """The deck with one `.param vcmi=` line, set to vcmi, after its title. Both the bench and
    signoff's header (for a row's point) may set it; a deck that sets it nowhere fails."""
    found = _VCMI.findall(text)
    if not found:
        raise RunError("the conv deck sets no '.param vcmi='")
    title, _, rest = _VCMI.sub("", text).partition("\n")
    return f"{title}\n.param vcmi={vcmi:.6g}\n{rest}"


def transistor_run(folder, vdd, vcmi):
    """The transistor conversion: (conversions found, the deck's top-plate figures, extracted core)."""
    if not IMAGE.is_file():
        raise RunError(f"{IMAGE.relative_to(ROOT)} is missing: make logic")
    link = folder / "sar_cosim.vvp"
    link.unlink(missing_ok=True)
    link.symlink_to(IMAGE)
    deck = folder / "conv.sp"
    extracted = spicedeck.write_deck(ROOT / "benches" / "conv.spice", deck)
    text = deck.read_text()
    if str(IMAGE) not in text:
        raise RunError("benches/conv.spice does not name the logic's Icarus image")
    deck.write_text(set_vcmi(text.replace(str(IMAGE), str(link)), vcmi))
    top = spicedeck.run(deck, folder / "conv.log", TOP_FIGURES, timeout=1800)
    times, values = adc.read_wrdata(folder / "conv.dat", conv_post.NAMES)
    return adc.conversions(times, values, vdd), top, extracted


def corner_vcmi():
    """The input common mode of the run: SIGNOFF_VCMI where a row sets it, else the nominal 0.6 V."""
    if os.environ.get("SIGNOFF_VCMI", "").strip():
        return model.signoff_number("SIGNOFF_VCMI", 0.4, 0.8)
    return model.VCMI


def main():
    try:
        if not os.environ.get("SIGNOFF_DIR") or not Path(os.environ["SIGNOFF_DIR"]).is_dir():
            raise RunError("run under signoff: SIGNOFF_DIR is not a folder")
        folder = Path(os.environ["SIGNOFF_DIR"])
        vdd = model.signoff_number("SIGNOFF_VDD", 1.5, 2.1)
        vref = model.signoff_number("SIGNOFF_VREF", 0.5, 1.8)
        vcmi = corner_vcmi()
        rows = adc.read_cases(CASES, ["code", "vind_v"])
        vinds = [float(row["vind_v"]) for row in rows]
        found, top, extracted = transistor_run(folder, vdd, vcmi)
        if len(found) != len(vinds):
            raise RunError(f"the transistor run made {len(found)} conversions for {len(vinds)} inputs")
        for n, (one, vind) in enumerate(zip(found, vinds), 1):
            if abs(one["vind"] - vind) > 0.05 * adc.LSB:
                raise RunError(f"conversion {n}: the transistor run applied {one['vind']:+.6f} V, not {vind:+.6f} V")
        scored = conv_post.conv(found, CASES, vdd)
        weights = model.bench_weights(folder)
        vos = offset_mv(folder)
        params = model.params_from_benches(weights, noise_uv=0.0, vos_mv=vos, vref=vref)
        model.write_params(params, folder / "model.params")
        codes_model = model.Model(folder / "model").convert(vinds, params, vcmi=vcmi)
    except (RunError, OSError, ValueError, tomllib.TOMLDecodeError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print("\n".join(scored))
    for name in TOP_FIGURES:
        print(f"{name} = {top[name]:.4f}")
    diffs = []
    for n, (one, code) in enumerate(zip(found, codes_model), 1):
        print(f"model{n} = {code}")
        diffs.append(abs(code - one["code"]))
    print(f"vcmi_v = {vcmi:.3f}")
    print(f"vos_mv = {vos:.4f}")
    print(f"extracted_core = {int(extracted)}")
    print(f"code_diff_lsb = {max(diffs)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
