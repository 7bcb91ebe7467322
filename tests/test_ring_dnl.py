import numpy
import pytest

from bulwark.benches import ring_dnl
from bulwark.spice import SimulationError

VDD = 1.8
START = 2e-9
SLEW = 300e-12
STEP = 2e-12


def ring(time, stage, late=None):
    """An ideal ring started at START: transition j moves node j mod 15 at START + j stages, and
    late = (node, delay) moves every edge of that node."""
    levels = [0, 0] + [(k + 1) % 2 for k in range(2, 15)]
    nodes = [numpy.full_like(time, VDD * level) for level in levels]
    for j in range(1, int((time[-1] - START) / stage) + 2):
        k = j % 15
        at = START + j * stage
        if late and k == late[0]:
            at += late[1]
        ramp = numpy.clip((time - at) / (SLEW / 0.8) + 0.5, 0, 1)
        moving = VDD * (ramp if levels[k] == 0 else 1 - ramp)
        levels[k] ^= 1
        nodes[k] = numpy.where(time < at - SLEW, nodes[k], moving)
    run = VDD * numpy.clip((time - START) / 100e-12, 0, 1)
    return [run] + nodes


def write(path, time, vectors):
    """The columns that ngspice's wrdata writes: time and value for every vector."""
    numpy.savetxt(path, numpy.column_stack([column for vector in vectors for column in (time, vector)]))
    return path


@pytest.fixture
def waves(tmp_path):
    def make(stop=32e-9, stage=125e-12, late=None):
        time = numpy.arange(0, stop, STEP)
        return write(tmp_path / ring_dnl.WAVES, time, ring(time, stage, late))
    return make


@pytest.mark.parametrize("stage", [125e-12, 150e-12])
def test_an_even_ring_has_no_dnl(waves, stage):
    found = ring_dnl.figures(waves(stage=stage), VDD)
    assert found["dnl_lsb"] == pytest.approx(0, abs=0.01)
    assert found["lsb_ps"] == pytest.approx(stage * 1e12, abs=0.1)


def test_a_late_node_moves_both_of_its_crossings_by_half(waves):
    # node 7 late by 0.4 LSB: crossings (6, 7) and (7, 8) move 0.2 LSB each
    found = ring_dnl.figures(waves(late=(7, 50e-12)), VDD)
    assert found["dnl_lsb"] == pytest.approx(0.2, abs=0.01)
    assert found["lsb_ps"] == pytest.approx(125, abs=0.1)


def test_an_early_node_gives_the_same_figure(waves):
    found = ring_dnl.figures(waves(late=(3, -50e-12)), VDD)
    assert found["dnl_lsb"] == pytest.approx(0.2, abs=0.01)


def test_a_run_too_short_after_20_ns_is_refused(waves):
    # 4 ns of running after the first 20 ns, which would be enough without that rule
    with pytest.raises(SimulationError, match="31 needed"):
        ring_dnl.figures(waves(stop=24e-9), VDD)


def test_missing_waves_are_refused(tmp_path):
    with pytest.raises(SimulationError, match="not written"):
        ring_dnl.figures(tmp_path / ring_dnl.WAVES, VDD)


def test_garbled_waves_are_refused(tmp_path):
    path = tmp_path / ring_dnl.WAVES
    path.write_text("0 0.1 0 0.2\n1e-12 volts 1e-12 0.3\n")
    with pytest.raises(SimulationError, match="garbled"):
        ring_dnl.figures(path, VDD)


def test_waves_without_every_node_are_refused(tmp_path):
    time = numpy.arange(0, 32e-9, STEP)
    path = write(tmp_path / ring_dnl.WAVES, time, ring(time, 125e-12)[:-1])
    with pytest.raises(SimulationError, match="15 nodes expected"):
        ring_dnl.figures(path, VDD)


def test_a_run_that_never_starts_is_refused(tmp_path):
    time = numpy.arange(0, 32e-9, STEP)
    vectors = ring(time, 125e-12)
    vectors[0] = numpy.zeros_like(time)
    with pytest.raises(SimulationError, match="RUN rose 0 times"):
        ring_dnl.figures(write(tmp_path / ring_dnl.WAVES, time, vectors), VDD)


def test_the_post_script_prints_figures_by_name(waves, capsys):
    path = waves(late=(7, 50e-12))
    assert ring_dnl.main({"SIGNOFF_DIR": str(path.parent), "SIGNOFF_VDD": str(VDD)}) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["dnl_lsb"]) == pytest.approx(0.2, abs=0.01)
    assert float(printed["lsb_ps"]) == pytest.approx(125, abs=0.1)


def test_the_post_script_fails_without_signoff_or_waves(tmp_path, capsys):
    assert ring_dnl.main({}) == 2
    assert ring_dnl.main({"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": str(VDD)}) == 1
    assert "not written" in capsys.readouterr().err



def test_report_prints_figures_and_refuses_a_nan(capsys):
    from bulwark.benches import report
    assert report({"dnl_lsb": 0.25, "lsb_ps": 125.0}, "ring_dnl") == 0
    assert capsys.readouterr().out == "dnl_lsb = 0.25\nlsb_ps = 125\n"
    assert report({"dnl_lsb": float("nan")}, "ring_dnl") == 1
    assert "ring_dnl: dnl_lsb is not a number" in capsys.readouterr().err
