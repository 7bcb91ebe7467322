import pytest

from bulwark.spice import (BLOCKS, STAND_IN_DELAY, SimulationError, Setting, analog_deck, macro_body, macro_deck,
                           prefix_deck, stand_in_events)

CLEAR, START, STOP = 0.5e-9, 2.5e-9, 4.0e-9


def instances(text):
    return [line.split()[0].lower() for line in text.splitlines() if line.split() and line.split()[0].lower().startswith("x")]


def setting(tmp_path):
    return Setting({"SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "cells.spice", "SIGNOFF_DIR": str(tmp_path),
                    "SIGNOFF_VDD": "1.8", "SIGNOFF_CORNER": "tt"})


@pytest.mark.parametrize("block", BLOCKS)
def test_a_deck_through_a_block_is_a_prefix_of_the_macro(block):
    whole, part = macro_body().splitlines(), macro_body(through=block).splitlines()
    assert whole[:len(part)] == part
    kept = [words[-1].lower() for words in map(str.split, part) if words and words[0].lower().startswith("x")]
    assert kept[-1] == block and set(kept) == set(BLOCKS[:BLOCKS.index(block) + 1])


def test_the_bench_devices_of_a_prefix_deck_come_before_the_macros_or_after_it(tmp_path):
    whole, part = instances(macro_deck(setting(tmp_path), "t")), instances(analog_deck(setting(tmp_path), "t"))
    shared = [name for name in part if not name.startswith("xbench_")]
    assert whole[:len(shared)] == shared
    assert part[len(shared):] == [name for name in part if name.startswith("xbench_")]


def test_a_prefix_deck_loads_only_the_outputs_that_it_holds(tmp_path):
    deck = prefix_deck(setting(tmp_path), "t", "sampler")
    assert "cload_ph14 " in deck and "cload_ca0 " not in deck and "cload_done " not in deck
    assert "xbench_k2 " in deck and "xbench_u2 " not in deck


def test_a_deck_that_holds_the_control_takes_no_stand_in(tmp_path):
    with pytest.raises(SimulationError):
        prefix_deck(setting(tmp_path), "t", "control")


def test_an_unknown_block_is_refused():
    with pytest.raises(ValueError):
        macro_body(through="nokit")


def test_a_macro_out_of_creation_order_is_refused(tmp_path):
    swapped = tmp_path / "tdc.spice"
    swapped.write_text(".subckt tdc VDD VSS\nxring VDD VSS ring\nxs0 VDD VSS sampler\n.ends\n")
    with pytest.raises(SimulationError):
        macro_body(swapped)


def edges(levels):
    return [(round(time * 1e12), level) for time, level in levels]


def test_stand_ins_of_a_search_run():
    found = stand_in_events({"clr": [(0, 1), (CLEAR, 0)], "start": [(0, 0), (START, 1)]})
    delay = round(STAND_IN_DELAY * 1e12)
    # SCK high through the clear, then low; RST high until START
    assert edges(found["sckset"]) == [(0, 1), (500 + delay, 0), (2500 + delay, 0)]
    assert edges(found["startn"]) == [(0, 1), (500 + delay, 1), (2500 + delay, 0)]


def test_stop_raises_sck_only_after_start():
    early = stand_in_events({"clr": [(0, 1), (CLEAR, 0)], "stop": [(0, 0), (1e-9, 1), (1.5e-9, 0)],
                             "start": [(0, 0), (START, 1)]})
    assert not [level for time, level in early["sckset"] if time > CLEAR and level]
    late = stand_in_events({"clr": [(0, 1), (CLEAR, 0), (6e-9, 1)], "start": [(0, 0), (START, 1)],
                            "stop": [(0, 0), (STOP, 1), (5e-9, 0)]})
    delay = round(STOP * 1e12) + round(STAND_IN_DELAY * 1e12)
    # the stop latch holds SCK high after STOP falls, and the next clear resets both latches
    assert [edge for edge in edges(late["sckset"]) if edge[0] >= delay] == [(delay, 1), (5300, 1), (6300, 1)]
    assert edges(late["startn"])[-1] == (6300, 1)


def test_power_down_holds_sck_high_and_the_ring_in_reset():
    found = stand_in_events({"pd": [(0, 1)], "clr": [(0, 0)], "start": [(0, 0), (START, 1)]})
    assert {level for _, level in found["sckset"]} == {1}
    assert {level for _, level in found["startn"]} == {1}
