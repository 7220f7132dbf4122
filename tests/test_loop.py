import cmath
import math
from pathlib import Path

import pytest

from azotick import loop

CASES = Path(__file__).parent / "cases"

NETLIST = """.subckt ota VDD VSS INP INN OUT IBIAS
xm1 OUT INP VSS VSS sg13_hv_nmos w=1u l=1u
.ends ota
.subckt ptat VDD VSS PBIAS PCASC
xamp VDD VSS na nb PBIAS nbias
+ ota
xm2 PBIAS PBIAS VDD VDD sg13_hv_pmos w=1u l=1u
.ends ptat
.subckt vref VDD VSS PBIAS PCASC VH VL
xamp VDD VSS nc nd ngate nbias2 ota
.ends vref
"""


def expected_margin():
    low, high = 1e3, 1e6
    gain = lambda frequency: 1e4 / ((1 + 1j * frequency / 10) * (1 + 1j * frequency / 1e5))
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if abs(gain(middle)) > 1 else (low, middle)
    return 180 + math.degrees(cmath.phase(gain(low))), low


def test_two_pole_margin():
    margin, unity = loop.phase_margin(*loop.read_ac(CASES / "two_pole_loop.txt"))
    expected, frequency = expected_margin()
    assert margin == pytest.approx(expected, abs=0.3)
    assert unity == pytest.approx(frequency, rel=0.02)
    assert 45 < margin < 60


def test_inverted_loop_is_refused():
    frequencies, gains = loop.read_ac(CASES / "two_pole_loop.txt")
    with pytest.raises(loop.LoopError, match="not negative feedback"):
        loop.phase_margin(frequencies, [-gain for gain in gains])


def test_break_moves_only_the_named_cell_amplifier_output():
    text, driven = loop.break_loop(NETLIST, "ptat")
    assert driven == "PBIAS"
    assert "xamp VDD VSS na nb loopbreak nbias ota" in text
    assert "vloopbreak loopload loopbreak dc 0 ac 1" in text
    assert "vloopload PBIAS loopload dc 0" in text
    assert "xamp VDD VSS nc nd ngate nbias2 ota" in text
    assert text.count("vloopbreak") == 1


def test_break_in_the_other_cell():
    text, driven = loop.break_loop(NETLIST, "vref")
    assert driven == "ngate"
    assert "vloopload ngate loopload dc 0" in text


def test_break_without_amplifier_fails():
    with pytest.raises(loop.LoopError, match="0 instances named xamp"):
        loop.break_loop(NETLIST, "ota")


def test_missing_and_garbled_loop_files_fail(tmp_path):
    with pytest.raises(loop.LoopError, match="no loop-gain file"):
        loop.read_ac(tmp_path / "loop.txt")
    (tmp_path / "loop.txt").write_text(" 1.0 2.0 1.0 0.5\n 10.0 oops\n")
    with pytest.raises(loop.LoopError, match="loop.txt:2"):
        loop.read_ac(tmp_path / "loop.txt")
