import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from drawing import Mos, box, finish, hline, label, place, stack, start, um, vline  # noqa: E402

gds_path = globals().get("gds", "build/gds/out_dac.gds")
png_path = globals().get("png", "doc/out_dac_layout.png")
start("out_dac")

# unit array
# I input diode xpin, B base xpbase, H half step xphalf, 0 to 4 bits xp0 to xp4, P cascode bias xpb1, D dummy.
# Every group is point-symmetric about the half step at the centre, so each centroid is the array's. The pairs
# are spread so that the second moments of every group of four units or more come within 5 % of the array's,
# which holds its ratios through a bowed gradient too, and no row holds more than five groups, the tracks that a
# row has room for.
plan = [
    "DDDDDDDDDDDDDDD",
    "D43IBBB34BB4BBD",
    "DBBBB1BBIBBBB4D",
    "D24B44B32I243BD",
    "DBBB40BBBP2B4BD",
    "DBB43BBBBB4B13D",
    "DBBB44I3BBB3IID",
    "DBBB44BHB44BBBD",
    "DII3BBB3I44BBBD",
    "D31B4BBBBB34BBD",
    "DB4B2PBBB04BBBD",
    "DB342I23B44B42D",
    "D4BBBBIBB1BBBBD",
    "DBB4BB43BBBI34D",
    "DDDDDDDDDDDDDDD",
][::-1]
counts = {"I": 12, "B": 92, "H": 1, "0": 2, "1": 4, "2": 8, "3": 16, "4": 32, "P": 2}
size = len(plan)
cells = {}
for i, row in enumerate(plan):
    for j, group in enumerate(row):
        cells.setdefault(group, []).append((i, j))
assert {group: len(places) for group, places in cells.items() if group != "D"} == counts
centre = (size - 1) / 2
spread = sum((k - centre) ** 2 for k in range(1, size - 1)) / (size - 2)
for group, places in cells.items():
    assert sum(i for i, _ in places) * 2 == (size - 1) * len(places)
    assert sum(j for _, j in places) * 2 == (size - 1) * len(places)
    if group != "D" and len(places) >= 4:
        for axis in (0, 1):
            assert abs(sum((spot[axis] - centre) ** 2 for spot in places) / len(places) / spread - 1) < 0.05

unit_l = 10
column_pitch = unit_l + 1.18
row_pitch = 4.0
array_x = 7.0
columns = [array_x + j * column_pitch for j in range(size)]
array_right = columns[-1] + unit_l + 0.68

# vertical plan, from the pins up; each row of cascodes or switches keeps its gate bar below it
pin_y = 0.5
switch_y = pin_y + 3.0
lower_y = switch_y + 7.0
lower_rail = lower_y + 3.0
upper_y = lower_rail + 6.7
upper_rail = upper_y + 3.0
array_y = upper_rail + 4.0
rails = [array_y + i * row_pitch for i in range(size + 1)]
top = rails[-1] + 1.0

# drain trunks at the right, one per group
trunk_order = "IB43210HP"
trunk_x = {group: array_right + 2.6 + k for k, group in enumerate(trunk_order)}
trunk_span = {group: [] for group in trunk_order}
strap_left, strap_right = array_x - 1.6, array_right + 0.5
io_x = array_x - 2.6

# each row's drains go up or down on metal2 to a metal3 track of their group; a track at 2.5 um lands on the
# drain's own via
track_offsets = [0.6, 1.2, 1.8, 2.5, 3.2]
io_bars = []
for i, row in enumerate(plan):
    rail = rails[i]
    y = rail + 2.0
    present = [group for group in trunk_order if group in row]
    assert len(present) <= len(track_offsets)
    track = {group: rail + track_offsets[k] for k, group in enumerate(present)}
    drains = {group: [] for group in present}
    for j, group in enumerate(row):
        unit = Mos("pmosHV", 1, unit_l, 1, columns[j], y)
        source, drain = unit.strips
        if group == "D":
            bar = unit.head("top", source - 0.145, drain + 0.145)
            for strip in unit.strips:
                vline("m1", strip, rail + 0.5, bar + 0.13, 0.29)
            continue
        bar = unit.head("top")
        vline("m1", source, rail + 0.5, y, 0.29)
        stack(drain, y + 0.5, 1, 2)
        vline("m2", drain, y + 0.5, track[group], 0.3)
        stack(drain, track[group], 2, 3)
        drains[group].append(drain)
    for group, xs in drains.items():
        hline("m3", min(xs), trunk_x[group], track[group], 0.3)
        stack(trunk_x[group], track[group], 2, 3)
        trunk_span[group].append(track[group])
    if present:
        # the units' gates on one bar, out over the dummy to the io trunk on metal2
        hline("m1", columns[1] + 0.34, columns[-2] + unit_l + 0.34, bar, 0.26)
        stack(columns[1] + 0.6, bar, 1, 2)
        hline("m2", io_x, columns[1] + 0.6, bar, 0.4)
        io_bars.append(bar)
    box("psd", array_x - 0.18, y - 0.4, array_right + 0.18, y + 1.4)
for rail in rails:
    place("ntap1", strap_left, rail, w=um(strap_right + 1.0 - strap_left), l=um(1))
box("m1", strap_left, lower_rail, strap_left + 1.0, top)
box("m1", strap_right, array_y, strap_right + 1.0, top)


def cascode(ng, x, y):
    """2u/1u fingers, gates headed below; sources (even strips) on a metal2 line at 1.5 um, drains at 0.5 um"""
    device = Mos("pmosHV", 2 * ng, 1, ng, x, y)
    device.head("bottom")
    for k, strip in enumerate(device.strips):
        stack(strip, y + (1.5 if k % 2 == 0 else 0.5), 1, 2)
    hline("m2", device.strips[0], device.strips[-1 if ng % 2 == 0 else -2], y + 1.5, 0.36)
    hline("m2", device.strips[1], device.strips[-2 if ng % 2 == 0 else -1], y + 0.5, 0.36)
    return device


def width(ng, length):
    return ng * (length + 0.38) + 0.3


def turn(group, x, y, channel):
    """a cascode's source line up to its group's channel line, and that line to the group's trunk"""
    vline("m2", x, y + 1.5, channel, 0.3)
    stack(x, channel, 2, 3)
    hline("m3", x, trunk_x[group], channel, 0.3)
    stack(trunk_x[group], channel, 2, 3)
    trunk_span[group].append(channel)


# upper cascodes: xcin, whose drain is io, then xcbase onto out
upper_x = array_x + 0.5
cin = cascode(12, upper_x, upper_y)
cbase = cascode(92, upper_x + width(12, 1) + 2.0, upper_y)
vcp_upper = upper_y - 0.49
hline("m1", cin.gates[0][0], cbase.gates[-1][1], vcp_upper, 0.26)
turn("I", cin.strips[0], upper_y, array_y - 1.0)
turn("B", cbase.strips[-1], upper_y, array_y - 2.0)
upper_end = cbase.right
place("ntap1", array_x - 5.5, upper_rail, w=um(upper_end + 0.5 - array_x + 5.5), l=um(1))
box("psd", upper_x - 0.18, upper_y - 0.4, upper_end + 0.18, upper_y + 2.4)

# power-down park beside the io trunk, its well tied through the same rail
park = Mos("pmosHV", 0.5, 0.4, 1, array_x - 5.0, upper_y + 0.25)
park_bar = park.head("bottom", array_x - 5.4)
vline("m1", park.strips[0], park.top, upper_rail + 0.5, 0.29)
stack(park.strips[1], upper_y + 0.5, 1, 2)
hline("m2", park.strips[1], cin.strips[1], upper_y + 0.5, 0.36)
en_x = array_x - 5.2
stack(en_x, park_bar, 1, 2)
vline("m2", en_x, pin_y, park_bar, 0.3)
vline("m2", io_x, upper_y + 0.5, max(io_bars), 0.4)

# lower cascodes, each above its switch pair so that its drain drops straight onto the pair; xpcb at the end
lower_x = array_x + 0.5
bits = [("4", 32, "c4", "c4b", 2), ("3", 16, "c3", "c3b", 2), ("2", 8, "c2", "c2b", 1),
        ("1", 4, "c1", "c1b", 1), ("0", 2, "c0", "c0b", 1), ("H", 1, "calb", "cal", 1)]
channel = {group: upper_y - 1.5 - 0.7 * k for k, (group, *_) in enumerate(bits)}
out_line, vss_line = lower_y - 1.5, lower_y - 2.2
x = lower_x
pairs, gate_lines = [], {}
for group, ng, off_gate, on_gate, switch_ng in bits:
    device = cascode(ng, x, lower_y)
    turn(group, device.strips[0], lower_y, channel[group])
    drop = device.strips[1]
    switch_x = drop - (1.03 if switch_ng == 1 else 0.15)
    off = Mos("pmosHV", 2 * switch_ng, 0.5, switch_ng, switch_x, switch_y)
    on = Mos("pmosHV", 2 * switch_ng, 0.5, switch_ng, switch_x + width(switch_ng, 0.5) + 0.8, switch_y)
    if switch_ng == 1:
        shared, vss_strip, out_strip = [off.strips[1], on.strips[0]], off.strips[0], on.strips[1]
    else:
        shared, vss_strip, out_strip = off.strips[0::2] + on.strips[0::2], off.strips[1], on.strips[1]
    for strip in shared:
        stack(strip, switch_y + 1.0, 1, 2)
    hline("m2", shared[0], shared[-1], switch_y + 1.0, 0.3)
    vline("m2", drop, switch_y + 1.0, lower_y + 0.5, 0.3)
    for strip, line in ((vss_strip, vss_line), (out_strip, out_line)):
        vline("m1", strip, off.top, line, 0.29)
        stack(strip, line, 1, 3)
    for switch, gate in ((off, off_gate), (on, on_gate)):
        bar = switch.head("bottom")
        gate_x = switch.gate_centre() if switch_ng == 1 else switch.strips[1]
        stack(gate_x, bar, 1, 2)
        vline("m2", gate_x, pin_y, bar, 0.3)
        gate_lines.setdefault(gate, []).append(gate_x)
    pairs.append((off, on))
    x = max(device.right, on.right + 0.2) + 2.0
    if group == "4":
        # vcp from the upper bar down to the lower one, in the gap after xc4
        jumper_x = x - 1.0
        stack(jumper_x, vcp_upper, 1, 2)
        vline("m2", jumper_x, lower_y - 0.49, vcp_upper, 0.3)
        stack(jumper_x, lower_y - 0.49, 1, 2)

# out from xcbase's drain line down the gap before xpcb to the switches' out line; the riser stands on a drain
# strip of xcbase, since one beside a strip's via leaves a notch in metal2
riser_x = min(strip for strip in cbase.strips[1::2] if strip >= x)
vline("m2", riser_x, out_line, upper_y + 0.5, 0.3)
stack(riser_x, out_line, 2, 3)
assert cbase.strips[1] < riser_x < cbase.strips[-2]

# xpcb, the cascode gate's diode, on the lower bar
pcb = Mos("pmosHV", 1, 30, 1, riser_x + 1.0, lower_y)
vcp_lower = pcb.head("bottom", right=pcb.strips[1] + 0.145)
vline("m1", pcb.strips[1], vcp_lower, lower_y, 0.29)
vline("m1", pcb.strips[0], pcb.top, lower_rail + 0.5, 0.29)
hline("m1", lower_x + 0.34, pcb.gates[0][0], vcp_lower, 0.26)
lower_end = pcb.right
place("ntap1", strap_left, lower_rail, w=um(lower_end + 0.5 - strap_left), l=um(1))
box("psd", lower_x - 0.18, lower_y - 0.4, lower_end + 0.18, lower_y + 2.4)

# output steering under xpcb: rcal while cal is high, iout after
steer = {}
steer_x = pcb.strips[0] + 1.0
for name, gate in (("rcal", "calb"), ("iout", "cal")):
    switch = Mos("pmosHV", 8, 0.5, 2, steer_x, switch_y)
    bar = switch.head("bottom", switch.strips[0] - 0.6)
    gate_x = switch.strips[0] - 0.4
    stack(gate_x, bar, 1, 2)
    vline("m2", gate_x, pin_y, bar, 0.3)
    gate_lines.setdefault(gate, []).append(gate_x)
    for strip in switch.strips[0::2]:
        vline("m1", strip, switch.top, out_line, 0.29)
        stack(strip, out_line, 1, 3)
    stack(switch.strips[1], switch_y + 2.0, 1, 2)
    vline("m2", switch.strips[1], pin_y, switch_y + 2.0, 0.3)
    label("m2", name, switch.strips[1], pin_y + 0.2)
    steer[name] = switch
    steer_x = switch.right + 2.0
switch_end = steer["iout"].right
box("psd", pairs[0][0].strips[0] - 0.33, switch_y - 0.4, switch_end + 0.18, switch_y + 4.4)
hline("m3", pairs[0][1].strips[1], steer["iout"].strips[2], out_line, 0.3)

# cal and calb each drive two gate lines, joined on metal3 under the switches
for name, y in (("cal", switch_y - 1.5), ("calb", switch_y - 2.2)):
    xs = gate_lines[name]
    for gate_x in xs:
        stack(gate_x, y, 2, 3)
    hline("m3", min(xs), max(xs), y, 0.3)
for name, xs in gate_lines.items():
    label("m2", name, max(xs), pin_y + 0.2)

# cascode bias nmos, clear of the well at the right, under the nb trunk
nmos_x = array_x + 152.0
nmos_y = lower_y - 5.7
nb1 = Mos("nmosHV", 2, 10, 1, nmos_x, nmos_y)
nb2 = Mos("nmosHV", 2, 10, 1, nmos_x + column_pitch, nmos_y)
nb_bar = nb1.head("bottom")
nb2.head("bottom")
hline("m1", nb1.gates[0][0], trunk_x["P"] + 0.2, nb_bar, 0.26)
stack(trunk_x["P"], nb_bar, 1, 2)
trunk_span["P"].append(nb_bar)
vline("m1", nb1.strips[1], nb_bar, nmos_y, 0.29)
tie_y = nmos_y + 3.0
for device in (nb1, nb2):
    vline("m1", device.strips[0], device.top, tie_y + 0.5, 0.29)
place("ptap1", nmos_x - 1.0, tie_y, w=um(nb2.right - nmos_x + 1.0), l=um(1))
stack(nb2.strips[1], nmos_y + 1.0, 1, 2)
vline("m2", nb2.strips[1], nmos_y + 1.0, vcp_lower, 0.3)
stack(nb2.strips[1], vcp_lower, 1, 2)
hline("m1", pcb.strips[1], nb2.strips[1] + 0.2, vcp_lower, 0.26)
vss_x = nmos_x - 0.5
stack(vss_x, vss_line, 1, 3)
hline("m3", pairs[0][0].strips[1], vss_x, vss_line, 0.3)

# trunks
for group, ys in trunk_span.items():
    vline("m2", trunk_x[group], min(ys), max(ys), 0.4)

# wells and oxide
box("nwell", array_x - 6.2, upper_y - 1.2, strap_right + 1.7, top + 0.7)
box("nwell", array_x - 6.2, switch_y - 1.2, lower_end + 1.2, upper_y - 1.0)
box("tgo", array_x - 6.5, pin_y - 0.5, trunk_x["P"] + 1.0, top + 1.0)

# net names
label("m1", "vdd", strap_left + 0.5, top - 0.5)
label("m3", "vss", vss_x, vss_line)
label("m2", "io", io_x, upper_y + 0.5)
label("m2", "en", en_x, pin_y + 0.2)

finish(gds_path, png_path)
