#==============================================================================
# test_study_mismatch.py mismatch study inputs, ranking and window
#==============================================================================

import itertools
import math

import pytest

import waves
from omslope import spice
from omslope import study_mismatch as study
from omslope.study_bias import StudyError

FOLDER = study.RUNS / "test"


#------------------------------------------------------------------------------
# Synthetic kit files
#------------------------------------------------------------------------------

def plain_subckt(model):
    return f"""\
.subckt {model} d g s b
+ w=0.35u l=0.34u ng=1 m=1 mm_ok=1 as=0 ad=0 pd=0 ps=0 pre_layout=1
.include sg13g2_moshv_parm.lib
.if (as <= 1e-50)
    N{model} d g s b sg13g2_hv_psp
      + w=w
      + l=l
      + nf='ng' mult='m'
      + delvto=0
      + factuo=1
.else
    N{model} d g s b sg13g2_hv_psp
      + w=w
      + l=l
      + as='as' ad='ad' pd='pd' ps='ps' nf='ng' mult='m'
      + delvto=0
      + factuo=1
.endif
.ends
"""


def drawn_subckt(model):
    kit = study.KIT_MODELS[model]
    device = f"""\
    N{model} d g s b sg13g2_hv_psp
      + w='agauss(w, {kit}_dw_mm, (mm_ok != 1 ? 0 : 1))'
      + l='agauss(l, {kit}_dl_mm, (mm_ok != 1 ? 0 : 1))'
      + delvto='agauss(0, {kit}_delvto_mm/sqrt(m*l*w*1e12), (mm_ok != 1 ? 0 : 1))'
      + factuo='agauss(1, {kit}_factuo_mm/sqrt(m*l*w*1e12), (mm_ok != 1 ? 0 : 1))'
"""
    return (f".subckt {model} d g s b\n+ w=0.35u l=0.34u m=1 mm_ok=1\n"
            f".if (as <= 1e-50)\n{device}.else\n{device}.endif\n.ends\n")


PLAIN = "* plain\n" + plain_subckt("sg13_hv_nmos") + plain_subckt("sg13_hv_pmos")
DRAWN = "* drawn\n" + drawn_subckt("sg13_hv_nmos") + drawn_subckt("sg13_hv_pmos")

SIGMAS = """\
.param sg13g2_hv_nmos_delvto_mm  = 0.007
.param sg13g2_hv_nmos_factuo_mm  = 0.005
.param sg13g2_hv_nmos_dw_mm      = 3e-9
.param sg13g2_hv_nmos_dl_mm      = 3e-9
.param sg13g2_hv_pmos_delvto_mm  = 0.0045
.param sg13g2_hv_pmos_factuo_mm  = 0.004
.param sg13g2_hv_pmos_dw_mm      = 3e-9
.param sg13g2_hv_pmos_dl_mm      = 3e-9
"""

CORNER = """\
.LIB mos_tt
  .param sg13g2_hv_nmos_vfbo = 1.0
  .include sg13g2_moshv_mod.lib
  .include sg13g2_svaricaphv_mod.lib
.ENDL mos_tt
.LIB mos_ss
  .param sg13g2_hv_nmos_vfbo = 1.1
  .include sg13g2_moshv_mod.lib
.ENDL mos_ss
"""


def subckt_of(text, model):
    return study.subckt_blocks(text, "copy")[model]


#------------------------------------------------------------------------------
# Model copy
#------------------------------------------------------------------------------

def check_copy(text, devices):
    for model in study.KIT_MODELS:
        block = subckt_of(text, model)
        lines = [study.squeezed(line) for line in block.splitlines()]
        assert lines[1] == "+delvto=0factuo=1dw=0dl=0"
        for entry in study.PARAMETERS:
            assert lines.count("+" + study.squeezed(entry.copy)) == devices
            assert lines.count("+" + entry.line) == 0


def test_copy_puts_the_parameters_on_both_subcircuits():
    text = study.model_copy(PLAIN)
    check_copy(text, 2)
    kit = spice.kit_ngspice() / "models" / "sg13g2_moshv_parm.lib"
    assert text.count(f'.include "{kit}"') == 2


def test_copy_of_the_kit_file():
    text = study.model_copy(study.kit_file(study.MOD_FILE).read_text(encoding="utf-8"))
    check_copy(text, 6)


def test_copy_keeps_the_rest_of_the_file():
    text = study.model_copy(PLAIN)
    assert text.startswith("* plain\n.subckt sg13_hv_nmos d g s b\n+ delvto=0")
    assert text.count("nf='ng' mult='m'") == 4
    assert text.count(".ends") == 2


@pytest.mark.parametrize("old, new, message", [
    ("      + delvto=0\n      + factuo=1\n.else", "      + delvto=0.01\n      + factuo=1\n.else",
     "unexpected 'delvto=0.01'"),
    ("      + factuo=1\n.else", "\n.else", "1 of the 2 devices of sg13_hv_nmos set factuo=1"),
    ("      + w=w\n", "      + w=w*1.0\n", "unexpected"),
    (".subckt sg13_hv_pmos", ".subckt sg13_hv_pmos_other", "one sg13_hv_pmos subcircuit"),
    (".include sg13g2_moshv_parm.lib", ".include no_such_file.lib", "which the kit lacks"),
])
def test_copy_of_a_garbled_kit_file_fails(old, new, message):
    assert old in PLAIN
    with pytest.raises(StudyError, match=message):
        study.model_copy(PLAIN.replace(old, new, 1))


def test_copy_of_a_subcircuit_without_devices_fails():
    text = PLAIN.replace("    Nsg13_hv_pmos", "    Xsg13_hv_pmos")
    with pytest.raises(StudyError, match="no device line in the sg13_hv_pmos"):
        study.model_copy(text)


def test_missing_kit_file_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    for name in (study.MOD_FILE, study.MISMATCH_FILE, study.MISMATCH_MODEL, study.CORNER_FILE):
        with pytest.raises(StudyError, match="kit file not found"):
            study.kit_file(name)


#------------------------------------------------------------------------------
# Corner section
#------------------------------------------------------------------------------

def test_section_takes_the_plain_model_from_the_run_folder():
    text = study.corner_section(CORNER, "mos_tt", FOLDER)
    kit  = spice.kit_ngspice() / "models"
    assert f'.include "{FOLDER / study.MOD_FILE}"' in text
    assert f'.include "{kit / "sg13g2_svaricaphv_mod.lib"}"' in text
    assert "vfbo = 1.0" in text and "vfbo = 1.1" not in text


def test_section_of_the_kit_file():
    text = study.kit_file(study.CORNER_FILE).read_text(encoding="utf-8")
    section = study.corner_section(text, "mos_tt", FOLDER)
    assert section.count(str(FOLDER / study.MOD_FILE)) == 1


@pytest.mark.parametrize("section, text, message", [
    ("mos_ff", CORNER, "one section mos_ff"),
    ("mos_tt", CORNER.replace("  .include sg13g2_moshv_mod.lib\n", "", 1), "0 times"),
    ("mos_tt", CORNER.replace(".ENDL mos_tt", ".ENDL mos_t"), "one section mos_tt"),
])
def test_section_missing_or_garbled_fails(section, text, message):
    with pytest.raises(StudyError, match=message):
        study.corner_section(text, section, FOLDER)


#------------------------------------------------------------------------------
# Kit sigmas and their scaling
#------------------------------------------------------------------------------

def test_sigmas_of_both_models():
    values = study.kit_sigmas(SIGMAS)
    assert values[("sg13_hv_nmos", "delvto")] == 0.007
    assert values[("sg13_hv_pmos", "factuo")] == 0.004
    assert values[("sg13_hv_pmos", "dl")] == 3e-9


def test_sigmas_of_the_kit_file():
    values = study.kit_sigmas(study.kit_file(study.MISMATCH_FILE).read_text(encoding="utf-8"))
    assert len(values) == 2 * len(study.PARAMETERS)


@pytest.mark.parametrize("old, new, message", [
    ("sg13g2_hv_pmos_dw_mm      = 3e-9\n", "", "one sg13g2_hv_pmos_dw_mm"),
    ("= 0.0045", "= 4.5m", "garbled sg13g2_hv_pmos_delvto_mm"),
    ("= 0.0045", "= 0", "not a positive number"),
    ("= 0.0045", "= -0.0045", "not a positive number"),
    ("= 0.0045", "=", "garbled"),
])
def test_sigmas_missing_or_garbled_fail(old, new, message):
    with pytest.raises(StudyError, match=message):
        study.kit_sigmas(SIGMAS.replace(old, new))


def test_second_sigma_line_fails():
    with pytest.raises(StudyError, match="one sg13g2_hv_nmos_dl_mm"):
        study.kit_sigmas(SIGMAS + ".param sg13g2_hv_nmos_dl_mm = 3e-9\n")


def test_scaling_of_the_synthetic_and_the_kit_model():
    study.check_scaling(DRAWN)
    study.check_scaling(study.kit_file(study.MISMATCH_MODEL).read_text(encoding="utf-8"))


@pytest.mark.parametrize("old, new", [
    ("delvto_mm/sqrt(m*l*w*1e12)", "delvto_mm/sqrt(l*w*1e12)"),
    ("factuo_mm/sqrt(m*l*w*1e12)", "factuo_mm"),
    ("sg13g2_hv_nmos_dw_mm, (mm", "sg13g2_hv_nmos_dw_mm/sqrt(m), (mm"),
])
def test_other_scaling_fails(old, new):
    assert old in DRAWN
    with pytest.raises(StudyError, match="of the 2 devices"):
        study.check_scaling(DRAWN.replace(old, new, 1))


#------------------------------------------------------------------------------
# Devices
#------------------------------------------------------------------------------

MERGED = """\
.subckt oms_lsbuf_integrator P_EN N_EN_N PAD VDD VSS
XM7 nd2 NBIAS1 sum VSS sg13_hv_nmos w=4e-07 m=20 l=2u pre_layout=0
XM15 nd1 PBIAS1 sum VDD sg13_hv_pmos w=9.8e-07 m=32 l=2u pre_layout=0
X579 sum CNTR VSS rppd l=34.76u w=1u b=0
.ends oms_lsbuf_integrator
"""

SCHEMATIC = """\
.subckt oms_lsbuf_integrator P_EN N_EN_N PAD VDD VSS
XP1   SUM   PBIAS1   ND1   VDD  sg13_hv_pmos  w=31.36u  l=2u    ng=32   m=1
XN1   SUM   NBIAS1   ND2   VSS  sg13_hv_nmos  w=8u      l=2u    ng=20   m=1
XN5   TL2   NBIAS1   VSS   VSS  sg13_hv_nmos  w=8u      l=2u    ng=20   m=2
.ends oms_lsbuf_integrator
"""


def lsbuf_devices(place="xdm"):
    return study.named(study.read_devices(MERGED, place, study.LSBUF), SCHEMATIC)


def test_devices_of_a_merged_netlist():
    n1, p1 = lsbuf_devices()
    assert (n1.name, n1.schematic, n1.kind, n1.m) == ("XM7", "XN1", "nmos", 20)
    assert (n1.w, n1.l) == (pytest.approx(0.4e-6), pytest.approx(2e-6))
    assert (p1.name, p1.schematic, p1.kind, p1.m) == ("XM15", "XP1", "pmos", 32)
    assert n1.label == "D- LSBUF"
    assert n1.area_um2 == pytest.approx(16.0)


@pytest.mark.parametrize("old, new, message", [
    ("w=4e-07 m=20", "w=4e-O7 m=20", "w is not a length"),
    ("m=20 l=2u", "m=20.5 l=2u", "m is not a whole number"),
    ("m=20 l=2u", "m=0 l=2u", "m is not a whole number"),
    (" l=2u pre_layout=0\nXM15", " pre_layout=0\nXM15", "has no l"),
    ("sum VSS sg13_hv_nmos", "sum sg13_hv_nmos", "3 nodes"),
])
def test_garbled_device_line_fails(old, new, message):
    assert old in MERGED
    with pytest.raises(StudyError, match=message):
        study.read_devices(MERGED.replace(old, new), "xdm", study.LSBUF)


def test_netlist_without_mos_devices_fails():
    with pytest.raises(StudyError, match="no MOS device"):
        study.read_devices(".subckt a b\nX1 a b VSS rppd l=1u w=1u b=0\n.ends a\n",
                           "xbias", "oms_bias")


@pytest.mark.parametrize("old, new, count", [
    ("XN1   SUM   NBIAS1   ND2", "XN1   SUM   NBIAS1   ND9", 0),
    ("w=8u      l=2u    ng=20   m=1", "w=8u      l=1u    ng=20   m=1", 0),
    ("w=8u      l=2u    ng=20   m=1", "w=4u      l=2u    ng=10   m=2", 1),
    ("w=8u      l=2u    ng=20   m=1", "w=8u      l=2u    ng=20   m=2", 0),
])
def test_schematic_match(old, new, count):
    assert old in SCHEMATIC
    devices = study.read_devices(MERGED, "xdm", study.LSBUF)
    if count == 1:
        assert study.schematic_name(devices[0], SCHEMATIC.replace(old, new)) == "XN1"
    else:
        with pytest.raises(StudyError, match="0 schematic devices"):
            study.schematic_name(devices[0], SCHEMATIC.replace(old, new))


def test_two_schematic_matches_fail():
    twice = SCHEMATIC.replace(".ends", "XN1B  ND2   NBIAS1   SUM   VSS  sg13_hv_nmos  "
                                       "w=8u  l=2u  ng=20  m=1\n.ends")
    devices = study.read_devices(MERGED, "xdm", study.LSBUF)
    with pytest.raises(StudyError, match="2 schematic devices"):
        study.schematic_name(devices[0], twice)


def test_sigma_scaling_by_hand():
    n1, p1 = lsbuf_devices()
    values = study.kit_sigmas(SIGMAS)
    # 20 fingers of 0.4 by 2 um are 16 um2, 32 of 0.98 by 2 um are 62.72 um2
    assert study.sigma(n1, study.parameter("delvto"), values) == pytest.approx(0.007 / 4)
    assert study.sigma(n1, study.parameter("factuo"), values) == pytest.approx(0.005 / 4)
    assert study.sigma(p1, study.parameter("delvto"), values) == pytest.approx(
        0.0045 / math.sqrt(62.72))
    assert study.sigma(p1, study.parameter("dw"), values) == 3e-9
    assert study.sigma(n1, study.parameter("dl"), values) == 3e-9


#------------------------------------------------------------------------------
# Decks
#------------------------------------------------------------------------------

BENCH = """\
* edges.sp             transmitter edges
.include "../cells/oms_bias.spice"
.param cload=350p
xbias  0 nbias1 vdd 0  oms_bias
xpre   dat pen_p pen_m vdd 0  oms_predrv
xdp    pen_p dp vdd 0
+      oms_lsbuf_integrator
xdm    pen_m dm vdd 0
+      oms_lsbuf_integrator
.control
tran 1n 1834n
wrdata edges.dat v(dp) v(dm) v(dat)
.endc
.end
"""

CELL_TEXTS = {
    "oms_bias":   ".subckt oms_bias A VDD VSS\nXM3 A A VSS VSS sg13_hv_nmos w=4e-07 m=100 "
                  "l=2u\n.ends oms_bias",
    "oms_predrv": ".subckt oms_predrv A VDD VSS\nXM0 A A VDD VDD sg13_hv_pmos w=9.8e-07 m=3 "
                  "l=0.5u\n.ends oms_predrv",
    study.LSBUF:  MERGED,
}


def run_deck(shift):
    return study.run_deck(CELL_TEXTS, BENCH, "* SECTION", shift)


def lines_of(text, first):
    return [line for line in text.split("\n") if line.split() and line.split()[0] == first]


def test_lsbuf_shift_moves_one_line_only():
    n1 = lsbuf_devices("xdm")[0]
    text = run_deck(study.Shift(n1, "delvto", 0.00175))
    assert lines_of(text, "xdm")[0].split()[-1] == study.SHIFTED
    assert lines_of(text, "xdp")[0].split()[-1] == study.LSBUF
    moved = lines_of(text, "XM7")
    assert len(moved) == 2
    assert moved[0].endswith("pre_layout=0")
    assert moved[1].endswith("pre_layout=0 delvto=0.00175")
    assert text.index(f".subckt {study.SHIFTED}") > text.index(moved[0])


def test_shift_of_the_d_plus_line():
    p1 = lsbuf_devices("xdp")[1]
    text = run_deck(study.Shift(p1, "factuo", 0.0005))
    assert lines_of(text, "xdp")[0].split()[-1] == study.SHIFTED
    assert lines_of(text, "xdm")[0].split()[-1] == study.LSBUF
    assert lines_of(text, "XM15")[1].endswith(" factuo=1.0005")
    assert "let device_factuo = @n.xdp.xm15.nsg13_hv_pmos[factuo]" in text


def test_bias_shift_stays_in_its_cell():
    device = study.read_devices(CELL_TEXTS["oms_bias"], "xbias", "oms_bias")[0]
    text = run_deck(study.Shift(device, "dw", 3e-9))
    assert lines_of(text, "XM3")[0].endswith(" dw=3e-09")
    assert study.SHIFTED not in text
    assert "let device_w = @n.xbias.xm3.nsg13_hv_nmos[w]" in text


def test_deck_has_the_section_the_load_and_the_readback_before_endc():
    n1 = lsbuf_devices()[0]
    text = run_deck(study.Shift(n1, None, 0.0))
    lines = text.split("\n")
    assert lines[0] == "* edges.sp             transmitter edges"
    assert "* SECTION" in lines and study.mos_line() not in lines
    assert ".param cload=100p" in lines and ".include" not in text
    assert lines.index("print device_l") == lines.index(".endc") - 1
    assert "XM7 nd2 NBIAS1 sum VSS sg13_hv_nmos w=4e-07 m=20 l=2u pre_layout=0" in lines


def test_line_that_already_sets_the_parameter_fails():
    with pytest.raises(StudyError, match="already sets delvto"):
        study.shifted_line("XM7 a b c d sg13_hv_nmos w=1u l=1u delvto=0", "delvto", 0.001)


@pytest.mark.parametrize("old, new, message", [
    ("xdm    pen_m", "xdn    pen_m", "one xdm instance"),
    ("xpre   dat pen_p pen_m vdd 0  oms_predrv", "", "one xpre instance"),
    (".endc\n", "", "one .endc"),
    (".param cload=350p\n", "", "cload"),
])
def test_bench_without_its_places_fails(old, new, message):
    n1 = lsbuf_devices()[0]
    with pytest.raises(StudyError, match=message):
        study.run_deck(CELL_TEXTS, BENCH.replace(old, new), "* SECTION",
                       study.Shift(n1, "delvto", 0.001))


def test_wanted_values_of_each_parameter():
    n1 = lsbuf_devices()[0]
    shift = study.Shift(n1, "dw", 3e-9)
    assert shift.setting == 3e-9
    assert shift.wanted("dw") == pytest.approx(0.403e-6)
    assert shift.wanted("dl") == pytest.approx(2e-6)
    assert shift.wanted("delvto") == 0.0
    assert study.Shift(n1, "factuo", 0.00125).setting == pytest.approx(1.00125)


#------------------------------------------------------------------------------
# Figures of a run
#------------------------------------------------------------------------------

def readback_figures(**changes):
    values = {"device_delvto": 0.0, "device_factuo": 1.0, "device_w": 4e-7, "device_l": 2e-6}
    values.update(changes)
    return values


def test_readback_of_the_shifted_parameter():
    n1 = lsbuf_devices()[0]
    study.check_readback(study.Shift(n1, "delvto", 0.00175),
                         readback_figures(device_delvto=0.00175))
    study.check_readback(study.Shift(n1, "dl", 3e-9), readback_figures(device_l=2.003e-6))
    study.check_readback(study.Shift(n1, None, 0.0), readback_figures())


@pytest.mark.parametrize("shift, figures, message", [
    (("delvto", 0.00175), readback_figures(), "read device_delvto 0, not 0.00175"),
    (("factuo", 0.00125), readback_figures(device_factuo=1.0001), "not 1.00125"),
    (("dw", 3e-9), readback_figures(device_w=4e-7), "read device_w"),
    (("delvto", 0.00175), readback_figures(device_delvto=0.00175, device_l=2.003e-6),
     "read device_l"),
    (("delvto", 0.00175), {"device_delvto": 0.00175}, "no device_factuo figure"),
])
def test_readback_that_misses_fails(shift, figures, message):
    n1 = lsbuf_devices()[0]
    with pytest.raises(StudyError, match=message):
        study.check_readback(study.Shift(n1, *shift), figures)


def test_readback_line_missing_from_the_log_fails():
    log = "device_delvto = 0.000000e+00\ndevice_factuo = 1.000000e+00\ndevice_w = 4e-07\n"
    expected = [figure for figure, _ in study.READBACK.values()]
    with pytest.raises(spice.FigureError, match="missing figures: device_l"):
        spice.read_figures(log, expected)


def test_figures_of_a_waveform(tmp_path):
    waves.write(tmp_path / study.DATA_FILE,
                waves.transmitter(dm_fall=(40e-9, 200e-9), dm_rise=(20e-9, 250e-9)))
    found = study.wave_figures(tmp_path)
    assert list(found) == list(study.FIGURES)
    assert found["trf_dm"] == pytest.approx(250 / 200, rel=0.01)


def test_run_without_a_waveform_fails(tmp_path):
    with pytest.raises(StudyError, match="no waveform file"):
        study.wave_figures(tmp_path)


def test_garbled_waveform_fails(tmp_path):
    rows = waves.transmitter()
    (tmp_path / study.DATA_FILE).write_text(waves.HEADER + "\n0 0 nan? 0\n")
    with pytest.raises(StudyError):
        study.wave_figures(tmp_path)
    waves.write(tmp_path / study.DATA_FILE, rows[:900])
    with pytest.raises(StudyError, match="data edge"):
        study.wave_figures(tmp_path)


@pytest.mark.parametrize("name", list(study.FIGURES))
def test_missing_figure_in_a_run_fails(name):
    found = {"trf_dm": 1.07, "trf_dp": 0.97, "skew_ns": 9.86}
    del found[name]
    with pytest.raises(StudyError, match=f"run: no {name} figure"):
        study.followed(found, "run")
    with pytest.raises(StudyError, match=f"no {name} figure"):
        study.change(found, {"trf_dm": 1.0, "trf_dp": 1.0, "skew_ns": 1.0}, "run")
    with pytest.raises(StudyError, match=f"no {name} figure"):
        study.change({"trf_dm": 1.0, "trf_dp": 1.0, "skew_ns": 1.0}, found, "run")


def test_non_finite_figure_fails():
    with pytest.raises(StudyError, match="not a finite number"):
        study.followed({"trf_dm": float("nan"), "trf_dp": 0.97, "skew_ns": 9.86}, "run")


#------------------------------------------------------------------------------
# Sensitivities and ranking
#------------------------------------------------------------------------------

def entry(device, name, trf_dm, trf_dp=0.0, skew_ns=0.0):
    return study.Sensitivity(device, name, 1.0,
                             {"trf_dm": trf_dm, "trf_dp": trf_dp, "skew_ns": skew_ns})


def device(name):
    return study.Device("xdm", study.LSBUF, name, "sg13_hv_nmos",
                        ("a", "b", "c", "d"), 4e-7, 2e-6, 20, name)


def full(name, values):
    return [entry(device(name), parameter.name, value)
            for parameter, value in zip(study.PARAMETERS, values)]


def test_change_is_shifted_less_nominal():
    nominal = {"trf_dm": 1.0706, "trf_dp": 0.9711, "skew_ns": 9.86}
    shifted = {"trf_dm": 1.0815, "trf_dp": 0.9707, "skew_ns": 9.37}
    found = study.change(nominal, shifted, "run")
    assert found["trf_dm"] == pytest.approx(0.0109)
    assert found["skew_ns"] == pytest.approx(-0.49)


def test_predicted_sigma_by_hand():
    entries = full("XM1", [0.03, -0.04, 0.0, 0.0]) + full("XM2", [0.0, 0.0, 0.12, 0.0])
    assert study.predicted(entries, "trf_dm") == pytest.approx(0.13)
    assert study.predicted(entries, "trf_dm", study.AREA_SCALED) == pytest.approx(0.05)
    assert study.predicted(entries, "trf_dm", ("dw",)) == pytest.approx(0.12)
    with pytest.raises(StudyError, match="no sensitivities"):
        study.predicted([], "trf_dm")
    with pytest.raises(StudyError, match="no sensitivities"):
        study.predicted(entries, "trf_dm", ("other",))


def test_area_scaled_parameters():
    assert study.AREA_SCALED == ("delvto", "factuo")


def test_variance_shares_by_parameter_and_device():
    entries = full("XM1", [0.03, -0.04, 0.0, 0.0]) + full("XM2", [0.0, 0.0, 0.12, 0.0])
    split = study.shares(entries, "trf_dm", lambda entry: entry.parameter)
    assert split["dw"] == pytest.approx(144 / 169)
    assert split["dl"] == 0.0
    assert sum(split.values()) == pytest.approx(1.0)
    split = study.shares(entries, "trf_dm", lambda entry: entry.device.name)
    assert split == {"XM1": pytest.approx(25 / 169), "XM2": pytest.approx(144 / 169)}


def test_signed_figure_has_no_negative_zero():
    assert study.signed(-0.00004, 4) == "0.0000"
    assert study.signed(0.00004, 4) == "0.0000"
    assert study.signed(-0.00005001, 4) == "-0.0001"
    assert study.signed(0.0239, 4) == "+0.0239"


def test_largest_magnitude_in_both_orders():
    small, large = entry(device("XM1"), "delvto", +0.001), entry(device("XM2"), "dw", -0.02)
    for order in ([small, large], [large, small]):
        assert study.largest(order, "trf_dm") is large


def test_largest_just_apart_in_both_orders():
    lower, upper = entry(device("XM1"), "delvto", -0.0100), entry(device("XM2"), "dw", 0.0101)
    for order in ([lower, upper], [upper, lower]):
        assert study.largest(order, "trf_dm") is upper


def test_largest_tie_takes_the_earlier():
    first, second = entry(device("XM1"), "delvto", 0.01), entry(device("XM2"), "dw", -0.01)
    assert study.largest([first, second], "trf_dm") is first
    assert study.largest([second, first], "trf_dm") is second


def test_device_ranking_in_every_order():
    groups = [full("XM1", [0.001, 0.0, 0.0, 0.0]),
              full("XM2", [0.0, -0.03, 0.0, 0.04]),
              full("XM3", [-0.02, 0.0, 0.0, 0.0])]
    for order in itertools.permutations(groups):
        rows = study.device_rows([item for group in order for item in group], "trf_dm")
        assert [row.device.name for row in rows] == ["XM2", "XM3", "XM1"]
        assert rows[0].total == pytest.approx(0.05)
        assert rows[0].changes["factuo"] == -0.03


def test_device_ranking_picks_the_figure():
    one = [entry(device("XM1"), parameter.name, 0.01, skew_ns=0.1)
           for parameter in study.PARAMETERS]
    two = [entry(device("XM2"), parameter.name, 0.02, skew_ns=-0.05)
           for parameter in study.PARAMETERS]
    for order in (one + two, two + one):
        assert study.device_rows(order, "trf_dm")[0].device.name == "XM2"
        assert study.device_rows(order, "skew_ns")[0].device.name == "XM1"


def test_device_without_every_parameter_fails():
    entries = full("XM1", [0.01, 0.01, 0.01, 0.01])[:3]
    with pytest.raises(StudyError, match="has no dl run"):
        study.device_rows(entries, "trf_dm")


def test_device_with_a_parameter_twice_fails():
    entries = full("XM1", [0.01, 0.01, 0.01, 0.01])
    with pytest.raises(StudyError, match="delvto appears twice"):
        study.device_rows(entries + entries[:1], "trf_dm")


#------------------------------------------------------------------------------
# Limits, window and agreement
#------------------------------------------------------------------------------

LIMIT_TEXT = """\
[[spec]]
name = "match_dp"
min = 0.7
max = 1.3
[[spec]]
name = "match_dm"
min = 0.8
max = 1.2
"""


def test_limits_of_the_d_minus_row():
    assert study.ratio_limits(LIMIT_TEXT) == (0.8, 1.2)


@pytest.mark.parametrize("text, message", [
    (LIMIT_TEXT.replace('"match_dm"', '"other"'), "found 0"),
    (LIMIT_TEXT.replace('"match_dp"', '"match_dm"'), "found 2"),
    (LIMIT_TEXT.replace("max = 1.2\n", ""), "no min or max"),
    (LIMIT_TEXT.replace("[[spec]]", "[[spec]", 1), "garbled"),
])
def test_limits_missing_or_garbled_fail(text, message):
    with pytest.raises(StudyError, match=message):
        study.ratio_limits(text)


def test_limits_of_the_project_file():
    limits = study.ratio_limits(study.LIMITS.read_text(encoding="utf-8"))
    assert limits == (0.8, 1.2)


def test_window_by_hand():
    # 0.125 and the limits are exact in binary, so the edges are too
    assert study.window(0.125, (0.5, 1.5)) == (0.875, 1.125)
    low, high = study.window(0.051, (0.8, 1.2))
    assert (low, high) == (pytest.approx(0.953), pytest.approx(1.047))


def test_window_of_one_point_and_just_past_it():
    assert study.window(0.25, (0.25, 1.75)) == (1.0, 1.0)
    with pytest.raises(StudyError, match="no nominal keeps 3 sigmas"):
        study.window(math.nextafter(0.25, 1.0), (0.25, 1.75))


@pytest.mark.parametrize("value", [0.0, -0.01, float("nan"), float("inf")])
def test_window_of_a_bad_sigma_fails(value):
    with pytest.raises(StudyError, match="not a positive number"):
        study.window(value, (0.8, 1.2))
    with pytest.raises(StudyError, match="not a positive number"):
        study.margin(1.0, value, (0.8, 1.2))


def test_margin_at_the_window_edges_and_from_both_limits():
    assert study.margin(0.875, 0.125, (0.5, 1.5)) == 3.0
    assert study.margin(1.125, 0.125, (0.5, 1.5)) == 3.0
    assert study.margin(math.nextafter(0.875, 0.0), 0.125, (0.5, 1.5)) < 3.0
    assert study.margin(math.nextafter(1.125, 2.0), 0.125, (0.5, 1.5)) < 3.0
    # the nearer limit sets the margin on either side of the middle
    assert study.margin(0.75, 0.125, (0.5, 1.5)) == 2.0
    assert study.margin(1.25, 0.125, (0.5, 1.5)) == 2.0


def test_agreement_at_its_edges():
    assert study.agrees(0.625, 0.5)
    assert study.agrees(0.375, 0.5)
    assert not study.agrees(math.nextafter(0.625, 1.0), 0.5)
    assert not study.agrees(math.nextafter(0.375, 0.0), 0.5)
    with pytest.raises(StudyError, match="not a positive number"):
        study.agrees(0.05, 0.0)
