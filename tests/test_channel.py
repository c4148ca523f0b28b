import klayout.db as db
import pytest

from xorkit import layers
from xorkit.channel import Channel, ChannelError
from xorkit.layout import CellBuilder

TRACKS = [1.0, 1.5]


def channel(tracks=TRACKS):
    return Channel(CellBuilder("xk_channel_test"), tracks)


def test_facing_stubs_put_the_lower_net_on_the_lower_track():
    # N rises from 0.8 and P falls from 2.0 at the same x, so N must take the lower track
    for order in (("N", "P"), ("P", "N")):
        route = channel()
        for net in order:
            route.terminal(net, 2.0 if net == "P" else 0.5, 2.0 if net == "P" else 0.8, -1 if net == "P" else 1)
        route.terminal("N", 1.0, 0.8, 1)
        route.terminal("P", 1.0, 2.0, -1)
        assert route.route() == {"N": 1.0, "P": 1.5}


def test_shorter_stubs_win_among_clear_orders():
    route = channel([1.0, 1.5, 2.0])
    route.terminal("N", 0.5, 0.8, 1)
    route.terminal("N", 2.0, 0.8, 1)
    assert route.route() == {"N": 1.0}


def test_too_many_nets_fail():
    route = channel([1.0])
    for net, x in (("N", 0.5), ("N", 1.5), ("P", 3.0), ("P", 4.0)):
        route.terminal(net, x, 0.8, 1)
    with pytest.raises(ChannelError, match="2 nets for 1 tracks"):
        route.route()


def test_no_clear_order_fails():
    # each net rises at the x where the other falls, so no order clears both
    route = channel()
    route.terminal("N", 1.0, 0.8, 1)
    route.terminal("P", 1.0, 2.0, -1)
    route.terminal("P", 3.0, 0.8, 1)
    route.terminal("N", 3.0, 2.0, -1)
    with pytest.raises(ChannelError, match="no track order"):
        route.route()


def test_close_vias_of_one_net_merge():
    route = channel([1.0])
    route.terminal("N", 1.0, 0.8, 1)
    route.terminal("N", 1.2, 2.0, -1)
    route.route()
    cell = route.builder.half
    vias = list(cell.shapes(route.builder.layer(layers.VIA1)).each())
    assert len(vias) == 1
    metal1 = db.Region(cell.shapes(route.builder.layer(layers.METAL1))).merged()
    assert metal1.count() == 1


def test_a_stub_never_turns_back_through_its_terminal():
    # a falling terminal at 1.6 can take 1.0 but not 1.5, which is within a via pad of it
    route = channel()
    route.terminal("P", 1.0, 1.6, -1)
    route.terminal("P", 2.0, 1.6, -1)
    assert route.route() == {"P": 1.0}
    route = channel([1.5])
    route.terminal("P", 1.0, 1.6, -1)
    route.terminal("P", 2.0, 1.6, -1)
    with pytest.raises(ChannelError, match="the way they face"):
        route.route()


def test_tracks_keep_clear_of_straps():
    # Q's strap rises from a via at (1.5, 2.0), its bottom at 1.855; Q's track runs under it,
    # so Q cannot take 1.65 (top 1.75) and must take 1.2, though P on 1.2 would be shorter
    for tracks in ([1.2, 1.65], [1.65, 1.2]):
        route = channel(tracks)
        route.terminal("P", 0.5, 0.8, 1)
        route.terminal("P", 1.0, 0.8, 1)
        route.terminal("Q", 3.0, 0.8, 1)
        route.escape("Q", 1.5, 2.0)
        assert route.route() == {"P": 1.65, "Q": 1.2}


def test_tracks_closer_than_the_metal2_pitch_fail():
    with pytest.raises(ChannelError, match="closer than the Metal2 pitch"):
        channel([1.0, 1.415])
    assert channel([1.0, 1.42]).tracks == [1.0, 1.42]


def test_a_short_track_is_lengthened_to_the_metal2_area():
    # vias 0.42 apart give 0.71 um of track, under Mn.d (0.144 um2 at 0.20 um)
    route = channel([1.0])
    route.terminal("N", 1.0, 0.8, 1)
    route.terminal("N", 1.42, 0.8, 1)
    route.route()
    cell = route.builder.half
    tracks = list(cell.shapes(route.builder.layer((10, 0))).each())
    assert len(tracks) == 1
    box = tracks[0].dbbox()
    assert box.width() * box.height() >= 0.144 - 1e-9
    assert box.width() == pytest.approx(0.72)


def test_a_track_keeps_clear_of_its_own_strap():
    # P's own strap rises from a via at 2.0 (bottom 1.855); a track at 1.65 ends 0.105 below it
    route = channel([1.2, 1.65])
    route.terminal("P", 0.5, 0.8, 1)
    route.terminal("P", 2.5, 0.8, 1)
    route.escape("P", 1.5, 2.0)
    assert route.route() == {"P": 1.2}
    route = channel([1.65])
    route.terminal("P", 0.5, 0.8, 1)
    route.escape("P", 1.5, 2.0)
    with pytest.raises(ChannelError, match="clear of the straps"):
        route.route()
