#==============================================================================
# test_block_repair.py   kit buffers kept off the transmitter's nets
#==============================================================================

import os
import re
import shutil
import subprocess

import pytest

from conftest import CASES, REPOSITORY

ODB     = REPOSITORY / "build" / "block" / "omslope_block.odb"
LIBERTY = REPOSITORY / "lib" / "omslope_tt.lib"
SCRIPT  = CASES / "repair_block.tcl"
KEPT    = re.search(r"get_nets \{(.*?)\}", (REPOSITORY / "block" / "dont_touch.tcl").read_text(),
                    re.S).group(1).split()


def repair(keep, odb=ODB):
    """Buffers that repair_design puts in, as {instance: nets}, and the instance count."""
    openroad = shutil.which("openroad")
    assert openroad, "openroad is not on the PATH"
    env = dict(os.environ, OMS_ODB=str(odb), OMS_LIB=str(LIBERTY), OMS_KEEP=keep)
    env.setdefault("PDK_ROOT", "/opt/pdk")
    result = subprocess.run([openroad, "-exit", "-no_init", str(SCRIPT)], cwd=REPOSITORY, env=env,
                            stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    buffers, count = {}, None
    for line in result.stdout.splitlines():
        words = line.split()
        if words[:1] == ["buffer"]:
            buffers[words[1]] = words[2:]
        elif words[:1] == ["instances"]:
            count = int(words[1])
    assert count is not None, "the script printed no instance count"
    return buffers, count


def test_kept_nets_are_the_whole_transmitter():
    assert {"NBIAS1", "PBIAS1", "CNTR", "DP", "DM", "DAT_P", "OE_N", "P_EN_P"} <= set(KEPT)


@pytest.mark.parametrize("keep", ["built", "kept"])
def test_repair_inserts_no_buffer_on_the_kept_block(keep):
    buffers, count = repair(keep)
    assert buffers == {}
    assert count > 0


# Without the kept nets, repair_design chains the kit's 1.2 V buffers into
# the bias nets and the 3.3 V inputs, which is the failure the rule prevents.
def test_repair_buffers_bias_and_inputs_without_the_rule():
    buffers, _ = repair("bare")
    touched = {net for nets in buffers.values() for net in nets}
    assert {"NBIAS1", "PBIAS1"} <= touched
    assert touched & {"DAT_P", "DAT_M", "OE_N"}


def test_missing_database_fails(tmp_path):
    with pytest.raises(AssertionError):
        repair("kept", odb=tmp_path / "none.odb")


def test_unknown_mode_fails():
    with pytest.raises(AssertionError):
        repair("nokit")
