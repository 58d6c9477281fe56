import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from cauquad.decks import run_deck, write_deck  # noqa: E402
from cauquad.irr import WaveformError, extremes, read_wrdata, worst  # noqa: E402
from cauquad.post import settle_time  # noqa: E402

DECK = ROOT / "benches" / "buffer.spice"
CORE = ROOT / "build" / "netlists" / "ppf_core_lc.spice"
BLOCKS = ["lo_input", "lo_bias", "lo_tank", "coil"]
BAND_EDGES = {"57": 57e9, "64": 64e9}
FILE_TAG = {"57": "57e9", "64": "64e9"}


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    header = Path(os.environ["SIGNOFF_HEADER"])
    if not CORE.is_file():
        raise WaveformError(f"{CORE}: no extracted core with its branch inductors; run make netlists")
    includes = [header, netlist, CORE] + [ROOT / "ip" / f"{block}.spice" for block in BLOCKS]
    deck = write_deck(folder, "buffer.sp", DECK, includes, ["ppf_core", "lo_buffer"])
    run_deck(folder, deck, "buffer.log")

    settle = settle_time(folder, 0.4e-9, deck=deck.name)
    swing = {}
    for tag, frequency in BAND_EDGES.items():
        time, wave = read_wrdata(folder / f"buffer_{FILE_TAG[tag]}", ["i", "q"])
        for output in ("i", "q"):
            least, greatest = extremes(time, wave[output], frequency, settle)
            swing[f"{output}_{tag}"] = 1e3 * (greatest - least)
            print(f"swing_{output}_{tag}_mvpp = {swing[f'{output}_{tag}']:.6g}")
    print(f"swing_min_mvpp = {worst(swing)[1]:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (KeyError, OSError, WaveformError) as error:
        print(f"error: buffer: {error}", file=sys.stderr)
        sys.exit(1)
