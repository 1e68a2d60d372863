"""agree: the command bench of the row model_agreement (one corner, no mismatch).

Under signoff it runs, through $SIGNOFF_HEADER and $SIGNOFF_NETLIST (the extracted core):
  the cdac charge bench (bit weights, dummies, top-plate parasitic) and the offset search
  (benches/offset.spice), which give the model this corner's parameters;
  the transistor conversion of the 8 DC inputs (benches/conv.spice, the SAR logic co-simulated in
  Icarus from the image build/cosim/sar_cosim.vvp, linked into the run's folder);
then the model on the same 8 inputs, with no noise (the transient of the transistors has none).
Prints each pair of codes, code_diff_lsb (the largest |model - transistors|) and extracted_core
(1 when $SIGNOFF_NETLIST carries the core extracted by Magic, the view then simulated: the decks'
own copies of the netlist's cells are left out).
"""

import os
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


def spice_options():
    """The configuration's [spice] options, which signoff gives its own decks and not a command's."""
    config = tomllib.loads((ROOT / "signoff" / "schavo.toml").read_text())
    options = config.get("spice", {}).get("options", "")
    return f".options {options}" if options else ""


def offset_mv(folder):
    deck = folder / "offset.sp"
    spicedeck.write_deck(ROOT / "benches" / "offset.spice", deck, prefix=spice_options())
    return spicedeck.run(deck, folder / "offset.log", ["vos_mv"])["vos_mv"]


def transistor_codes(folder, vdd):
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
    deck.write_text(text.replace(str(IMAGE), str(link)))
    spicedeck.run(deck, folder / "conv.log", [], timeout=1800)
    times, values = adc.read_wrdata(folder / "conv.dat", conv_post.NAMES)
    return adc.conversions(times, values, vdd), extracted


def main():
    try:
        if not os.environ.get("SIGNOFF_DIR") or not Path(os.environ["SIGNOFF_DIR"]).is_dir():
            raise RunError("run under signoff: SIGNOFF_DIR is not a folder")
        folder = Path(os.environ["SIGNOFF_DIR"])
        vdd = model.signoff_number("SIGNOFF_VDD", 1.5, 2.1)
        vref = model.signoff_number("SIGNOFF_VREF", 0.5, 1.8)
        rows = adc.read_cases(ROOT / "tests" / "cases" / "dc_inputs.csv", ["code", "vind_v"])
        vinds = [float(row["vind_v"]) for row in rows]
        weights = model.bench_weights(folder)
        vos = offset_mv(folder)
        params = model.params_from_benches(weights, noise_uv=0.0, vos_mv=vos, vref=vref)
        model.write_params(params, folder / "model.params")
        codes_model = model.Model(folder / "model").convert(vinds, params)
        found, extracted = transistor_codes(folder, vdd)
        if len(found) != len(vinds):
            raise RunError(f"the transistor run made {len(found)} conversions for {len(vinds)} inputs")
        for n, (one, vind) in enumerate(zip(found, vinds), 1):
            if abs(one["vind"] - vind) > 0.05 * adc.LSB:
                raise RunError(f"conversion {n}: the transistor run applied {one['vind']:+.6f} V, not {vind:+.6f} V")
    except (RunError, OSError, ValueError, tomllib.TOMLDecodeError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    diffs = []
    for n, (one, code) in enumerate(zip(found, codes_model), 1):
        print(f"model{n} = {code}")
        print(f"transistors{n} = {one['code']}")
        diffs.append(abs(code - one["code"]))
    print(f"vos_mv = {vos:.4f}")
    print(f"extracted_core = {int(extracted)}")
    print(f"code_diff_lsb = {max(diffs)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
