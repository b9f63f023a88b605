from pathlib import Path

import pytest

from hawserclock.lane_netlist import (
    NetlistError, driving_devices, instances, sampling_clocks, subckt_body, subckt_ports)

TRANSISTOR_DEMUX = """
.subckt demux d0 d1 clk
+ sclk q0 vdd vss
xbr rise sclk vdd vss sg13g2_buf_2
xa0p1 a0n1 d0 vdd vdd sg13_lv_pmos w=0.84u l=0.13u
xa0p2 a0x rise a0n1 vdd sg13_lv_pmos w=0.84u l=0.13u
xa0n3 a0x d0 vss vss sg13_lv_nmos w=0.42u l=0.13u
xa0n5 a0y a0x a0n2 vss sg13_lv_nmos w=0.84u l=0.13u
xa0n6 a0n2 rise vss vss sg13_lv_nmos w=0.84u l=0.13u
xq3p1 q3n1 d1 vdd vdd sg13_lv_pmos w=0.84u l=0.13u
xq3p2 q3x word q3n1 vdd sg13_lv_pmos w=0.84u l=0.13u  $ output rank
xq3n3 q3x d1 vss vss sg13_lv_nmos w=0.42u l=0.13u
.ends demux
"""

PASS_GATE_DEMUX = """
.subckt demux d0 d1 clk sclk vdd vss
xa0t1 d0 fall a0m vss sg13_lv_nmos w=0.42u l=0.13u
xa0t2 d0 rise a0m vdd sg13_lv_pmos w=0.42u l=0.13u
xa0i1 a0mb a0m vss vss sg13_lv_nmos w=0.42u l=0.13u
xa0t3 a0mb rise a0s vss sg13_lv_nmos w=0.42u l=0.13u
xa1t1 d1 rise a1m vss sg13_lv_nmos w=0.42u l=0.13u
xa1t2 d1 fall a1m vdd sg13_lv_pmos w=0.42u l=0.13u
.ends demux
"""

KIT_DEMUX = """
.subckt flop Q Q_N CLK D RESET_B VDD VSS
.ends flop
.subckt demux d0 d1 clk clkb q0 vdd vss
xf0 a0 a0n clkr d0 vdd vdd vss flop
xf1 a1 a1n clkf
+ d1 vdd vdd vss flop
xf2 a2 a2n clkf d0 vdd vdd vss flop
.ends demux
"""


def test_ports_and_instances():
    assert subckt_ports(TRANSISTOR_DEMUX, "demux") == ["d0", "d1", "clk", "sclk", "q0", "vdd", "vss"]
    body = subckt_body(KIT_DEMUX, "demux")
    assert list(instances(body))[1] == ("xf1", "flop", ["a1", "a1n", "clkf", "d1", "vdd", "vdd", "vss"])


def test_transistor_flops_sample_on_their_clocked_device():
    body = subckt_body(TRANSISTOR_DEMUX, "demux")
    assert sampling_clocks(TRANSISTOR_DEMUX, body, "d0") == {("rise", "rise")}
    assert sampling_clocks(TRANSISTOR_DEMUX, body, "d1") == {("word", "rise")}


def test_pass_gate_flops_sample_as_their_gate_turns_off():
    body = subckt_body(PASS_GATE_DEMUX, "demux")
    assert sampling_clocks(PASS_GATE_DEMUX, body, "d0") == {("fall", "fall"), ("rise", "rise")}
    assert sampling_clocks(PASS_GATE_DEMUX, body, "d1") == {("rise", "fall"), ("fall", "rise")}


def test_kit_flops_sample_on_their_clk_pin():
    body = subckt_body(KIT_DEMUX, "demux")
    assert sampling_clocks(KIT_DEMUX, body, "d0") == {("clkr", "rise"), ("clkf", "rise")}
    assert sampling_clocks(KIT_DEMUX, body, "d1") == {("clkf", "rise")}


def test_unknown_port_or_cell():
    body = subckt_body(KIT_DEMUX, "demux")
    assert sampling_clocks(KIT_DEMUX, body, "d2") == set()
    with pytest.raises(NetlistError):
        subckt_body(KIT_DEMUX, "nothing")
    with pytest.raises(NetlistError):
        subckt_ports("* empty\n", "demux")


def test_bias_legs_of_the_bit():
    text = (Path(__file__).resolve().parent.parent / "circuits" / "bias.spice").read_text()
    body = subckt_body(text, "bias")
    replica, preamp = driving_devices(body, ["replica", "preamp"])
    assert replica == ("xm4", "sg13_lv_pmos")
    assert preamp == ("xm5", "sg13_lv_pmos")
    assert driving_devices(body, ["preamp", "replica"]) == [preamp, replica]
    with pytest.raises(NetlistError):
        driving_devices(body, ["vdd"])
