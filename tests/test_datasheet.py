"""Datasheet plot tests"""

import pathlib
import sys
import tempfile

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent / "doc"))
import plot_datasheet as plot  # noqa: E402
from harness import expect_equal, expect_near, expect_raises, finish  # noqa: E402



def expect_error(name, action):
    expect_raises(name, action, plot.TableError)


def case(name):
    return (HERE / "cases" / name).read_text()


# transistor codes
codes = plot.read_phase_codes(case("datasheet_phase.log"), "datasheet_phase.log")
expect_near("phase error of code 0", codes["error_deg"][0], 2.5, 0.002)
expect_near("phase error of code 7 keeps its sign", codes["error_deg"][7], -3.0, 0.002)
expect_near("phase error of a code on its step", codes["error_deg"][2], 0.0, 0.002)
expect_near("amplitude of code 0", codes["amp_db"][0], -0.4, 1e-9)
expect_near("amplitude of code 4", codes["amp_db"][4], 0.2, 1e-9)
expect_error("missing amplitude line",
             lambda: plot.read_phase_codes(case("datasheet_phase_no_amp.log"), "no_amp"))
expect_error("garbled phase line",
             lambda: plot.read_phase_codes(case("datasheet_phase_garbled.log"), "garbled"))
expect_error("empty log", lambda: plot.read_phase_codes("", "empty"))

# phases across the wrap
relative = plot.relative_phases([179.0, -179.0])
expect_near("phase just below the wrap", relative[0], -1.0, 1e-9)
expect_near("phase just above the wrap", relative[1], 1.0, 1e-9)
expect_error("phases with no mean direction", lambda: plot.relative_phases([0.0, 180.0]))

# trim search
steps = plot.read_trim_search(case("datasheet_phase.log"), "datasheet_phase.log")
expect_equal("codes of the search steps", [step["code"] for step in steps], [4, 2, 3])
expect_near("Re(Zin) of step 3", steps[2]["re_ohm"], 36.9, 1e-9)
expect_near("Im(Zin) of step 1 keeps its sign", steps[0]["im_ohm"], -15.2, 1e-9)
expect_near("G of step 2", steps[1]["g_ms"], 21.84, 1e-9)
expect_near("B of step 2", steps[1]["b_ms"], 9.89, 1e-9)
expect_near("threshold of step 3", steps[2]["threshold_ms"], 22.42, 1e-9)
expect_equal("compare of step 2", steps[1]["compare"], 1)
expect_equal("compare of step 3", steps[2]["compare"], 0)
expect_error("search with two steps",
             lambda: plot.read_trim_search(case("datasheet_search_two.log"), "two"))
expect_error("search with a garbled step",
             lambda: plot.read_trim_search(case("datasheet_search_garbled.log"), "garbled"))

# model codes
model = plot.model_errors(plot.read_model_output(case("datasheet_model_output.txt"), "model"))
expect_near("model error of the code 3.2 deg late", model["error_deg"][5], 3.100, 0.002)
expect_near("model error of a code on its step", model["error_deg"][20], -0.100, 0.002)
expect_near("model amplitude of the code at twice the magnitude", model["amp_db"][7], 5.832, 0.002)
expect_near("model amplitude of another code", model["amp_db"][0], -0.188, 0.002)
ideal = plot.model_errors(plot.read_model_output(case("model_output_good.txt"), "ideal"))
expect_near("ideal model, largest error", max(abs(error) for error in ideal["error_deg"]), 0.0, 0.001)
expect_error("model output cut short",
             lambda: plot.read_model_output(case("model_output_cut.txt"), "cut"))
expect_error("garbled model line",
             lambda: plot.read_model_output(case("model_output_garbled.txt"), "garbled"))
expect_error("fatal model line",
             lambda: plot.read_model_output("FATAL: beam_model: bank code 17 is missing\n"
                                            + case("model_output_good.txt"), "fatal"))

# run folders
with tempfile.TemporaryDirectory() as scratch:
    run = pathlib.Path(scratch)
    expect_error("run folder without a phase bench", lambda: plot.collect(run))
    for corner in ("ff_hot", "tt", "tt_sample_2", "ss_cold", "sf_cold_hv"):
        folder = run / "spec" / "phase" / corner
        folder.mkdir(parents=True)
        (folder / "command.log").write_text(case("datasheet_phase.log"))
    expect_equal("corners in order, samples left out", list(plot.corner_folders(run, "phase")),
                 ["tt", "ss_cold", "ff_hot", "sf_cold_hv"])
    transistors, models, searches, bench = plot.collect(run)
    expect_equal("search steps from the phase bench without a match bench", bench, "phase")
    expect_equal("no model without its parameter file", models, {})
    (run / "spec" / "match" / "tt").mkdir(parents=True)
    expect_error("match corner without its log", lambda: plot.collect(run))
    (run / "spec" / "phase" / "tt" / "beam_model_tt.txt").write_text("f_lo_hz 2.4e9\n")
    (run / "spec" / "match" / "tt" / "command.log").write_text(case("datasheet_phase.log"))
    expect_error("model parameter file without the compiled model", lambda: plot.collect(run))

finish()
