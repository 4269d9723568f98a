"""Bank lines of the model's test parameter files."""

import math
import pathlib
import re

# Every bank k sits on step k mod 8 with 0.05 V, except where a file moves one
# bank: code3_late puts bank 3 four degrees late, code5_loud doubles bank 5.
MOVES = {
    "model_code3_late.txt": {3: (4.0, 1.0)},
    "model_code5_loud.txt": {5: (0.0, 2.0)},
}
HEADING = "# bank code, alpha-side and 1-alpha-side voltage, sampled capacitance"
NOTE = ", written by tests/cases/model_banks.py"
BANK = re.compile(r"^bank (\d+) [-+.0-9e]+ [-+.0-9e]+ (\S+)$", re.M)


def bank_line(file_name, match):
    bank = int(match.group(1))
    shift, scale = MOVES.get(file_name, {}).get(bank, (0.0, 1.0))
    phase = math.radians(5.625 + 11.25 * (bank % 8) + shift)
    level = 0.05 * scale
    return f"bank {bank} {level * math.sin(phase):.6e} {level * math.cos(phase):.6e} {match.group(2)}"


def main():
    folder = pathlib.Path(__file__).resolve().parent
    for path in sorted(folder.glob("*.txt")):
        text = path.read_text()
        if not text.startswith("# Beam element model parameters"):
            continue
        lines = BANK.sub(lambda match: bank_line(path.name, match), text)
        lines = re.sub("^" + re.escape(HEADING) + ".*$", HEADING + NOTE, lines, flags=re.M)
        if lines != text:
            path.write_text(lines)
            print(f"model_banks: {path.name}")


if __name__ == "__main__":
    main()
