import os
import sys
from pathlib import Path

from benches.icarus import simulate
from measure import MeasureError
from measure.readers import printed_values

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "rtl" / "sinc3_decimator.sv", ROOT / "benches" / "decimator_reset_tb.sv"]
MIN_CYCLES = 300


def main(folder):
    output = simulate(SOURCES, "decimator_reset_tb", folder)
    unknown, cycles = printed_values(output, ("unknown_outputs", "cycles_checked"), int)
    if cycles < MIN_CYCLES:
        raise MeasureError(f"{cycles} cycles checked, at least {MIN_CYCLES} needed")
    print(f"unknown_outputs = {unknown}")
    print(f"cycles_checked = {cycles}")


if __name__ == "__main__":
    try:
        main(Path(os.environ.get("SIGNOFF_DIR", ".")))
    except MeasureError as error:
        sys.exit(f"decimator_reset: {error}")
