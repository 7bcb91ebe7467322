import pytest

from bulwark import crossings

CONFIG = """
[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.98
temp = -40
res = "high"
cap = "high"

[[corner]]
name = "tt_hot"
process = "tt"
vdd = 1.62
temp = 125
"""

LOGS = {
    "trim": "code = {code}\nsaturated = 0\nlsb_ps = {lsb}\ntable_lsb_ps = 125.1\nuntrimmed_lsb_ps = 110\n",
    "pd": "idd_ua = {pd0}\nidd_ua = {pd31}\n",
    "stability": ("unity_n             =  1.7e+07\nphase_margin_deg = {pm_n}\nphase_margin_deg = {pm_p}\n"
                  "loop_gain_n_db = 48\nloop_gain_p_db = 44\nstatic_error_n_mv = {err_n}\nstatic_error_p_mv = -0.05\n"),
    "dac_range": ("ib_ua_0 = 7.6\nib_ua_16 = 12.7\nib_ua_31 = 17.5\nstep_pct_0 = 4.1\nstep_pct_30 = 1.8\n"
                  "step_error_lsb = 0.001\nmin_headroom_mv = {headroom}\nsettle_ns = 55\npd_current_ua = 0.001\n"),
    "ring_start": "first_period_op_pct = 0.004\nfirst_period_reset_pct = {first}\nlsb_ps = 124.5\nng_shift_mv = 0.1\npg_shift_mv = 0.2\n",
}

GOOD = dict(code=16, lsb=124.6, pd0=0.01, pd31=0.02, pm_n=110, pm_p=100, err_n=-0.2, headroom=130, first=0.002)


def make_run(tmp_path, values):
    tmp_path.mkdir(parents=True, exist_ok=True)
    config = tmp_path / "crossings.toml"
    config.write_text(CONFIG)
    run = tmp_path / "run"
    for point, fill in values.items():
        for bench, text in LOGS.items():
            folder = run / "spec" / bench / point
            folder.mkdir(parents=True)
            log = "command.log" if bench == "trim" else "run.log"
            (folder / log).write_text(text.format(**fill))
    return run, config


def test_tables_carry_each_points_figures(tmp_path):
    run, config = make_run(tmp_path, {"ss_cold": GOOD, "tt_hot": GOOD | {"code": 7, "pd0": 1.25, "pd31": 1.5}})
    text = crossings.document(run, "abc1234", config)
    rows = [line for line in text.splitlines() if line.startswith("tt hot")]
    assert any(line.split()[2:4] == ["1.25", "1.5"] for line in rows), rows
    assert any(line.split()[2] == "7" for line in rows)
    assert "commit abc1234" in text
    assert "No figure on this page misses" in text


def test_misses_name_point_and_limit_in_both_orders(tmp_path):
    for first, second in ((GOOD | {"code": 29}, GOOD), (GOOD, GOOD | {"code": 29})):
        run, config = make_run(tmp_path / str(first["code"]), {"ss_cold": first, "tt_hot": second})
        text = crossings.document(run, "x", config)
        point = "ss cold" if first["code"] == 29 else "tt hot"
        assert f"* trim code = 29 at {point} (trim range budget" in text
        assert text.count("\n* ") == 1


def test_misses_of_sign_and_magnitude(tmp_path):
    run, config = make_run(tmp_path, {"ss_cold": GOOD | {"err_n": -0.6, "first": -1.2}, "tt_hot": GOOD | {"headroom": -20, "pm_p": 59}})
    found = {(bench, column, point) for _, bench, column, point, _ in crossings.misses(
        {bench: {point: crossings.figures(run, bench, point) for point in ("ss_cold", "tt_hot")} for bench in crossings.COLUMNS})}
    assert found == {("stability", "static_error_n_mv", "ss_cold"), ("ring_start", "first_period_reset_pct", "ss_cold"),
                     ("dac_range", "min_headroom_mv", "tt_hot"), ("stability", "phase_margin_deg, p", "tt_hot")}


def test_second_occurrence_is_code_31(tmp_path):
    run, _ = make_run(tmp_path, {"ss_cold": GOOD | {"pd0": 0.5, "pd31": 6}, "tt_hot": GOOD})
    row = crossings.figures(run, "pd", "ss_cold")
    assert (row["idd_ua, code 0"], row["idd_ua, code 31"]) == (0.5, 6)


def test_missing_log_fails(tmp_path):
    run, config = make_run(tmp_path, {"ss_cold": GOOD, "tt_hot": GOOD})
    (run / "spec" / "pd" / "tt_hot" / "run.log").unlink()
    with pytest.raises(crossings.CrossingsError, match="missing"):
        crossings.document(run, "x", config)


def test_missing_or_garbled_figure_fails(tmp_path):
    run, _ = make_run(tmp_path, {"ss_cold": GOOD | {"pm_p": "nan"}, "tt_hot": GOOD})
    with pytest.raises(crossings.CrossingsError, match="finite"):
        crossings.figures(run, "stability", "ss_cold")
    (run / "spec" / "pd" / "tt_hot" / "run.log").write_text("idd_ua = 0.1\n")
    with pytest.raises(crossings.CrossingsError, match="occurrence 2"):
        crossings.figures(run, "pd", "tt_hot")
    (run / "spec" / "trim" / "tt_hot" / "command.log").write_text("code = sixteen\n")
    with pytest.raises(crossings.CrossingsError, match="not a number"):
        crossings.figures(run, "trim", "tt_hot")
