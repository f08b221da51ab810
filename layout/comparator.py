#!/usr/bin/env python3
"""Draws the calibration comparator of hutch-vreg: two resistor-loaded preamps, the StrongARM, its inverters and SR latch."""

import math
import sys

import gdstk

from common import (CONT, GATPOLY, METAL1, METAL2, METAL3, METAL4, NWELL, VIA3, check_stubs, geometry, label, main,
                    metal3_track, rectangle, row, shapes, via1, via2)

TRACK_PITCH = 0.7
HEAD = 0.85
TAP_GAP = 0.6
SEGMENT_PITCH = 1.9
# each latch half, from the axis to the end of the ntap
HALF = 10.6
# tracks of the two latch halves stop this far from the axis, where their nets cross over
CROSS = 0.3

FINGERS = {
    "comparator_input": ("nmos", "10u", "2u"),
    "comparator_second": ("nmos", "5u", "2u"),
    "comparator_tail": ("nmos", "1u", "2u"),
    "comparator_switch": ("nmos", "2u", "0.13u"),
    "comparator_latch_input": ("nmos", "4u", "0.5u"),
    "comparator_latch_n": ("nmos", "1u", "0.13u"),
    "comparator_inverter_n": ("nmos", "0.5u", "0.13u"),
    "comparator_latch_p": ("pmos", "1u", "0.13u"),
    "comparator_cross_p": ("pmos", "2u", "0.13u"),
}

# load segments of 60 um, two resistors interleaved in each array
FIRST_LOADS = "ABBA" * 3
SECOND_LOADS = "ABBA" * 4

PAIR_TRACKS = ["inp", "inn", "mid_a", "mid_b", "pre_a", "pre_b", "vin", "vss"]
TAIL_TRACKS = ["nbias", "en", "tail", "common"]
LATCH_TRACKS = ["foot", "en", "pre", "side", "latch", "other_latch", "inverted", "output", "other_output", "mid", "clk"]


def via3(cell, x, y):
    rectangle(cell, VIA3, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    rectangle(cell, METAL3, x - 0.145, y - 0.15, x + 0.145, y + 0.15)
    rectangle(cell, METAL4, x - 0.15, y - 0.15, x + 0.15, y + 0.15)


def jog(cell, x, y_track, y_rail):
    """A Metal3 track down to a Metal1 rail on a Metal2 column."""
    via2(cell, x, y_track)
    rectangle(cell, METAL2, x - 0.15, min(y_track, y_rail) - 0.15, x + 0.15, max(y_track, y_rail) + 0.15)
    via1(cell, x, y_rail)


def tracks_over(cell, stubs, tracks, reach=None):
    """Metal3 tracks from the first stub of each net to its last, or further where reach says."""
    reach = reach or {}
    for net, y in tracks.items():
        xs = [x for x, name, *_ in stubs if name == net] + list(reach.get(net, []))
        if xs:
            metal3_track(cell, y, min(xs) - 0.15, max(xs) + 0.15)


def pair_row(cell, unit, x, y, rail, tracks, gates, drains, common):
    """Two-finger units in abba, a dummy at each end on the common node."""
    fingers, strips = [common], [common, common]
    for half in "abba":
        fingers += [gates[half]] * 2
        strips += [drains[half], common]
    fingers.append(common)
    strips.append(common)
    return row(cell, unit, x, y, 1, fingers, strips, {common: rail}, tracks)


def tail_row(cell, unit, x, y, rail, tracks, units, tail):
    fingers = ["vss"] + ["nbias"] * units + ["vss"]
    strips = ["vss", "vss"] + [tail, "vss"] * (units // 2) + ["vss"]
    return row(cell, unit, x, y, 1, fingers, strips, {"vss": rail}, tracks)


def load_array(cell, unit, x0, y0, pattern, ends, tracks):
    """Series segments of two resistors with a dummy at each end, and both ends of each resistor at the bottom.

    Neighbours in a resistor join on Metal1, others on Metal2 over the pair between them.
    """
    bottom, top = shapes(unit, METAL1)
    levels = [y0 + (top[0][1] + top[1][1]) / 2, y0 + (bottom[0][1] + bottom[1][1]) / 2]
    slots = "D" + pattern + "D"
    stubs = []

    def center(place):
        return x0 + place * SEGMENT_PITCH + (bottom[0][0] + bottom[1][0]) / 2

    def terminal(place, net):
        x = center(place)
        via1(cell, x, levels[1])
        rectangle(cell, METAL2, x - 0.1, tracks[net] - 0.145, x + 0.1, levels[1])
        via2(cell, x, tracks[net])
        stubs.append((x, net, tracks[net], levels[1]))

    for place in range(len(slots)):
        cell.add(gdstk.Reference(unit, (x0 + place * SEGMENT_PITCH, y0)))

    for kind, (first, last) in ends.items():
        places = [place for place, slot in enumerate(slots) if slot == kind]
        for index, (one, two) in enumerate(zip(places, places[1:])):
            y = levels[index % 2]
            if two - one == 1:
                rectangle(cell, METAL1, center(one), y - 0.15, center(two), y + 0.15)
            else:
                via1(cell, center(one), y)
                via1(cell, center(two), y)
                rectangle(cell, METAL2, center(one) - 0.2, y - 0.15, center(two) + 0.2, y + 0.15)
        terminal(places[0], first)
        terminal(places[-1], last)

    # dummies, both ends on vss
    for place in (0, len(slots) - 1):
        for y in levels:
            via1(cell, center(place), y)
        rectangle(cell, METAL2, center(place) - 0.15, levels[1], center(place) + 0.15, levels[0])
        terminal(place, "vss")
    return stubs


def foot_stack(cell, unit, x, y, tracks):
    """The clocked foot switch outside the enable switch, two fingers each, mirrored about x.

    Its strips are foot, foot_en, vss, foot_en and foot, and the two enable gates share one contact on the axis.
    """
    width = unit["width"]
    stubs = []
    for finger in range(4):
        cell.add(gdstk.Reference(unit["cell"], (x - 1.17 + finger * unit["pitch"], y)))

    # vss strip down to the rail
    rectangle(cell, METAL1, x - 0.08, 0, x + 0.08, y + 0.1)

    # foot_en strips joined on metal2
    for side in (-1, 1):
        via1(cell, x + side * 0.51, y + width / 2)
    rectangle(cell, METAL2, x - 0.61, y + width / 2 - 0.145, x + 0.61, y + width / 2 + 0.145)

    # foot strips out to their columns
    for side in (-1, 1):
        strip = x + side * 1.02
        via1(cell, strip, y + width / 2)
        rectangle(cell, METAL2, strip, y + width / 2 - 0.145, x + side * 1.75, y + width / 2 + 0.145)
        rectangle(cell, METAL2, x + side * 1.6 - 0.15, y + width / 2 - 0.145, x + side * 1.6 + 0.15, tracks["foot"])
        via2(cell, x + side * 1.6, tracks["foot"])
        stubs.append((x + side * 1.6, "foot", y, tracks["foot"]))

    # gate heads
    for finger in range(4):
        center = x - 0.765 + finger * 0.51
        rectangle(cell, GATPOLY, center - 0.065, y + width, center + 0.065, y + width + 0.48)
    rectangle(cell, GATPOLY, x - 0.32, y + width + 0.18, x + 0.32, y + width + 0.48)
    for center, net in ((x - 0.765, "clk"), (x, "en"), (x + 0.765, "clk")):
        rectangle(cell, GATPOLY, center - 0.15, y + width + 0.18, center + 0.15, y + width + 0.48)
        rectangle(cell, CONT, center - 0.08, y + width + 0.25, center + 0.08, y + width + 0.41)
        rectangle(cell, METAL1, center - 0.18, y + width + 0.185, center + 0.18, y + width + 0.475)
        via1(cell, center, y + width + 0.33)
        rectangle(cell, METAL2, center - 0.1, y + width + 0.185, center + 0.1, tracks[net] + 0.145)
        via2(cell, center, tracks[net])
        stubs.append((center, net, y + width, tracks[net]))
    return stubs


def latch_half(unit, tracks, base, rail, top_rail):
    """One side of the StrongARM with its inverter and its NOR of the SR latch, drawn right of the axis at x = 0.

    Nets are named for this side, so latch, inverted and output are its own and other_latch and other_output
    the far side's.
    """
    cell = gdstk.Cell("comparator_latch_half")
    stubs = []

    # nmos facing up, the input device, the cross-coupled device, the inverter and the nor pair
    # the odd x positions put stubs of one net that meet on a track in one line, since two vias
    # of one net less than 0.41 um apart break the via2 and metal2 spacing rules
    stubs += row(cell, unit["comparator_latch_input"], 2.1, base, 1, ["pre"], ["foot", "side"], {}, tracks)
    stubs += row(cell, unit["comparator_latch_n"], 4.3, base, 1, ["other_latch"], ["side", "latch"], {}, tracks)
    stubs += row(cell, unit["comparator_inverter_n"], 5.4, base, 1, ["latch"], ["vss", "inverted"], {"vss": rail},
                 tracks)
    stubs += row(cell, unit["comparator_latch_n"], 6.8, base, 1, ["inverted"], ["output", "vss"], {"vss": rail},
                 tracks)
    stubs += row(cell, unit["comparator_latch_n"], 7.9, base, 1, ["other_output"], ["vss", "output"], {"vss": rail},
                 tracks)

    # pmos facing down, the reset switches, the cross-coupled device, the inverter and the nor stack
    down = {"vin": top_rail}
    pmos_y = top_rail - TAP_GAP - 0.5
    stubs += row(cell, unit["comparator_latch_p"], 1.065, pmos_y, -1, ["clk", "clk"], ["side", "vin", "latch"], down,
                 tracks)
    stubs += row(cell, unit["comparator_cross_p"], 3.3, pmos_y, -1, ["other_latch"], ["latch", "vin"], down, tracks)
    stubs += row(cell, unit["comparator_latch_p"], 4.78, pmos_y, -1, ["latch"], ["inverted", "vin"], down, tracks)
    stubs += row(cell, unit["comparator_latch_p"], 6.26, pmos_y, -1, ["other_output"], ["output", "mid"], down, tracks)
    stubs += row(cell, unit["comparator_latch_p"], 7.74, pmos_y, -1, ["inverted"], ["mid", "vin"], down, tracks)

    # foot and clk run on into the mirrored half
    reach = {net: [CROSS] for net in ("latch", "other_latch", "output", "other_output")}
    reach.update({"foot": [-0.2], "clk": [-0.2]})
    tracks_over(cell, stubs, {net: y for net, y in tracks.items() if net != "pre"}, reach)
    return cell, stubs


def draw(kit):
    cells = kit.devices({name: (pcell, {"w": w, "l": l, "ng": 1}) for name, (pcell, w, l) in FINGERS.items()}
                        | {"comparator_load": ("rppd", {"w": "1u", "l": "60u", "b": 0})})
    unit = {name: geometry(cell) for name, cell in cells.items() if name in FINGERS}
    top = gdstk.Cell("comparator")
    stubs = []

    # floorplan, the vss tap row at y = 0
    first_x = 2.0
    pair_length = 10 * unit["comparator_input"]["pitch"] + 0.3
    second_x = first_x + pair_length + 2.5
    latch_left = second_x + pair_length + 2.0
    axis = latch_left + HALF
    latch_right = axis + HALF
    right = latch_right + 1.6

    tail_y = 0.5 + TAP_GAP
    tail_tracks = {net: tail_y + 2.0 + HEAD + index * TRACK_PITCH for index, net in enumerate(TAIL_TRACKS)}
    common_rail = tail_tracks["common"] + 0.55
    pair_y = common_rail + 0.25 + TAP_GAP
    pair_tracks = {net: pair_y + 10.0 + HEAD + index * TRACK_PITCH for index, net in enumerate(PAIR_TRACKS)}
    load_y = pair_tracks["vss"] + 1.2

    # tails with their enable switches, and the pairs above them on the common rails
    for x, units, tail, common, gates, drains, device in (
            (first_x, 6, "tail1", "common1", {"a": "inp", "b": "inn"}, {"a": "mid_a", "b": "mid_b"},
             "comparator_input"),
            (second_x, 4, "tail2", "common2", {"a": "mid_a", "b": "mid_b"}, {"a": "pre_b", "b": "pre_a"},
             "comparator_second")):
        tracks = {net: tail_tracks[name] for net, name in (("nbias", "nbias"), ("en", "en"), (tail, "tail"),
                                                          (common, "common"))}
        stubs += tail_row(top, unit["comparator_tail"], x, tail_y, 0.0, tracks, units, tail)
        switch_x = x + (units + 2) * unit["comparator_tail"]["pitch"] + 1.4
        stubs += row(top, unit["comparator_switch"], switch_x, tail_y, 1, ["en"], [tail, common], {}, tracks)
        jog_x = switch_x + 1.6
        jog(top, jog_x, tracks[common], common_rail)
        rectangle(top, METAL1, x, common_rail - 0.25, max(jog_x + 0.15, x + pair_length), common_rail + 0.25)
        metal3_track(top, tracks[tail], x, switch_x + 0.5)
        metal3_track(top, tracks[common], switch_x + 0.5, jog_x + 0.15)
        stubs += pair_row(top, unit[device], x, pair_y, common_rail, pair_tracks, gates, drains, common)

    # loads above the pair channel
    loads = cells["comparator_load"]
    first_load_x = first_x - 0.9
    second_load_x = first_load_x + (len(FIRST_LOADS) + 2) * SEGMENT_PITCH + 0.6
    stubs += load_array(top, loads, first_load_x, load_y, FIRST_LOADS,
                        {"A": ("vin", "mid_a"), "B": ("vin", "mid_b")}, pair_tracks)
    stubs += load_array(top, loads, second_load_x, load_y, SECOND_LOADS,
                        {"A": ("vin", "pre_b"), "B": ("vin", "pre_a")}, pair_tracks)

    # latch, two mirrored halves about the axis with the foot stack on it
    latch_tracks = {net: tail_y + 4.0 + HEAD + index * TRACK_PITCH for index, net in enumerate(LATCH_TRACKS)}
    top_rail = latch_tracks["clk"] + HEAD + 2.0 + TAP_GAP + 0.5
    half, half_stubs = latch_half(unit, latch_tracks, tail_y, 0.0, top_rail)
    top.add(gdstk.Reference(half, (axis, 0)))
    top.add(gdstk.Reference(half, (axis, 0), rotation=math.pi, x_reflection=True))
    latch_stubs = [(axis + x, net, *rest) for x, net, *rest in half_stubs]
    latch_stubs += [(axis - x, net, *rest) for x, net, *rest in half_stubs]
    latch_stubs += foot_stack(top, unit["comparator_switch"], axis, tail_y, latch_tracks)
    check_stubs(latch_stubs)

    # crossings on the axis, near nets on metal4 and far nets on metal2
    for near, far in (("latch", "other_latch"), ("output", "other_output")):
        low, high = latch_tracks[near], latch_tracks[far]
        via3(top, axis - CROSS, low)
        rectangle(top, METAL4, axis - CROSS - 0.15, low - 0.15, axis - CROSS + 0.15, high + 0.15)
        rectangle(top, METAL4, axis - CROSS - 0.15, high - 0.15, axis + CROSS + 0.15, high + 0.15)
        via3(top, axis + CROSS, high)
        via2(top, axis - CROSS, high)
        rectangle(top, METAL2, axis - CROSS - 0.1, low - 0.145, axis - CROSS + 0.1, high + 0.145)
        rectangle(top, METAL2, axis - CROSS - 0.1, low - 0.145, axis + CROSS + 0.1, low + 0.145)
        via2(top, axis + CROSS, low)

    # preamp outputs down the outer edges of the latch
    pre_reach = HALF - 0.7
    for side, net in ((-1, "pre_a"), (1, "pre_b")):
        x = axis + side * pre_reach
        metal3_track(top, latch_tracks["pre"], axis + side * 2.5, x + side * 0.15)
        via2(top, x, latch_tracks["pre"])
        via2(top, x, pair_tracks[net])
        rectangle(top, METAL2, x - 0.15, latch_tracks["pre"], x + 0.15, pair_tracks[net])
    stubs += [(axis - pre_reach, "pre_a", latch_tracks["pre"], pair_tracks["pre_a"]),
              (axis + pre_reach, "pre_b", latch_tracks["pre"], pair_tracks["pre_b"])]

    # enable from the foot stack to the tail channel
    en_x = latch_left - 0.6
    metal3_track(top, latch_tracks["en"], en_x - 0.15, axis + 0.15)
    via2(top, en_x, latch_tracks["en"])
    via2(top, en_x, tail_tracks["en"])
    rectangle(top, METAL2, en_x - 0.15, tail_tracks["en"], en_x + 0.15, latch_tracks["en"])

    # pair channel and tail channel
    reach = {"inp": [0.4], "inn": [0.4], "pre_a": [axis - pre_reach], "pre_b": [axis + pre_reach],
             "vin": [right - 0.6], "vss": [0.6]}
    tracks_over(top, stubs, pair_tracks, reach)
    metal3_track(top, tail_tracks["nbias"], 0.4, second_x + 8 * unit["comparator_tail"]["pitch"])
    metal3_track(top, tail_tracks["en"], first_x + 6 * unit["comparator_tail"]["pitch"], en_x + 0.15)
    check_stubs(stubs)

    # taps and supplies
    taps = kit.devices({
        "comparator_ptap": ("ptap1", {"w": f"{right - 0.6:.2f}u", "l": "1u"}),
        "comparator_ntap": ("ntap1", {"w": f"{latch_right - latch_left:.2f}u", "l": "1u"}),
    })
    top.add(gdstk.Reference(taps["comparator_ptap"], (0.3, -0.5)))
    top.add(gdstk.Reference(taps["comparator_ntap"], (latch_left, top_rail - 0.5)))
    rectangle(top, NWELL, latch_left - 0.6, top_rail - TAP_GAP - 0.5 - 2.0 - 0.6, latch_right + 0.6, top_rail + 1.0)
    vss_x = 0.6
    rectangle(top, METAL2, vss_x - 0.15, 0, vss_x + 0.15, pair_tracks["vss"])
    via1(top, vss_x, 0)
    via2(top, vss_x, pair_tracks["vss"])
    vin_x = right - 0.6
    rectangle(top, METAL1, latch_right - 0.5, top_rail - 0.3, vin_x + 0.15, top_rail + 0.3)
    rectangle(top, METAL2, vin_x - 0.15, top_rail, vin_x + 0.15, pair_tracks["vin"])
    via1(top, vin_x, top_rail)
    via2(top, vin_x, pair_tracks["vin"])

    # ports
    label(top, "vin", METAL3, vin_x, pair_tracks["vin"])
    label(top, "vss", METAL1, 2.0, 0)
    label(top, "inp", METAL3, 0.5, pair_tracks["inp"])
    label(top, "inn", METAL3, 0.5, pair_tracks["inn"])
    label(top, "nbias", METAL3, 0.5, tail_tracks["nbias"])
    label(top, "en", METAL3, en_x, latch_tracks["en"])
    label(top, "clk", METAL3, axis, latch_tracks["clk"])
    # each nor is driven from its own side, so out is the output of the latch_a half on the left
    label(top, "out", METAL3, axis - 4.0, latch_tracks["output"])
    return top


if __name__ == "__main__":
    sys.exit(main(draw, __doc__))
