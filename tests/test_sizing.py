#==============================================================================
# test_sizing.py         LSBUF cookbook benches on the schematic
#==============================================================================

from pathlib import Path

import pytest

from omslope import spice
from omslope import study_bias as study

REPOSITORY = Path(__file__).resolve().parent.parent
CELLS      = "".join((REPOSITORY / "cells" / name).read_text()
                     for name in ("oms_bias.spice", "oms_lsbuf_integrator.spice"))
LSBUF_TEXT = (REPOSITORY / "cells" / "oms_lsbuf_integrator.spice").read_text()
RUNS       = REPOSITORY / "build" / "runs" / "lsbuf" / "pytest"


def bench(name, corner, temp):
    text = study.deck(CELLS, (REPOSITORY / "bench" / f"{name}.sp").read_text(), corner, temp)
    return spice.run(text, RUNS / f"{name}_{corner}_{temp:g}")


#------------------------------------------------------------------------------
# Sizing note figures
#------------------------------------------------------------------------------

# Each figure must lie within 25% of the value that doc/lsbuf_sizing.md gives
# for its corner, so that a factor of 2 either way fails.
BAND = 0.25

# ss, 125 C
OUTPUT = {"n4_ma": 10.30, "p4_ma": 10.24, "n4_usb_um": 37.3}

CLAMP = {
    ("tt", 25):  {"gap_v": 0.532, "gap_centre_mv": 5.3},
    ("ss", 125): {"gap_v": 0.487, "gap_centre_mv": 0.6},
    ("ss", -40): {"gap_v": 0.412, "gap_centre_mv": 8.0},
    ("ff", 125): {"gap_v": 0.670, "gap_centre_mv": 1.3},
    ("ff", -40): {"gap_v": 0.605, "gap_centre_mv": 9.9},
}

# the most that a clamp may carry with SUM at CNTR, over its unit
CLAMP_AT_CNTR = 0.01

# ss, by temperature
HEADROOM = {
    125: {"p5": 369, "n5": 397, "p11": 201, "n11": 245},
    -40: {"p5": 371, "n5": 401, "p11": 224, "n11": 259},
}

# tt
GAIN = {"gain_n": 481, "gain_p": 406}

# cookbook step 3.3 and the USB DC load at 0.3 V
TARGET_MA = 10.0
USB_MA    = 2.4

# The clamp centre lies within 10 mV of CNTR at every corner, where no band
# can show a sign, so it is held to 20 mV of the note; a swapped pair of clamp
# points shows as a negative gap.
CENTRE_BAND_MV = 20.0


def lsbuf_width_um(device):
    nodes, model, parameters = study.instances(LSBUF_TEXT)[device]
    return study.microns(parameters["w"]) * float(parameters.get("m", "1"))


#------------------------------------------------------------------------------
# Cookbook targets
#------------------------------------------------------------------------------

def test_output_devices_sink_and_source_10_ma_at_ss_hot():
    figures = bench("output_sizing", "ss", 125)
    for name in ("n4_ma", "p4_ma"):
        assert figures[name] >= TARGET_MA, name
        assert figures[name] == pytest.approx(OUTPUT[name], rel=BAND), name

    # N4 width scaled by the USB load over the N4 current
    usb_um = lsbuf_width_um("XN4") * USB_MA / figures["n4_ma"]
    assert figures["n4_usb_um"] == pytest.approx(usb_um, rel=0.01)
    assert figures["n4_usb_um"] == pytest.approx(OUTPUT["n4_usb_um"], rel=BAND)


@pytest.mark.parametrize("corner, temp", list(CLAMP))
def test_clamp_gap_is_open_and_near_cntr(corner, temp):
    figures = bench("clamp", corner, temp)
    note    = CLAMP[(corner, temp)]
    assert figures["gap_v"] == pytest.approx(note["gap_v"], rel=BAND)
    assert abs(figures["gap_centre_mv"]) < 100
    assert figures["gap_centre_mv"] == pytest.approx(note["gap_centre_mv"],
                                                     abs=CENTRE_BAND_MV)


@pytest.mark.parametrize("corner, temp", list(CLAMP))
def test_clamps_carry_under_one_percent_at_cntr(corner, temp):
    figures = bench("clamp", corner, temp)
    assert figures["icn1_ua"] < CLAMP_AT_CNTR * figures["iunit_n"] * 1e6
    assert figures["icp1_ua"] < CLAMP_AT_CNTR * figures["iunit_p"] * 1e6


@pytest.mark.parametrize("temp", list(HEADROOM))
def test_tail_and_load_keep_saturation_at_ss(temp):
    figures = bench("headroom", "ss", temp)
    for name, note in HEADROOM[temp].items():
        margin = figures[f"vds_margin_{name}_mv"]
        assert margin > 0, name
        assert margin == pytest.approx(note, rel=BAND), name


def test_amplifiers_have_gain():
    figures = bench("amplifier", "tt", 25)
    for name, note in GAIN.items():
        assert figures[name] > 100, name
        assert figures[name] == pytest.approx(note, rel=BAND), name
