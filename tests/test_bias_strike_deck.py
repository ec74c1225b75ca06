import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import bias_strike_deck  # noqa: E402

SMALL = """.subckt bias iunit iamp vmid vdd vss
xn1 iamp iamp vss vss sg13_lv_nmos w=2u l=1u
xr1 na nq vss rppd w=0.5u l=53u
xq na nq vss vss npn13G2 selft=0
xqb nq nq vss vss npn13G2 selft=0
xp gate_only pb vdd vdd sg13_lv_pmos w=4u l=1u
xc vrf vss cap_cmim w=18u l=18u
.ends
"""


def test_committed_deck_is_the_generators():
    deck = bias_strike_deck.deck(bias_strike_deck.BIAS.read_text())
    assert bias_strike_deck.DECK.read_text() == deck


def test_every_junction_net_of_the_bias_is_struck_both_ways():
    _, nets = bias_strike_deck.junction_nets(bias_strike_deck.BIAS.read_text())
    struck = re.findall(r"^echo bias_strike_case \d+ (\S+) ([+-]0\.2) ", bias_strike_deck.DECK.read_text(), re.M)
    assert sorted(struck) == sorted((net, sign) for net in nets for sign in ("+0.2", "-0.2"))
    assert {"vrf", "vref", "vmid", "bg", "nq"} <= set(nets)


def test_junction_nets_take_drains_sources_and_bipolar_terminals_only():
    ports, nets = bias_strike_deck.junction_nets(SMALL)
    assert ports == ["iunit", "iamp", "vmid", "vdd", "vss"]
    # the pmos's gate pb and the capacitor's vrf touch no junction; its drain gate_only does
    assert nets == ["iamp", "na", "nq", "gate_only"]
    assert len(set(nets)) == len(nets)


def test_ports_are_struck_at_the_copy_and_inner_nets_through_it():
    deck = bias_strike_deck.deck(SMALL)
    assert "istrike_1_iamp_p 0 iamp1 pwl(" in deck
    assert "istrike_1_na_m xbias1.na 0 pwl(" in deck
    assert "istrike_2_gate_only_p 0 xbias2.gate_only pwl(" in deck
    assert "echo bias_strike_case 1 nq -0.2 5.4000e-05" in deck


def test_a_file_without_the_bias_fails():
    with pytest.raises(ValueError):
        bias_strike_deck.junction_nets(".subckt other a b\nxn1 a a b b sg13_lv_nmos w=1u l=1u\n.ends\n")
    with pytest.raises(ValueError):
        bias_strike_deck.junction_nets("")
