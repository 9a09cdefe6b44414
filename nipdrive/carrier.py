"""Carrier gain from the carrier bench's record"""

import argparse
import os
from pathlib import Path

from . import rawfile, tones
from .bench import CENTRE_HZ, fail, say
from .ngspice import OP_FALLBACK

RAW_NAME = "carrier.raw"
DURATION_S = 121 / CENTRE_HZ


def gain(path):
    """Output power, available power and their ratio over the last 121 cycles of the record."""
    plot = rawfile.read_plot(path, "transient")
    stop = float(plot.scale[-1])
    output = tones.phasors(plot.scale, plot["rf_out"], stop, DURATION_S, [CENTRE_HZ])[0]
    source = tones.phasors(plot.scale, plot["src"], stop, DURATION_S, [CENTRE_HZ])[0]
    output_dbm, available_dbm = float(tones.dbm(output)), float(tones.available_dbm(source))
    return output_dbm - available_dbm, output_dbm, available_dbm


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m nipdrive.carrier", description="Gain of the carrier bench's record.")
    parser.add_argument("raw", nargs="?", help=f"raw file (default: $SIGNOFF_DIR/{RAW_NAME})")
    options = parser.parse_args(argv)
    try:
        if options.raw:
            path = Path(options.raw)
        elif os.environ.get("SIGNOFF_DIR"):
            path = Path(os.environ["SIGNOFF_DIR"]) / RAW_NAME
        else:
            raise ValueError(f"give a raw file, or set SIGNOFF_DIR to the folder that holds {RAW_NAME}")

        # Refuse a record left over from an earlier run of the deck
        deck = path.with_name("run.sp")
        if path.is_file() and deck.is_file() and path.stat().st_mtime < deck.stat().st_mtime:
            raise ValueError(f"{path} is older than {deck}, so the deck did not write it this time")

        # Refuse a run whose operating point only the transient fallback found
        log = path.with_name("run.log")
        if log.is_file() and (found := OP_FALLBACK.search(log.read_text(errors="replace"))):
            raise ValueError(f"the deck's operating point failed ({found[0]}), so a node floats or is shorted (see {log})")

        say(f"carrier: reading {path}")
        gain_db, output_dbm, available_dbm = gain(path)
    except (OSError, ValueError, KeyError) as error:
        fail(str(error))
    print(f"pav_dbm = {available_dbm:.4f}")
    print(f"pout_dbm = {output_dbm:.4f}")
    print(f"gain_db = {gain_db:.4f}", flush=True)


if __name__ == "__main__":
    main()
