#==============================================================================
# test_study_corners.py  corner study figures from synthetic inputs
#==============================================================================

import itertools

import pytest

import waves
from omslope import study_corners as study
from omslope.study_bias import Case, StudyError

JK   = 500e-9
KJ   = 1200e-9
RISE = (40e-9, 200e-9)      # delay after JK, ramp duration
FALL = (40e-9, 150e-9)      # delay after KJ, ramp duration
VDD  = 3.3


#------------------------------------------------------------------------------
# Synthetic edge run
#------------------------------------------------------------------------------

def phase_values(t):
    """Bench columns other than time, dp, dm and dat at time t."""
    rising = JK <= t < KJ
    return {
        "v_sum":     1.6 + 0.1e6 * (t - JK) if rising else 1.7,
        "v_cntr":    1.65,
        "v_cbias_n": 2.65,
        "v_cbias_p": 0.60,
        "v_ndrv":    0.0 if rising else 1.2,
        "v_pdrv":    2.0 if rising else VDD,
        "v_pbias1":  2.4,
        "v_pbias2":  1.9,
        "v_nbias2":  1.4,
        "v_nstr":    0.9,
        "i_p1":      0.0 if rising else 18e-6,
        "i_n1":      20e-6 if rising else 0.0,
        "i_cn1":     2e-6,
        "i_cp1":     0.5e-6,
        "i_n4":      0.01e-6 if rising else 6000e-6,
        "i_p4":      5000e-6 if rising else 0.02e-6,
    }


def edge_table(path, columns=study.COLUMNS, rise=RISE, fall=FALL, garble=None):
    rows = waves.transmitter(jk=JK, kj=KJ, dp_rise=rise, dp_fall=fall)
    lines = [" ".join(columns)]
    for number, (t, dp, dm, dat) in enumerate(rows):
        values = phase_values(t)
        values.update({"time": t, "v(dp)": dp, "v(dm)": dm, "v(dat)": dat})
        words = [f"{values[name]:.12g}" for name in columns]
        if garble is not None and number == garble:
            words[1] = "nan?"
        lines.append(" ".join(words))
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.fixture
def measured(tmp_path):
    columns = study.read_table(edge_table(tmp_path / study.DATA_FILE))
    return study.both_edges(columns, 1.0, VDD)


#------------------------------------------------------------------------------
# Slope, span and currents of an edge
#------------------------------------------------------------------------------

def test_span_is_the_ten_to_ninety_percent_crossings(measured):
    rise, fall = measured
    # 10% of a 200 ns ramp is 20 ns in, 90% is 180 ns in
    assert rise.start == pytest.approx(JK + 40e-9 + 20e-9, abs=1e-12)
    assert rise.stop  == pytest.approx(JK + 40e-9 + 180e-9, abs=1e-12)
    assert fall.start == pytest.approx(KJ + 40e-9 + 15e-9, abs=1e-12)
    assert fall.stop  == pytest.approx(KJ + 40e-9 + 135e-9, abs=1e-12)


def test_slopes_of_both_edges(measured):
    rise, fall = measured
    # 2.64 V over 160 ns and over 120 ns
    assert rise.slope == pytest.approx(16.5, rel=1e-6)
    assert fall.slope == pytest.approx(22.0, rel=1e-6)


def test_currents_of_the_enabled_and_other_side(measured):
    rise, fall = measured
    assert (rise.unit, rise.other) == (pytest.approx(20.0), pytest.approx(0.0, abs=1e-9))
    assert (fall.unit, fall.other) == (pytest.approx(18.0), pytest.approx(0.0, abs=1e-9))


def test_clamp_term_sign_follows_the_edge(measured):
    rise, fall = measured
    # CN1 2 uA and CP1 0.5 uA: against the rise, with the fall
    assert rise.clamp_term == pytest.approx(-1.5)
    assert fall.clamp_term == pytest.approx(+1.5)


def test_sum_term_and_residual(measured):
    rise, fall = measured
    # SUM climbs 0.1 V/us through the rise, so 0.1 uA in 1 pF
    assert rise.sum_term == pytest.approx(0.1, rel=1e-6)
    assert fall.sum_term == pytest.approx(0.0, abs=1e-9)
    assert rise.model_slope == pytest.approx(18.6, rel=1e-6)
    assert rise.residual == pytest.approx(16.5 - 18.6, rel=1e-6)
    assert fall.residual == pytest.approx(22.0 - 19.5, rel=1e-6)


def test_larger_c1_scales_the_sum_term(tmp_path):
    columns = study.read_table(edge_table(tmp_path / study.DATA_FILE))
    rise, _ = study.both_edges(columns, 2.0, VDD)
    assert rise.sum_term == pytest.approx(0.2, rel=1e-6)
    assert rise.model_slope == pytest.approx((20 - 1.5 + 0.2) / 2.0, rel=1e-6)


def test_window_and_sum_shift(measured):
    rise, fall = measured
    # CBIAS_N 1.00 V above CNTR, CBIAS_P 1.05 V below it
    assert rise.window_n == pytest.approx(1.00)
    assert rise.window_p == pytest.approx(1.05)
    # SUM averages 1.614 V over the rise span (140 ns in on average), 1.7 V on the fall
    assert rise.sum_shift == pytest.approx(-0.036, abs=1e-9)
    assert fall.sum_shift == pytest.approx(+0.050, abs=1e-9)


def test_output_pair_driving_and_opposing(measured):
    rise, fall = measured
    assert (rise.driving, rise.opposing) == (pytest.approx(5000), pytest.approx(0.01))
    assert (fall.driving, fall.opposing) == (pytest.approx(6000), pytest.approx(0.02))
    assert rise.v_sgp4 == pytest.approx(1.3)
    assert fall.v_ndrv == pytest.approx(1.2)


def test_non_positive_c1_fails(tmp_path):
    columns = study.read_table(edge_table(tmp_path / study.DATA_FILE))
    with pytest.raises(StudyError, match="not positive"):
        study.both_edges(columns, 0.0, VDD)


def test_edge_that_does_not_finish_fails(tmp_path):
    # a 900 ns rise does not reach 90% before the K to J data edge
    path = edge_table(tmp_path / study.DATA_FILE, rise=(40e-9, 900e-9))
    with pytest.raises(StudyError):
        study.both_edges(study.read_table(path), 1.0, VDD)


#------------------------------------------------------------------------------
# Damping resistor
#------------------------------------------------------------------------------

def test_rd_term_by_hand(tmp_path):
    columns = study.read_table(edge_table(tmp_path / study.DATA_FILE))
    rise, fall = study.both_edges(columns, 1.0, VDD, 9.0)
    # SUM 36 mV below CNTR on the rise and 50 mV above it on the fall, over 9 kOhm
    assert rise.rd_term == pytest.approx(-4.0, rel=1e-6)
    assert fall.rd_term == pytest.approx(-50 / 9, rel=1e-6)
    assert rise.model_slope == pytest.approx(20 - 1.5 - 4.0 + 0.1, rel=1e-6)
    assert rise.residual == pytest.approx(16.5 - 14.6, rel=1e-6)
    assert fall.residual == pytest.approx(22.0 - (18 + 1.5 - 50 / 9), rel=1e-6)


@pytest.mark.parametrize("sense, shift, expected", [
    (+1, +0.018, +2.0),     # SUM above CNTR drains SUM with the rise
    (+1, -0.018, -2.0),
    (-1, -0.018, +2.0),     # SUM below CNTR feeds SUM with the fall
    (-1, +0.018, -2.0),
])
def test_rd_term_in_both_senses(sense, shift, expected):
    assert edge(sense, 10.0, sum_shift=shift, rd_kohm=9.0).rd_term == pytest.approx(expected)


def test_release_has_no_rd_term(measured):
    assert all(edge.rd_term == 0.0 for edge in measured)
    assert study.damping_kohm({"c1_pf": 1.0, "rd_kohm": 9.0}, "release") is None
    assert study.damping_kohm({"c1_pf": 1.0, "rd_kohm": 9.0}, "repair") == 9.0
    assert study.ratio(*measured).rd == 1.0


def test_rd_factor_by_hand():
    rise = edge(+1, 10.0, cn1=1.0, sum_shift=-0.018, rd_kohm=9.0)
    fall = edge(-1, 9.0, cp1=1.0, sum_shift=+0.009, rd_kohm=9.0)
    share = study.ratio(rise, fall)
    # RD takes 2 uA of 19 on the rise and 1 uA of 19 on the fall
    assert share.rd == pytest.approx((1 - 1 / 19) / (1 - 2 / 19))
    assert share.value == pytest.approx(share.unit * share.clamp * share.rd * share.rest)


@pytest.mark.parametrize("figures, message", [
    ({"c1_pf": 1.0}, "no rd_kohm"),
    ({"c1_pf": 1.0, "rd_kohm": 0.0}, "not a positive"),
    ({"c1_pf": 1.0, "rd_kohm": -9.0}, "not a positive"),
    ({"c1_pf": 1.0, "rd_kohm": float("nan")}, "not a positive"),
])
@pytest.mark.parametrize("variant", ["release", "repair"])
def test_missing_or_bad_rd_figure_fails(figures, message, variant):
    with pytest.raises(StudyError, match=message):
        study.damping_kohm(figures, variant)


@pytest.mark.parametrize("log, message", [
    ("c1_pf = 1.000e+00\n", "missing figures: rd_kohm"),
    ("c1_pf = 1.000e+00\nrd_kohm = 9.0k\n", "rd_kohm is not a number"),
])
def test_missing_or_garbled_rd_line_fails(log, message):
    with pytest.raises(study.spice.FigureError, match=message):
        study.spice.read_figures(log, study.FIGURES)


def test_non_positive_rd_fails(tmp_path):
    columns = study.read_table(edge_table(tmp_path / study.DATA_FILE))
    with pytest.raises(StudyError, match="RD of 0.0 kOhm"):
        study.both_edges(columns, 1.0, VDD, 0.0)


def test_ratio_refuses_rd_that_takes_the_unit():
    rise = edge(+1, 10.0, sum_shift=-0.2, rd_kohm=9.0)
    with pytest.raises(StudyError, match="clamps and RD take the whole unit on the rise"):
        study.ratio(rise, edge(-1, 10.0))


def test_mechanism_names_rd_only_where_there_is_one():
    plain  = study.Row("release", Case("tt", 25), 350, edge(+1, 10.0), edge(-1, 9.0),
                       100.0, 90.0, ("NSTR", -2.0), 0, (JK, KJ))
    damped = study.Row("repair", Case("tt", 25), 350,
                       edge(+1, 10.0, sum_shift=-0.018, rd_kohm=9.0),
                       edge(-1, 9.0, sum_shift=+0.009, rd_kohm=9.0),
                       100.0, 90.0, ("NSTR", -2.0), 0, (JK, KJ))
    assert "RD" not in study.mechanism(plain)
    text = study.mechanism(damped)
    assert "RD (9.00 kOhm) feeds 2.00 uA into SUM against the edge" in text
    assert "RD (9.00 kOhm) draws 1.00 uA from SUM against the edge" in text


#------------------------------------------------------------------------------
# Time average
#------------------------------------------------------------------------------

def test_mean_over_interpolates_both_ends():
    time, values = [0.0, 1.0, 2.0, 3.0], [0.0, 2.0, 2.0, 4.0]
    # 0.75 + 2.0 + 1.25 over 2.0
    assert study.mean_over(time, values, 0.5, 2.5) == pytest.approx(2.0)


def test_mean_over_empty_span_fails():
    with pytest.raises(StudyError, match="empty span"):
        study.mean_over([0.0, 1.0, 2.0], [1.0, 1.0, 1.0], 1.5, 1.5)


def test_mean_over_outside_the_waveform_fails():
    with pytest.raises(StudyError, match="outside"):
        study.mean_over([0.0, 1.0, 2.0], [1.0, 1.0, 1.0], 1.0, 2.5)


#------------------------------------------------------------------------------
# Missing and garbled tables
#------------------------------------------------------------------------------

def test_missing_table_fails(tmp_path):
    with pytest.raises(StudyError, match="no waveform file"):
        study.read_table(tmp_path / study.DATA_FILE)


def test_garbled_value_fails(tmp_path):
    path = edge_table(tmp_path / study.DATA_FILE, garble=10)
    with pytest.raises(StudyError, match="not a number"):
        study.read_table(path)


def test_missing_column_fails(tmp_path):
    path = edge_table(tmp_path / study.DATA_FILE, columns=study.COLUMNS[:-1])
    with pytest.raises(StudyError, match="columns"):
        study.read_table(path)


#------------------------------------------------------------------------------
# Ratio and its factors
#------------------------------------------------------------------------------

def test_ratio_factors_by_hand(measured):
    share = study.ratio(*measured)
    assert share.value == pytest.approx(22.0 / 16.5)
    assert share.unit  == pytest.approx(18.0 / 20.0)
    assert share.clamp == pytest.approx((1 + 1.5 / 18) / (1 - 1.5 / 20))
    assert share.rest  == pytest.approx(share.value / (share.unit * share.clamp))
    # log factors: unit -0.105, clamp +0.158, rest +0.234
    assert share.dominant == "rest"


def edge(sense, slope, unit=20.0, cn1=0.0, cp1=0.0, sum_shift=0.0, rd_kohm=None):
    return study.Edge(sense=sense, start=0.0, stop=1e-7, slope=slope, unit=unit,
                      other=0.0, cn1=cn1, cp1=cp1, sum_term=0.0, c1_pf=1.0,
                      sum_shift=sum_shift, window_n=1.0, window_p=1.0, i_n4=0.0,
                      i_p4=0.0, v_ndrv=0.0, v_sgp4=0.0, rd_kohm=rd_kohm)


def bad_edge(sense, fault):
    if fault == "slope":
        return edge(sense, 0.0)
    if fault == "unit":
        return edge(sense, 10.0, unit=0.0)
    # the clamp against the edge takes more than the unit
    return edge(sense, 10.0, **({"cn1": 25.0} if sense > 0 else {"cp1": 25.0}))


@pytest.mark.parametrize("fault, message", [
    ("slope", "slope"),
    ("unit",  "unit term"),
    ("clamp", "whole unit"),
])
@pytest.mark.parametrize("side", ["rise", "fall"])
def test_ratio_refuses_a_bad_edge_on_either_side(fault, message, side):
    rise = bad_edge(+1, fault) if side == "rise" else edge(+1, 10.0)
    fall = bad_edge(-1, fault) if side == "fall" else edge(-1, 10.0)
    with pytest.raises(StudyError, match=f"{side}|{message}") as failure:
        study.ratio(rise, fall)
    assert message in str(failure.value) and side in str(failure.value)


@pytest.mark.parametrize("small, large, expected", [
    ("unit", "clamp", "clamp"),
    ("clamp", "unit", "unit"),
    ("rest", "unit", "unit"),
])
def test_dominant_term_in_both_orders(small, large, expected):
    factors = {"unit": 1.0, "clamp": 1.0, "rd": 1.0, "rest": 1.0}
    factors[small], factors[large] = 0.95, 1.2
    assert study.dominant_term(factors) == expected


def test_dominant_term_is_on_a_log_scale():
    # 0.8 lies farther from one than 1.24, and 1.26 farther than 0.8
    assert study.dominant_term({"unit": 0.8, "clamp": 1.24, "rd": 1.0, "rest": 1.0}) == "unit"
    assert study.dominant_term({"unit": 0.8, "clamp": 1.26, "rd": 1.0, "rest": 1.0}) == "clamp"
    assert study.dominant_term({"unit": 1.26, "clamp": 0.8, "rd": 1.0, "rest": 1.0}) == "unit"


@pytest.mark.parametrize("factors, message", [
    ({"unit": 1.0, "clamp": 0.0, "rd": 1.0, "rest": 1.0}, "not positive"),
    ({"unit": 1.0, "clamp": -1.1, "rd": 1.0, "rest": 1.0}, "not positive"),
    ({"unit": 1.0, "clamp": 1.1, "rd": 1.0}, "no rest factor"),
    ({"unit": 1.0, "clamp": 1.1, "rest": 1.0}, "no rd factor"),
    ({"unit": 1.0, "clamp": 1.1, "rd": 0.0, "rest": 1.0}, "not positive"),
])
def test_dominant_term_refuses_bad_factors(factors, message):
    with pytest.raises(StudyError, match=message):
        study.dominant_term(factors)


#------------------------------------------------------------------------------
# Worst, least and greatest
#------------------------------------------------------------------------------

def row(value, label="tt", clamp_cn1=0.0, variant="release", load_pf=350):
    rise = edge(+1, 10.0, cn1=clamp_cn1)
    fall = edge(-1, 10.0 * value)
    return study.Row(variant, Case(label, 25), load_pf, rise, fall,
                     100.0 * value, 100.0, ("NSTR", -2.0), 0, (JK, KJ))


def test_extremes_in_every_order():
    rows = [row(0.61, "a"), row(1.23, "b"), row(0.89, "c"), row(1.13, "d")]
    for order in itertools.permutations(rows):
        least, greatest = study.extremes(list(order))
        assert least.case.corner == "a"
        assert greatest.case.corner == "b"


def test_extremes_just_apart_in_both_orders():
    low, high = row(0.999, "low"), row(1.001, "high")
    for order in ([low, high], [high, low]):
        least, greatest = study.extremes(order)
        assert (least, greatest) == (low, high)


def test_worst_on_a_log_scale_in_both_orders():
    # |ln 0.8| = 0.223 lies under |ln 1.26| = 0.231 and over |ln 1.24| = 0.215
    for low, high, expected in ((0.8, 1.26, 1.26), (0.8, 1.24, 0.8)):
        first, second = row(low, "low"), row(high, "high")
        for order in ([first, second], [second, first]):
            assert study.worst(order).ratio.value == pytest.approx(expected)


def test_largest_clamp_share_in_both_orders():
    small, large = row(1.0, "small", clamp_cn1=1.0), row(1.0, "large", clamp_cn1=3.0)
    for order in ([small, large], [large, small]):
        share, chosen, which = study.largest_clamp_share(order)
        assert chosen is large and which.name == "rise"
        assert share == pytest.approx(3.0 / 20.0)


def test_picks_refuse_no_rows():
    for pick in (study.extremes, study.worst, study.largest_clamp_share):
        with pytest.raises(StudyError, match="no rows"):
            pick([])


def test_string_body_picks_the_largest_magnitude_in_both_orders():
    names = [name for _, name in study.STRING_NODES]
    for near, far in ((2.9, 0.5), (0.5, 2.9)):
        columns = {name: [2.0] for name in names}
        columns["v_pbias1"] = [near]
        columns["v_nstr"]   = [far]
        node, difference = study.string_body(columns, VDD)
        assert abs(difference) == pytest.approx(2.8)
        assert node == ("NSTR" if far == 0.5 else "PBIAS1")


#------------------------------------------------------------------------------
# Cell and bench edits
#------------------------------------------------------------------------------

def bias_cell(variant="release"):
    lines = ["* bias", ".subckt oms_bias A B", "XBN1 a b c d sg13_hv_nmos w=1u l=1u"]
    lines += list(study.VARIANT_LINES[variant]["oms_bias"].values())
    lines += [".ends oms_bias"]
    return "\n".join(lines)


def lsbuf_cell(variant="release"):
    lines = ["* lsbuf", ".subckt oms_lsbuf_integrator A B",
             "XP1 SUM PBIAS1 ND1 VDD sg13_hv_pmos w=1u l=1u"]
    lines += [line for line in study.VARIANT_LINES[variant][study.LSBUF].values()
              if line is not None]
    lines += ["XP4 PAD PDRV VDD VDD sg13_hv_pmos w=1u l=1u", ".ends oms_lsbuf_integrator"]
    return "\n".join(lines)


def cells(variant="release"):
    return {"oms_bias": bias_cell(variant), study.LSBUF: lsbuf_cell(variant)}


def swapped(texts, variant):
    return {cell: study.with_variant(cell, text, variant) for cell, text in texts.items()}


def test_references_swap_both_ways():
    release, repair = cells("release"), cells("repair")
    assert study.committed_variant(release) == "release"
    assert study.committed_variant(repair) == "repair"
    assert swapped(release, "repair") == repair
    assert swapped(repair, "release") == release
    assert study.committed_variant(swapped(release, "repair")) == "repair"
    assert study.committed_variant(swapped(repair, "release")) == "release"


def test_references_need_each_line_once():
    text = bias_cell().replace("XBN4", "XBN9")
    with pytest.raises(StudyError, match="one XBN4"):
        study.with_variant("oms_bias", text, "repair")
    text = bias_cell() + "\n" + study.VARIANT_LINES["release"]["oms_bias"]["XBP3"]
    with pytest.raises(StudyError, match="one XBP3"):
        study.with_variant("oms_bias", text, "repair")


def test_neither_variant_is_recognised():
    texts = cells()
    texts["oms_bias"] = texts["oms_bias"].replace("w=3.2u", "w=6.4u")
    assert study.committed_variant(texts) is None


def test_lsbuf_lines_of_each_variant():
    release = swapped(cells("repair"), "release")[study.LSBUF]
    assert "XRD" not in release and "l=110.05u" in release and "w=3.2u" in release
    repair = swapped(cells("release"), "repair")[study.LSBUF].split("\n")
    names  = [study.instance_name(line) for line in repair]
    assert names.index("XRD") == names.index("XCP1") + 1
    assert "l=115.55u" in repair[names.index("XC1")]


@pytest.mark.parametrize("variant", ["release", "repair"])
@pytest.mark.parametrize("name", ["XCN1", "XCP1", "XC1"])
def test_variant_needs_each_lsbuf_line(variant, name):
    lines = [line for line in lsbuf_cell("repair").split("\n")
             if study.instance_name(line) != name]
    with pytest.raises(StudyError, match=f"one {name} line in oms_lsbuf_integrator, found 0"):
        study.with_variant(study.LSBUF, "\n".join(lines), variant)


def test_variant_refuses_a_second_rd():
    text = lsbuf_cell("repair") + "\n" + study.VARIANT_LINES["repair"][study.LSBUF]["XRD"]
    with pytest.raises(StudyError, match="one XRD line in oms_lsbuf_integrator, found 2"):
        study.with_variant(study.LSBUF, text, "release")


def test_repair_without_rd_is_neither_variant():
    texts = cells("repair")
    texts[study.LSBUF] = "\n".join(line for line in texts[study.LSBUF].split("\n")
                                   if study.instance_name(line) != "XRD")
    assert study.committed_variant(texts) is None


def test_unknown_variant_fails():
    with pytest.raises(StudyError, match="unknown variant"):
        study.with_variant("oms_bias", bias_cell(), "other")


BENCH = """* bench
xc1    c1  0  cap_cmim  w=6u    l=115.55u
vc1    c1  0  dc 0  ac 1
xrd    rd  0  0  rppd  w=1u  l=20u  b=0
vrd    rd  0  dc 1
"""


def replica(text, name):
    return next(line.split() for line in text.split("\n") if line.startswith(name))


def test_replicas_follow_the_variant():
    release = study.with_replicas(BENCH, "release")
    assert replica(release, "xc1")[4:6] == ["w=6u", "l=110.05u"]
    assert replica(release, "xrd")[5:7] == ["w=1u", "l=20u"]
    repair = study.with_replicas(BENCH, "repair")
    assert replica(repair, "xc1")[4:6] == ["w=6u", "l=115.55u"]
    assert replica(repair, "xrd")[5:8] == ["w=1u", "l=34.76u", "b=0"]


@pytest.mark.parametrize("old, new, message", [
    ("xrd    rd  0  0  rppd  w=1u  l=20u  b=0\n", "", "one xrd replica"),
    ("xc1 ", "xc9 ", "one xc1 replica"),
    ("rppd", "rhigh", "replica is a rhigh"),
])
def test_replicas_refuse_a_bad_bench(old, new, message):
    with pytest.raises(StudyError, match=message):
        study.with_replicas(BENCH.replace(old, new), "repair")


def test_load_swap():
    assert ".param cload=50p" in study.with_load("* t\n.param cload=350p\n", 50)
    with pytest.raises(StudyError, match="cload"):
        study.with_load("* t\n.param load=350p\n", 50)


def test_string_body_and_model_moves():
    text = study.string_lines(bias_cell(), model="rppd_probe", body="VSS")
    lines = [line for line in text.split("\n") if line.split()[0] in study.STRING]
    assert all(line.split()[3:5] == ["VSS", "rppd_probe"] for line in lines)
    with pytest.raises(StudyError, match="string resistors"):
        study.string_lines(bias_cell().replace("XR3 ", "XR9 "))


#------------------------------------------------------------------------------
# vmax probes
#------------------------------------------------------------------------------

SOURCE = '`MPRoz( vmax      ,   9.9e09 ,"V"      , "maximum voltage")'
CARD   = ".subckt rppd 1 2 bn\nNR1 1 bn 2 dt res_rppd\n.model res_rppd r3_cmc\n+rsh=260\n.ends rppd"


def test_vmax_default_and_card():
    assert study.model_vmax(SOURCE, CARD) == (9.9e9, "default")
    card = CARD.replace("+rsh=260", "+rsh=260\n+vmax=12")
    assert study.model_vmax(SOURCE, card) == (12.0, "card")


@pytest.mark.parametrize("source, card, message", [
    ("no parameters here", CARD, "no vmax"),
    (SOURCE, CARD.replace("+rsh=260", "+vmax=twelve"), "garbled vmax"),
])
def test_vmax_missing_or_garbled_fails(source, card, message):
    with pytest.raises(StudyError, match=message):
        study.model_vmax(source, card)


def test_probe_copy_sets_vmax_and_renames():
    text = study.probe_rppd(CARD, 1e30)
    assert text.startswith(".subckt rppd_probe ")
    assert text.endswith(".ends rppd_probe")
    assert "r3_cmc\n+vmax=1e+30\n+rsh=260" in text
    with pytest.raises(StudyError, match="model card"):
        study.probe_rppd(CARD.replace(".model res_rppd", ".model other"), 1e30)


LOG = """
Doing analysis at TEMP = 25.000000 and TNOM = 27.000000
Doing analysis at TEMP = 25.000000 and TNOM = 27.000000
OSDI(debug) n.xbias.xr4.nr1: WARNING: V(i1,c) voltage is greater than specified by vmax
OSDI(debug) n.xbias.xr3.nr1: WARNING: V(i2,c) voltage is greater than specified by vmax
OSDI(debug) n.xbias.xr4.nr1: WARNING: V(i1,c) voltage is greater than specified by vmax

Warning: singular matrix:  check node x
Doing analysis at TEMP = 25.000000 and TNOM = 27.000000
"""


def test_warnings_counted_by_terminal_and_analysis():
    found = study.read_warnings(LOG)
    assert found.count == 3
    assert found.ends == (("XR3", "i2"), ("XR4", "i1"))
    assert found.analysis == 2
    assert found.after == "Warning: singular matrix:  check node x"


def test_no_warnings():
    assert study.read_warnings("Doing analysis at TEMP = 25\n") == study.Warnings(0, (), 0, "")


def test_garbled_warning_fails():
    text = ("Doing analysis\n"
            "OSDI(debug) nr1: WARNING: V(i1,c) voltage is greater than specified by vmax\n")
    with pytest.raises(StudyError, match="garbled warning"):
        study.read_warnings(text)


def test_end_node_finds_rd_in_the_lsbuf():
    texts = cells("repair")
    assert study.end_node(texts, "XRD", "i1") == "SUM"
    assert study.end_node(texts, "XRD", "i2") == "CNTR"
    assert study.end_node(texts, "XR3", "i2") == "NBIAS2"
    with pytest.raises(StudyError, match="no resistor XRD"):
        study.end_node(cells("release"), "XRD", "i1")


def test_rd_model_moves_only_rd():
    text = study.rd_model(lsbuf_cell("repair"), "rppd_probe")
    assert "XRD   SUM   CNTR  VSS  rppd_probe  w=1u" in text
    assert study.rd_model(lsbuf_cell("release"), "rppd_probe") == lsbuf_cell("release")


def test_logging_runs_are_the_kit_runs_that_warn():
    quiet, loud = study.Warnings(0, (), 0, ""), study.Warnings(3, (), 1, "")
    probes = [study.Probe("bias", Case("tt", 25), None, "VDD", quiet, ""),
              study.Probe("clamp", Case("ff", -40), None, "VDD", loud, "dc"),
              study.Probe("clamp", Case("ff", -40), None, "VSS", loud, "dc"),
              study.Probe("amplifier", Case("tt", 25), 1e20, "VDD", loud, "dc")]
    assert study.logging_runs(probes, "VDD") == [("clamp", Case("ff", -40))]
    assert study.logging_runs(probes, "VSS") == [("clamp", Case("ff", -40))]
    probes[2] = study.Probe("clamp", Case("ff", -40), None, "VSS", quiet, "")
    assert study.logging_runs(probes, "VSS") == []


# the committed string body is read from BIAS, and a mixed or unknown body fails
def test_string_body_net_of_each_variant():
    assert study.string_body_net(bias_cell("release")) == "VDD"
    assert study.string_body_net(bias_cell("repair")) == "VSS"
    mixed = bias_cell("repair").replace("XR2   PBIAS2   CNTR       VSS", "XR2   PBIAS2   CNTR       VDD")
    with pytest.raises(StudyError):
        study.string_body_net(mixed)
    unknown = bias_cell("repair").replace(" VSS  rppd", " NSUB  rppd")
    with pytest.raises(StudyError):
        study.string_body_net(unknown)
    missing = "\n".join(line for line in bias_cell("repair").split("\n")
                        if not line.startswith("XR4"))
    with pytest.raises(StudyError):
        study.string_body_net(missing)


def test_analysis_commands_of_the_control_section():
    bench = "* t\n.control\nsave all\nop\nlet a = 1\ndc v1 0 1 0.1\ntran 1n 1u\n.endc\n.end\n"
    assert study.analysis_commands(bench) == ["op", "dc", "tran"]


#------------------------------------------------------------------------------
# Ledger and limits
#------------------------------------------------------------------------------

def test_last_seconds_takes_the_last_line_of_each_folder():
    first  = study.RUNS / "edges" / "a"
    second = study.RUNS / "edges" / "b"
    names  = [study.spice.folder_name(folder) for folder in (first, second)]
    text   = (f"{names[0]}\t1.0\tok\n{names[1]}\t2.0\tok\n"
              f"{names[0]}\t3.5\tok\nother\t9.0\tok\n")
    assert study.last_seconds(text, [second, first]) == [3.5, 2.0]


def test_last_seconds_missing_or_garbled_fails():
    folder = study.RUNS / "edges" / "a"
    name   = study.spice.folder_name(folder)
    with pytest.raises(StudyError, match="no ledger line"):
        study.last_seconds("other\t1.0\tok\n", [folder])
    with pytest.raises(StudyError, match="garbled"):
        study.last_seconds(f"{name}\t1.0\n", [folder])
    with pytest.raises(StudyError, match="garbled seconds"):
        study.last_seconds(f"{name}\tslow\tok\n", [folder])


def test_ratio_limits():
    text = ('[[spec]]\nname = "other"\nmin = 1\nmax = 2\n'
            '[[spec]]\nname = "match_dp"\nmin = 0.8\nmax = 1.2\n')
    assert study.ratio_limits(text) == (0.8, 1.2)
    with pytest.raises(StudyError, match="no spec"):
        study.ratio_limits('[[spec]]\nname = "other"\n')
    with pytest.raises(StudyError, match="no min or max"):
        study.ratio_limits('[[spec]]\nname = "match_dp"\nmin = 0.8\n')
    with pytest.raises(StudyError, match="garbled"):
        study.ratio_limits("[[spec]\n")


def test_percent_has_no_negative_zero():
    assert study.percent(-0.001) == "0%"
    assert study.percent(0.31) == "+31%"
    assert study.percent(-0.17) == "-17%"
