import os
import sys
from pathlib import Path

from benches.icarus import simulate
from measure import MeasureError
from measure.readers import printed_values
from measure.sinc3 import sinc3_words
from model.run import IDEAL, Model

FULL_SCALE = 0.9
DECIMATION = 64
# 1028 words after the two that the decimator drops
CYCLES = DECIMATION * 1030
SINE_HZ = 97.0
ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "rtl" / "sinc3_decimator.sv", ROOT / "benches" / "decimator_tb.sv"]


def stream(folder, cycles):
    """Bits of the real-number model for a -6 dBFS sine on a slow ramp of +/-0.3 of full scale.

    Together they reach +/-0.8 of full scale near the ends of the record. The model runs with
    ideal amplifiers and its kT/C noise, because no corner bears on the logic.
    """
    model = Model(folder / "model", IDEAL)
    return model.run(cycles, amplitude=0.5 * FULL_SCALE, frequency=SINE_HZ, ramp=0.3 * FULL_SCALE)["bit"]


def compare(folder, bits_path, words_path):
    """Run the self-checking bench on a bit file and its golden words; (failures, words_checked)."""
    for path in (bits_path, words_path):
        if not path.is_file() or not path.read_text().strip():
            raise MeasureError(f"{path}: missing or empty")
    output = simulate(SOURCES, "decimator_tb", folder, [f"+bits={bits_path}", f"+words={words_path}"])
    return printed_values(output, ("failures", "words_checked"), int)


def main(folder):
    bits = stream(folder, CYCLES)
    words = sinc3_words(bits, DECIMATION)
    bits_path = folder / "decimator_bits.txt"
    words_path = folder / "decimator_words.txt"
    bits_path.write_text("".join(f"{bit}\n" for bit in bits))
    words_path.write_text("".join(f"{word}\n" for word in words))

    failures, checked = compare(folder, bits_path, words_path)
    print(f"failures = {failures}")
    print(f"words_checked = {checked}")
    print(f"words_expected = {len(words)}")
    print(f"lowest_word = {min(words)}")
    print(f"highest_word = {max(words)}")


if __name__ == "__main__":
    try:
        main(Path(os.environ.get("SIGNOFF_DIR", ".")))
    except MeasureError as error:
        sys.exit(f"decimator_bench: {error}")
