"""Results table tests"""

import pathlib
import sys
import tempfile

HERE = pathlib.Path(__file__).resolve().parent
CASES = HERE / "cases"
sys.path.insert(0, str(HERE.parent / "doc"))
import results_table as results  # noqa: E402
from harness import expect_equal, expect_raises, finish  # noqa: E402



def expect_error(name, action):
    expect_raises(name, action, (ValueError, OSError, KeyError))


def run_folder(root, codes):
    """Run folder whose match logs print the given trim codes"""
    for corner, text in codes.items():
        folder = root / "spec" / "match" / corner
        folder.mkdir(parents=True)
        (folder / "command.log").write_text(text)
    return root


# values of a known table
print("values and cells")
values = results.read_values(CASES / "results_values.csv")
expect_equal("rows read", sorted(values), ["p1db", "phase_error", "power"])
expect_equal("one value", results.cell(values["power"]), "51.83 mW")
samples = [("tt seed 1", "2.32", "deg", "layout"), ("tt seed 2", "1.96", "deg", "layout")]
expect_equal("samples as a range", results.cell(samples), "1.96 to 2.32 deg")
expect_equal("samples as a range, other order", results.cell(samples[::-1]), "1.96 to 2.32 deg")
expect_equal("ss_hot is not ss_cold", results.corner_of("ss_hot"), "ss_hot")
expect_equal("ff_hot", results.corner_of("ff_hot"), "ff_hot")
expect_equal("a sample of tt", results.corner_of("tt seed 3"), "tt")
expect_equal("no corner", results.corner_of("sf_cold"), None)
expect_error("garbled value", lambda: results.read_values(CASES / "results_values_garbled.csv"))
expect_error("value of nan", lambda: results.read_values(CASES / "results_values_nan.csv"))
expect_error("table without its header", lambda: results.read_values(CASES / "results_values_no_header.csv"))
expect_error("missing table", lambda: results.read_values(CASES / "results_values_absent.csv"))

# limits and rows
print("limits and rows")
limits = results.read_limits(CASES / "results_limits.toml")
expect_equal("upper limit", results.limit_text(limits["phase_error"]), "3 deg or less")
expect_equal("lower limit", results.limit_text(limits["p1db"]), "-3 dBm or more")
expect_equal("both limits", results.limit_text({"name": "step", "min": 80, "max": 100, "unit": "deg"}), "80 to 100 deg")
codes = {corner: 4 for corner in results.CORNERS}
rows = results.table_rows(limits, values, codes)
expect_equal("phase row", rows[0], ["phase_error", "3 deg or less", "2.230 deg", "2.180 deg", "2.940 deg",
                                    "2.250 deg", "transistors, extracted slices"])
expect_equal("power at tt alone", rows[1][2:6], ["51.83 mW", "", "", ""])
expect_equal("model row", rows[2][-1], "model")
expect_equal("schematic blocks with extracted slices", results.source_of("power", [("tt", "54.4", "mW", "schematic")]),
             "transistors, extracted slices")
expect_error("unknown netlist", lambda: results.source_of("power", [("tt", "54.4", "mW", "gds")]))
expect_equal("trim row", rows[-1][2:6], [4, 4, 4, 4])
expect_error("row with no value", lambda: results.table_rows(limits, {"phase_error": values["phase_error"]}, codes))
odd = dict(values)
odd["power"] = [("sf_cold", "40.5", "mW", "layout")]
expect_error("value at no corner", lambda: results.table_rows(limits, odd, codes))

# trim codes from the match logs
print("trim codes")
with tempfile.TemporaryDirectory() as scratch:
    root = pathlib.Path(scratch)
    good = run_folder(root / "good", {"tt": "trim_code = 2\n", "ss_cold": "x\ntrim_code = 5\n",
                                      "ss_hot": "trim_code = 5\n", "ff_hot": "trim_code = 1\n"})
    expect_equal("codes of each corner", results.trim_codes(good),
                 {"tt": "2", "ss_cold": "5", "ss_hot": "5", "ff_hot": "1"})
    short = run_folder(root / "short", {"tt": "trim_code = 2\n", "ss_cold": "trim_code = 5\n",
                                        "ss_hot": "trim_code = 5\n"})
    expect_error("corner without a match log", lambda: results.trim_codes(short))
    twice = run_folder(root / "twice", {"tt": "trim_code = 2\ntrim_code = 3\n", "ss_cold": "trim_code = 5\n",
                                        "ss_hot": "trim_code = 5\n", "ff_hot": "trim_code = 1\n"})
    expect_error("two codes in one log", lambda: results.trim_codes(twice))

# blocks in the documents
print("blocks in the documents")
text = "intro\n<!-- results table: begin -->\nold\n<!-- results table: end -->\nafter\n"
new = results.replace_between(text, "new table", results.BEGIN, results.END, "readme")
expect_equal("block replaced", new, "intro\n<!-- results table: begin -->\n\nnew table\n\n<!-- results table: end -->\nafter\n")
expect_error("no block", lambda: results.replace_between("intro\n", "x", results.BEGIN, results.END, "readme"))
expect_error("two blocks", lambda: results.replace_between(text + text, "x", results.BEGIN, results.END, "readme"))

finish()
