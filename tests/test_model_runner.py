import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import params  # noqa: E402
import run_model  # noqa: E402
import simulate  # noqa: E402

TYPICAL = ROOT / "tests" / "cases" / "model_params_typical.txt"


def typical_text():
    return TYPICAL.read_text()


def test_typical_parameters_known_values():
    values = params.read(TYPICAL)
    assert values["fref_hz"] == 100e6
    assert values["band_f_hz_8"] == pytest.approx(797.96e6, rel=1e-6, abs=0)
    assert values["icp_a_4"] == pytest.approx(720e-6)
    assert values["pk_thr_v_1"] == pytest.approx(0.015)
    assert len(values) == len(params.names())


def test_every_case_file_parses():
    for path in sorted((ROOT / "tests" / "cases").glob("model_params_*.txt")):
        params.read(path)


def test_missing_parameter_fails():
    text = "\n".join(line for line in typical_text().splitlines() if not line.startswith("ilo_eta"))
    with pytest.raises(params.ParamError, match="missing ilo_eta"):
        params.parse(text)


def test_garbled_value_fails():
    text = typical_text().replace("c1_f 134e-12", "c1_f 134p")
    with pytest.raises(params.ParamError, match="c1_f"):
        params.parse(text)


def test_unknown_and_repeated_names_fail():
    with pytest.raises(params.ParamError, match="unknown"):
        params.parse(typical_text() + "c4_f 1e-12\n")
    with pytest.raises(params.ParamError, match="twice"):
        params.parse(typical_text() + "r1_ohm 7.5e3\n")


def test_non_positive_value_fails():
    with pytest.raises(params.ParamError, match="positive"):
        params.parse(typical_text().replace("band_kvco_hz_v_3 23.45e6", "band_kvco_hz_v_3 -23.45e6"))


ZERO_REFUSED = ["fref_hz", "vdd_v", "vmid_v", "pfd_reset_s", "lock_window_s", "r1_ohm", "c1_f", "c2_f", "r3_ohm",
                "c3_f", "cvtune_f", "rvar_ohm", "cvar_f", "ilo_q", "ilo_eta", "pk_amp_v", "icp_a_0", "icp_a_7",
                "band_f_hz_0", "band_f_hz_15", "band_kvco_hz_v_0", "band_kvco_hz_v_15", "trim_f_hz_0",
                "trim_f_hz_7", "pk_thr_v_0", "pk_thr_v_7"]


def with_value(name, value):
    lines = typical_text().splitlines()
    hits = [index for index, line in enumerate(lines) if line.split()[:1] == [name]]
    assert len(hits) == 1, name
    lines[hits[0]] = f"{name} {value}"
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("name", ZERO_REFUSED)
def test_zero_value_fails_where_it_divides_or_means_nothing(name):
    with pytest.raises(params.ParamError, match=f"'{name}' must be positive"):
        params.parse(with_value(name, "0"))
    assert params.parse(with_value(name, "1e-30"))[name] == 1e-30


@pytest.mark.parametrize("name", ["cp_mismatch", "pfd_offset_s", "div_delay_s"])
def test_zero_value_kept_where_it_means_an_ideal_part(name):
    assert params.parse(with_value(name, "0"))[name] == 0.0


def test_vwin_order_checked():
    text = typical_text().replace("vwin_low_v 0.45", "vwin_low_v 1.30")
    with pytest.raises(params.ParamError, match="vwin"):
        params.parse(text)


def test_normalised_order_and_precision():
    values = params.read(TYPICAL)
    lines = params.normalised(values).splitlines()
    assert [line.split()[0] for line in lines] == params.names()
    assert float(lines[params.names().index("pfd_offset_s")].split()[1]) == -27e-12


def test_fref_override(tmp_path):
    target = tmp_path / "params.dat"
    simulate.write_params(TYPICAL, target, 97.5e6)
    assert "fref_hz 97500000\n" in target.read_text()
    with pytest.raises(params.ParamError):
        simulate.write_params(TYPICAL, target, 0.0)


def edge_lines(errors_ns, period=10.0, shift_index=10, step=0.5, first=30.0):
    lines = []
    for index, error in enumerate(errors_ns):
        ref = first + index * period + (step if index >= shift_index else 0.0)
        lines.append(f"ref {ref:.6f}")
        lines.append(f"fb {ref + error:.6f}")
    return lines


def test_step_errors_known_answer_and_sign():
    errors = [-0.027] * 10 + [-0.527, -0.4, -0.2] + [0.01] * 7
    rows = run_model.step_errors(edge_lines(errors))
    assert rows[0][0] == -10
    assert rows[10][0] == 0
    assert rows[-1][0] == len(errors) - 11
    assert [round(error, 3) for _, error in rows] == [round(e * 1e3, 3) for e in errors]
    # fb after the reference is a positive error
    assert rows[-1][1] == pytest.approx(10.0)


def test_step_errors_pick_the_nearest_fb_edge_either_side():
    lines = ["ref 30", "fb 29.9", "fb 39.99", "ref 40", "ref 50", "fb 50.2", "fb 59.7", "ref 60"]
    lines += [f"ref {70 + 10 * k}" for k in range(10)] + [f"fb {70.05 + 10 * k}" for k in range(10)]
    lines.sort(key=lambda line: float(line.split()[1]))
    rows = run_model.step_errors(lines)
    assert rows[0][1] == pytest.approx(-100.0)
    assert rows[1][1] == pytest.approx(-10.0)
    assert rows[2][1] == pytest.approx(200.0)
    assert rows[3][1] == pytest.approx(-300.0)


def test_step_errors_missing_fb_edge_fails():
    lines = [line for line in edge_lines([0.0] * 20) if line != "fb 150.500000"]
    with pytest.raises(simulate.SimError, match="half a period"):
        run_model.step_errors(lines)


def test_step_errors_garbled_or_short_input_fails():
    with pytest.raises(simulate.SimError, match="line 3"):
        run_model.step_errors(edge_lines([0.0] * 20)[:2] + ["ref 4x"] + edge_lines([0.0] * 20)[3:])
    with pytest.raises(simulate.SimError, match="reference"):
        run_model.step_errors(edge_lines([0.0] * 5))


def test_summary_reads_figures_and_case():
    case, figures = simulate.summary("x\ncase x5_lock\nlock_us = 15.575\nunknowns = 0\nfailures = 2\n")
    assert case == "x5_lock"
    assert figures == {"lock_us": 15.575, "unknowns": 0.0, "failures": 2.0}


def test_summary_without_failure_count_fails():
    with pytest.raises(simulate.SimError, match="failures"):
        simulate.summary("case x5_lock\nunknowns = 0\n")
    with pytest.raises(simulate.SimError, match="case"):
        simulate.summary("unknowns = 0\nfailures = 0\n")


sys.path.insert(0, str(ROOT / "tb"))
import run_rtl  # noqa: E402


def figures(failures=0, unknowns=0):
    return {"failures": failures, "unknowns": unknowns}


def test_tally_counts_a_case_only_in_both_simulators():
    results = [("icarus", "x5_lock", figures()), ("verilator", "x5_lock", figures()),
               ("icarus", "band_off", figures()), ("icarus", "reset", figures())]
    assert run_rtl.tally(results) == (0, 0, 1)


def test_tally_sums_failures_and_takes_unknowns_from_the_reset_test():
    results = [("icarus", "x5_lock", figures(2, 5)), ("verilator", "x5_lock", figures(3)),
               ("icarus", "reset", figures(1, 4))]
    assert run_rtl.tally(results) == (6, 4, 1)
    assert run_rtl.tally(list(reversed(results))) == (6, 4, 1)


def test_tally_of_nothing_is_no_case():
    assert run_rtl.tally([]) == (0, 0, 0)


def test_bias_stage_is_optional_and_not_loaded():
    text = typical_text() + "rbias_ohm 86e3\ncbias_f 20e-12\n"
    values = params.parse(text)
    assert values["rbias_ohm"] == 86e3
    assert "rbias_ohm" not in params.normalised(values)
    with pytest.raises(params.ParamError, match="positive"):
        params.parse(typical_text() + "rbias_ohm -86e3\ncbias_f 20e-12\n")
