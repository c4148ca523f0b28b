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
            route.terminal(net, 2.0 if net == "P" else 0.5, 2.0 if net == "P" else 0.8)
        route.terminal("N", 1.0, 0.8)
        route.terminal("P", 1.0, 2.0)
        assert route.route() == {"N": 1.0, "P": 1.5}


def test_shorter_stubs_win_among_clear_orders():
    route = channel([1.0, 1.5, 2.0])
    route.terminal("N", 0.5, 0.8)
    route.terminal("N", 2.0, 0.8)
    assert route.route() == {"N": 1.0}


def test_too_many_nets_fail():
    route = channel([1.0])
    for net, x in (("N", 0.5), ("N", 1.5), ("P", 3.0), ("P", 4.0)):
        route.terminal(net, x, 0.8)
    with pytest.raises(ChannelError, match="2 nets for 1 tracks"):
        route.route()


def test_no_clear_order_fails():
    # each net rises at the x where the other falls, so no order clears both
    route = channel()
    route.terminal("N", 1.0, 0.8)
    route.terminal("P", 1.0, 2.0)
    route.terminal("P", 3.0, 0.8)
    route.terminal("N", 3.0, 2.0)
    with pytest.raises(ChannelError, match="no track order"):
        route.route()


def test_close_vias_of_one_net_merge():
    route = channel([1.0])
    route.terminal("N", 1.0, 0.8)
    route.terminal("N", 1.2, 2.0)
    route.route()
    cell = route.builder.half
    vias = list(cell.shapes(route.builder.layer(layers.VIA1)).each())
    assert len(vias) == 1
    metal1 = db.Region(cell.shapes(route.builder.layer(layers.METAL1))).merged()
    assert metal1.count() == 1
