import pytest

from measure import def_wire

# UNITS 1000: a DEF unit is a nanometre. Known lengths: words 8 + 2 um, broadcasts 3 + 20 um (a buffer between),
# chains 40 um, clocks 6 + 50 um (a CTS buffer between) + 4 um (a CTS load), other 7 um, a tie 0 um.
DEF = """VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN slice_top ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 720000 36720 ) ;
COMPONENTS 8 ;
    - lanes\\[0\\].lane pin_lane + FIXED ( 0 0 ) N ;
    - lanes\\[1\\].lane pin_lane + FIXED ( 40000 0 ) N ;
    - _101_ AND2x2_ASAP7_75t_L + PLACED ( 5000 20000 ) FS ;
    - rebuffer7 BUFx2_ASAP7_75t_L + SOURCE TIMING + PLACED ( 6000 20000 ) FS ;
    - clkbuf_0_ck BUFx4_ASAP7_75t_L + SOURCE TIMING + PLACED ( 7000 20000 ) N ;
    - clkload3 INVx1_ASAP7_75t_L + SOURCE TIMING + PLACED ( 8000 20000 ) N ;
    - _102_ TIELOx1_ASAP7_75t_L + PLACED ( 9000 20000 ) N ;
    - PHY_EDGE_ROW_0_Left_1 TAPCELL_ASAP7_75t_L + SOURCE DIST + FIXED ( 0 2160 ) FS ;
END COMPONENTS
PINS 2 ;
    - tx_data[3] + NET tx_data[3] + DIRECTION INPUT + USE SIGNAL
      + PORT
        + LAYER M5 ( -12 0 ) ( 12 96 )
        + PLACED ( 5000 36720 ) S ;
    - ck + NET ck + DIRECTION INPUT + USE SIGNAL
      + PORT
        + LAYER M5 ( -12 0 ) ( 12 96 )
        + PLACED ( 7000 36720 ) S ;
END PINS
SPECIALNETS 1 ;
    - VDD ( * VDD ) + USE POWER
      + ROUTED M1 72 + SHAPE FOLLOWPIN ( 0 2160 ) ( 720000 2160 ) ;
END SPECIALNETS
NETS 9 ;
    - tx_data[3] ( PIN tx_data[3] ) ( lanes\\[0\\].lane data[3] ) + USE SIGNAL
      + ROUTED M2 ( 1000 2000 ) ( * 7000 ) V2_0
      NEW M3 ( 1000 7000 ) ( 4000 * ) ;
    - lanes\\[1\\].aligned ( lanes\\[1\\].lane aligned_word[15] ) ( _101_ B ) + USE SIGNAL
      + ROUTED M4 ( 10000 10000 0 ) ( 12000 * 0 ) MASK 1 ( * 10000 0 )
      NEW M4 ( 12000 10000 ) RECT ( -36 -18 36 18 ) ;
    - _003_ ( _101_ Y ) ( rebuffer7 A ) + USE SIGNAL
      + ROUTED M2 ( 5000 20000 ) ( * 23000 ) ;
    - net7 ( rebuffer7 Y ) ( lanes\\[0\\].lane phase[1] ) ( lanes\\[1\\].lane phase[1] ) + USE SIGNAL
      + ROUTED M3 ( 6000 20000 ) ( 26000 * ) V3_0 ;
    - settled\\[0\\] ( lanes\\[0\\].lane settled_out ) ( lanes\\[1\\].lane settled_in ) + USE SIGNAL
      + ROUTED M4 ( 0 5000 ) ( 40000 5000 ) ;
    - ck ( PIN ck ) ( clkbuf_0_ck A ) + USE CLOCK
      + ROUTED M5 ( 7000 36720 ) ( * 30720 ) ;
    - clknet_0_ck ( clkbuf_0_ck Y ) ( clkload3 A ) ( lanes\\[0\\].lane ck ) ( lanes\\[1\\].lane ck ) + USE CLOCK
      + ROUTED M3 ( 7000 20000 ) ( 57000 * )
      NEW M2 ( 8000 20000 ) ( * 24000 ) ;
    - rst_n ( lanes\\[0\\].lane rst_core_n ) ( _101_ A ) + USE SIGNAL
      + ROUTED M2 ( 3000 1000 ) ( * 8000 ) ;
    - zero ( _102_ L ) ( lanes\\[1\\].lane gear_load ) + USE SIGNAL ;
END NETS
END DESIGN
"""


def test_a_two_segment_net_and_its_length():
    scale, components, nets = def_wire.read_def(DEF)
    assert scale == 1000
    assert components["lanes\\[0\\].lane"] == "pin_lane"
    ports, pins, length = nets["tx_data[3]"]
    assert ports == ["tx_data[3]"] and pins == [("lanes\\[0\\].lane", "data[3]")]
    # 5 um up, 3 um across; the via adds nothing
    assert length == 8000
    # the extensions and the patch add nothing either
    assert nets["lanes\\[1\\].aligned"][2] == 2000
    assert nets["zero"][2] == 0
    assert "VDD" not in nets


def test_kinds_and_the_whole_length():
    lengths, total = def_wire.wire_by_kind(DEF)
    assert lengths["words"] == pytest.approx(10.0)
    # both halves of the buffered broadcast
    assert lengths["broadcasts"] == pytest.approx(23.0)
    assert lengths["chains"] == pytest.approx(40.0)
    # the port's net before the CTS buffer, the tree's net after it, with its dummy load
    assert lengths["clocks"] == pytest.approx(60.0)
    assert lengths["other"] == pytest.approx(7.0)
    assert total == pytest.approx(140.0)
    assert sum(lengths.values()) == pytest.approx(total)


def test_the_def_scale_sets_the_micron():
    lengths, total = def_wire.wire_by_kind(DEF.replace("MICRONS 1000", "MICRONS 4000"))
    assert total == pytest.approx(35.0) and lengths["chains"] == pytest.approx(10.0)


def test_a_net_of_no_kind_is_other():
    scale, components, nets = def_wire.read_def(DEF)
    assert def_wire.net_kind(*nets["rst_n"][:2], components) == "other"
    assert def_wire.net_kind(*nets["zero"][:2], components) == "other"
    assert def_wire.net_kind(*nets["settled\\[0\\]"][:2], components) == "chains"
    assert def_wire.net_kind(*nets["ck"][:2], components) == "clocks"


# one buffer between a words net and a broadcast net: the group is words whichever net the DEF lists first
TWO_KINDS = """UNITS DISTANCE MICRONS 1000 ;
COMPONENTS 3 ;
    - lane_a pin_lane + FIXED ( 0 0 ) N ;
    - lane_b pin_lane + FIXED ( 40000 0 ) N ;
    - split BUFx2_ASAP7_75t_L + PLACED ( 5000 20000 ) N ;
END COMPONENTS
NETS 2 ;
{first}
{second}
END NETS
"""
WORD_NET = """    - word ( lane_a aligned_word[2] ) ( split A ) + USE SIGNAL
      + ROUTED M2 ( 0 0 ) ( * 3000 ) ;"""
BROADCAST_NET = """    - broadcast ( split Y ) ( lane_b master[4] ) + USE SIGNAL
      + ROUTED M3 ( 0 0 ) ( 5000 * ) ;"""


@pytest.mark.parametrize("first, second", [(WORD_NET, BROADCAST_NET), (BROADCAST_NET, WORD_NET)])
def test_a_group_of_two_kinds_takes_the_first_in_either_order(first, second):
    lengths, total = def_wire.wire_by_kind(TWO_KINDS.format(first=first, second=second))
    assert lengths["words"] == pytest.approx(8.0) and lengths["broadcasts"] == 0.0
    assert total == pytest.approx(8.0)


@pytest.mark.parametrize("pins", ["( lane_a check_pin[1] ) ( lane_b check_in[3] )",
                                  "( lane_b check_in[3] ) ( lane_a check_pin[1] )"])
def test_a_net_of_two_kinds_takes_the_first_in_either_order(pins):
    text = TWO_KINDS.format(first=f"    - both {pins} + USE SIGNAL + ROUTED M2 ( 0 0 ) ( * 3000 ) ;",
                            second=BROADCAST_NET.replace("split Y", "split A"))
    lengths, _ = def_wire.wire_by_kind(text)
    assert lengths["broadcasts"] == pytest.approx(8.0) and lengths["chains"] == 0.0


def test_a_buffer_without_its_output_joins_nothing():
    # a CTS-style load: only A connected; the broadcast stays apart from the words
    text = TWO_KINDS.format(first=WORD_NET, second=BROADCAST_NET.replace("split Y", "split B"))
    lengths, _ = def_wire.wire_by_kind(text)
    assert lengths["words"] == pytest.approx(3.0) and lengths["broadcasts"] == pytest.approx(5.0)


@pytest.mark.parametrize("old, new, message", [
    ("NETS 9 ;", "NETWORK 9 ;", "NETS section"),
    ("END NETS", "END NETWORK", "NETS section"),
    ("COMPONENTS 8 ;", "COMPONENT 8 ;", "COMPONENTS section"),
    ("NETS 9 ;", "NETS 10 ;", "declares 10"),
    ("COMPONENTS 8 ;", "COMPONENTS 7 ;", "declares 7"),
    ("UNITS DISTANCE MICRONS 1000 ;", "", "UNITS"),
    ("( * 7000 ) V2_0", "( * 7x00 ) V2_0", "garbled point"),
    ("( * 7000 ) V2_0", "( * ) V2_0", "garbled point"),
    ("( * 7000 ) V2_0", "( * 7000 V2_0", "garbled point"),
    ("( 1000 2000 ) ( * 7000 )", "( * 2000 ) ( * 7000 )", "first point"),
    ("( 1000 2000 ) ( * 7000 )", "( 1000 2000 ) ( 3000 7000 )", "not along an axis"),
    ("+ ROUTED M2 ( 1000 2000 )", "+ ROUTED ( 1000 2000 )", "without a layer"),
    ("NEW M3 ( 1000 7000 ) ( 4000 * ) ;", "NEW M3 ( 1000 7000 ) ( 4000 * ) )\n ;", "garbled wiring"),
    ("NEW M3 ( 1000 7000 )", "NEW M3 V3_0 ( 1000 7000 )", "before any point"),
    ("RECT ( -36 -18 36 18 )", "RECT ( -36 -18 36 )", "garbled RECT"),
    ("MASK 1 ( * 10000 0 )", "MASK ( * 10000 0 )", "garbled MASK"),
    ("( rebuffer7 A )", "( rebuffer8 A )", "unknown component rebuffer8"),
    ("( _102_ L )", "( _102_ )", "garbled connection"),
    ("+ USE SIGNAL ;\nEND NETS", "+ SUBNET s1 ;\nEND NETS", "unread option SUBNET"),
    ("settled_in ) + USE", "settled_in ) USE", "unread option"),
    ("- zero ( _102_ L )", "zero ( _102_ L )", "unread NETS entry"),
])
def test_missing_or_garbled_def_fails(old, new, message):
    assert old in DEF
    with pytest.raises(def_wire.DefError, match=message.replace("(", r"\(")):
        def_wire.wire_by_kind(DEF.replace(old, new, 1))


def test_a_def_without_nets_fails():
    with pytest.raises(def_wire.DefError, match="no net"):
        def_wire.wire_by_kind("UNITS DISTANCE MICRONS 1000 ;\nCOMPONENTS 0 ;\nEND COMPONENTS\nNETS 0 ;\nEND NETS\n")


def test_the_command_prints_each_kind(tmp_path, capsys):
    path = tmp_path / "6_final.def"
    path.write_text(DEF)
    def_wire.main(["def_wire", str(path)])
    out = capsys.readouterr().out
    assert "broadcasts = 0.023 mm" in out and "total = 0.140 mm" in out
    with pytest.raises(SystemExit, match="def wire"):
        def_wire.main(["def_wire", str(tmp_path / "missing.def")])


def test_the_encoders_data_nets_are_inversion_but_their_clock_is_not():
    components = {"coding\\[1\\].encoder.pins\\[3\\]$_DFF_PN0_": "DFFASRHQNx1_ASAP7_75t_L",
                  "coding\\[1\\]._77_": "XOR2xp5_ASAP7_75t_L", "clkbuf_3_ck": "BUFx4_ASAP7_75t_L",
                  "_9_": "AND2x2_ASAP7_75t_L"}
    flop = "coding\\[1\\].encoder.pins\\[3\\]$_DFF_PN0_"
    assert def_wire.net_kind([], [("coding\\[1\\]._77_", "Y"), (flop, "D")], components) == "inversion"
    assert def_wire.net_kind([], [("clkbuf_3_ck", "Y"), (flop, "CLK")], components) == "clocks"
    assert def_wire.net_kind([], [("_9_", "Y"), (flop, "RESETN")], components) == "other"
    # a word port on the encoder's input stays a word
    assert def_wire.net_kind(["tx_data[131]"], [("coding\\[1\\]._77_", "A")], components) == "words"
