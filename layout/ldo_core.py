# ldo_core layout

import os
import struct
import sys
import zlib

import klayout.db as db


def fail(message):
    print(f"ldo_core.py: {message}", file=sys.stderr)
    sys.exit(1)


# check the arguments and the kit; run as
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout \
#   klayout -zz -r layout/ldo_core.py -rd out=build/gds/ldo_core.gds [-rd png=layout/ldo_core.png]
out = globals().get("out")
png = globals().get("png")
if not out or not out.endswith(".gds"):
    fail("give the output as -rd out=PATH.gds")
if png is not None and not png.endswith(".png"):
    fail("give the picture as -rd png=PATH.png")
pdk_root = os.environ.get("PDK_ROOT", "")
if not pdk_root:
    fail("PDK_ROOT is not set")
if not os.path.isdir(os.path.join(pdk_root, "ihp-sg13g2")):
    fail(f"no ihp-sg13g2 kit under PDK_ROOT={pdk_root}")
if db.Library.library_by_name("SG13_dev") is None:
    fail("PCell library SG13_dev is not loaded; set KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout")

layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("ldo_core")

POLY = layout.layer(5, 0)
METAL1 = layout.layer(8, 0)
METAL2 = layout.layer(10, 0)
METAL3 = layout.layer(30, 0)
METAL3_TEXT = layout.layer(30, 25)
METAL5 = layout.layer(67, 0)
TOPMETAL1 = layout.layer(126, 0)
NWELL = layout.layer(31, 0)
PSD = layout.layer(14, 0)
THICK_OXIDE = layout.layer(44, 0)

TRACK = 0.6        # pitch of Metal2 tracks and Metal3 columns
GAP = 1.0          # Activ to Activ between devices of a row
SEGMENT_GAP = 4.0  # between wells of different nets in one row
ROW_GAP = 3.0


def box(layer, x0, y0, x1, y1):
    top.shapes(layer).insert(db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


def place(name, params, x, y):
    cell = layout.create_cell(name, "SG13_dev", params)
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, y)))
    return cell


def via(bottom, top_layer, x, y, columns=1, rows=1):
    place("via_stack", {"b_layer": bottom, "t_layer": top_layer, "vn_columns": columns, "vn_rows": rows,
                        "vt1_columns": columns, "vt1_rows": rows}, x, y)


def size(value):
    return f"{round(value, 3):g}u"


def mos(width, length, stripes, gates):
    """A PCell of len(gates) fingers of width x length; stripes name the nets left to right."""
    stripes, gates = stripes.split(), gates.split()
    assert len(stripes) == len(gates) + 1
    return {"width": width, "length": length, "stripes": stripes, "gates": gates}


def dummy(width, length, net):
    return mos(width, length, f"{net} {net}", net)


# Devices sit in rows, bottom to top, as segments of (well net or None for NMOS, tap net,
# devices). Below each row run its tap strip and its gate channel, one Metal2 track a net,
# and above it the source/drain channel. Every track ends on its net's Metal3 column in
# the bus right of the rows; the MIM cap sits under the rows.
degeneration = ["GND", "GND"]
for drain in "S1 S2 S2 S1 S2 S1 S1 S2 S2 S1".split():
    degeneration += [drain, "GND"]
degeneration.append("GND")

# The three rows that carry EAOUT and NC sit next to the cap, so that their columns stay short
ROWS = [
    # folding sinks XMN3/XMN4, four fingers each as ABBAABBA between end dummies;
    # cascodes XMN5, XMN6; limit pull-up XMCL
    [(None, "GND", [
        dummy(2, 4, "GND"),
        mos(2, 4, "F1 GND F2 GND F1 GND F2 GND F1", "IBIAS " * 8),
        dummy(2, 4, "GND"),
        mos(4, 1, "F2 XD F2", "NCAS NCAS"),
        mos(4, 1, "F1 EAOUT F1", "NCAS NCAS"),
        mos(2, 1, "VIN EAOUT", "Y"),
    ])],
    # pull-up mirror XM3/XM4 common-centroid with end dummies; XMOFF; lag network XMRC,
    # XMNCOFF; load mirror XMPL1/XMPL2 between dummies; XMPOUT
    [("VIN", "VIN", [
        mos(5, 1, "VIN VIN GATE VIN PD VIN GATE VIN PD VIN GATE VIN VIN", "VIN" + " PD" * 10 + " VIN"),
        mos(5, 0.45, "VIN GATE VIN", "RUN RUN"),
        mos(1, 20, "VIN NC", "PD"),
        mos(1, 0.45, "NC VIN", "RUN"),
        dummy(4, 0.45, "VIN"),
        mos(4, 0.45, "XD VIN EAOUT", "XD XD"),
        dummy(4, 0.45, "VIN"),
        mos(1, 0.45, "EAOUT VIN", "RUN"),
    ])],
    # enable inverters and the RUN gate's PMOS; input pair in its own well at TAIL:
    # AABBBBAAAABBBBAA with end dummies tied to TAIL, because VIN on their junctions would
    # forward-bias them into the well; soft-start input XMPS beside the pair, outside its
    # centroid, with its drains between TAIL stripes; follower XMF in a well at GATE
    [("VIN", "VIN", [
        mos(1, 20, "ENB1 VIN", "EN"),
        mos(1, 0.45, "ENR VIN", "ENB1"),
        mos(1, 0.45, "OFF VIN", "ENR"),
        mos(1, 0.45, "RUN VIN RUNB VIN", "RUNB ENR UVOK"),
     ]),
     ("TAIL", "TAIL", [
        mos(5, 1, "TAIL TAIL F1 TAIL F2 TAIL F2 TAIL F1 TAIL F1 TAIL F2 TAIL F2 TAIL F1 TAIL TAIL",
            "TAIL VREF VREF" + " VFB" * 4 + " VREF" * 4 + " VFB" * 4 + " VREF VREF TAIL"),
        mos(5, 1, "TAIL F1 TAIL F1 TAIL F1 TAIL F1 TAIL", "SS " * 8),
     ]),
     ("GATE", "GATE", [
        mos(5, 0.45, "GATE GND GATE GND GATE GND GATE", "EAOUT " * 6),
     ])],
    # EN leak XMENLK and keeper XMENKP; RUN gate's NMOS; sense mirror XM1/XM2 as ABBA with
    # dummies; amplifier bias and enable inverters; ramp pull-down XMSY
    [(None, "GND", [
        mos(0.5, 20, "EN GND EN", "NCAS ENB1"),
        mos(0.5, 0.45, "RUNB RN1 GND RUN", "ENR UVOK RUNB"),
        dummy(5, 1, "GND"),
        mos(5, 1, "S1 SENSE", "SENSE"),
        mos(5, 1, "S2 PD S2", "SENSE SENSE"),
        mos(5, 1, "SENSE S1", "SENSE"),
        dummy(5, 1, "GND"),
        mos(2, 4, "IBIAS GND", "IBIAS"),
        mos(2, 4, "PBIAS GND", "IBIAS"),
        mos(1, 0.45, "IBIAS GND", "OFF"),
        mos(0.5, 20, "ENB1 GND", "EN"),
        mos(0.5, 0.45, "ENR GND", "ENB1"),
        mos(0.5, 0.45, "OFF GND", "ENR"),
        mos(1, 10, "SS VFB", "Y"),
    ])],
    # degeneration XMD1/XMD2 interdigitated, end dummies; clamp bias XMB, XMB2; soft-start
    # reset XMSR next to the bus to keep VFB's tracks short
    [(None, "GND", [
        mos(7, 2, " ".join(degeneration), "GND" + " IBUF" * 20 + " GND"),
        mos(1, 2, "IBUF GND", "IBUF"),
        mos(2, 2, "PD GND", "IBUF"),
        mos(1, 1, "SS VFB", "RUNB"),
    ])],
    # cascode bias diode XMNC0, 20 um long, in this short row rather than the bias row;
    # soft-start ramp source XMSS1/XMSS2; tail, PMOS bias and its switch
    [(None, "GND", [
        mos(1, 20, "NCAS GND", "NCAS"),
     ]),
     ("VIN", "VIN", [
        mos(0.5, 20, "VIN RAMP_MID SS", "PBIAS PBIAS"),
        mos(2, 4, "VIN TAIL VIN TAIL VIN", "PBIAS " * 4),
        mos(2, 4, "PBIAS VIN", "PBIAS"),
        mos(1, 0.45, "PBIAS VIN", "ENR"),
        mos(1, 4, "NCAS VIN", "PBIAS"),
        mos(2, 4, "IBUF VIN", "PBIAS"),
    ])],
    # limit divider XMLN1/XMLN2: XMLN2's unit sits in the middle of XMLN1's ten on an Activ
    # of its own, because no XMLN1 finger can share its drain stripe; dummies at the ends
    [(None, "GND", [
        mos(4, 8, "GND GND LD GND LD GND LD", "GND" + " LD" * 5),
        mos(4, 8, "GND P", "LD"),
        mos(4, 8, "LD GND LD GND LD GND GND", "LD " * 5 + "GND"),
    ])],
    # drain follower XMCD in a well at VOUT, limit cascode XMCG in a well at LSENSE;
    # turn-round pair XMLP1/XMLP2 between dummies; XMCB, reference XMREF, integrator XCY
    # and the VREF filter XCREF (NMOS with drain, source and body on GND) and the ramp
    # clamp XMSC1/XMSC2
    [("VOUT", "VOUT", [
        mos(0.5, 1, "CG VOUT", "CG"),
     ]),
     ("LSENSE", "LSENSE", [
        mos(5, 1, "LSENSE LD LSENSE LD LSENSE", "CG " * 4),
     ]),
     ("VIN", "VIN", [
        dummy(4, 8, "VIN"),
        mos(4, 8, "P VIN Y", "P P"),
        dummy(4, 8, "VIN"),
     ]),
     (None, "GND", [
        mos(1, 8, "CG GND", "IBIAS"),
        mos(4, 4, "Y GND", "IBIAS"),
        mos(10, 10, "GND GND GND", "Y Y"),
        mos(10, 10, "GND GND", "VREF"),
        mos(1, 2, "SS C1 GND", "SS C1"),
     ])],
]

PORTS = "VIN GND VREF VFB IBIAS EN GATE SENSE OFF VOUT LSENSE UVOK".split()

# Metal3 columns left to right. The lag network's nets (EAOUT, NC) come first and their
# devices sit at the rows' right ends, because every fF on them lowers the phase margin;
# VFB runs between VREF and GND, away from GATE. SS takes the last column, away from the
# RUN logic, whose edges would kick the ramp.
BUS = ("NC EAOUT GATE VIN VREF VFB GND TAIL F1 F2 XD IBIAS PBIAS NCAS IBUF S1 S2 SENSE PD EN ENB1 ENR OFF"
       " RUN RUNB UVOK C1 Y P LD CG VOUT LSENSE SS").split()

# Channel tracks from the devices outward: the lag nets, the amplifier's inputs and
# folding nodes nearest the devices, the ramp and the rails between them and the outputs
QUIET = "EAOUT NC VREF VFB F1 F2 XD TAIL SS VIN GND".split()

# Series nodes that stay in the diffusion shared by their two fingers, with no track
LOCAL = {"RN1", "RAMP_MID"}


def pitch(device):
    return device["length"] + 0.38


def activ_width(device):
    return len(device["gates"]) * pitch(device) + 0.3


# x of every device, every row flush right against the bus to keep its tracks short
widths = []
for row in ROWS:
    x = 0.0
    for segment in row:
        x += 1.0  # the tap strip's riser
        for device in segment[2]:
            device["x"] = x
            x += activ_width(device) + GAP
        x += SEGMENT_GAP - GAP
    widths.append(x)
row_right = max(widths)
for row, width in zip(ROWS, widths):
    for device in (device for segment in row for device in segment[2]):
        device["x"] += row_right - width

# the bus clears the rows and the cap's vias below them
bus_left = max(row_right + 2.0, 34.0)
bus_x = {net: bus_left + index * TRACK for index, net in enumerate(BUS)}
column_span = {}
tracks = []  # (net, y, x_left) of every Metal2 track


def use_column(net, y):
    low, high = column_span.get(net, (y, y))
    column_span[net] = (min(low, y), max(high, y))


# draw the rows
y = 0.0
for row_index, row in enumerate(ROWS):
    print(f"ldo_core.py: row {row_index + 1} of {len(ROWS)}")
    gate_nets = []
    drain_nets = []
    for well, tap, devices in row:
        for net in [tap] + [gate for device in devices for gate in device["gates"]]:
            if net not in gate_nets:
                gate_nets.append(net)
        for net in (stripe for device in devices for stripe in device["stripes"]):
            if net not in drain_nets and net not in LOCAL:
                drain_nets.append(net)
    gate_nets.sort(key=lambda net: QUIET.index(net) if net in QUIET else len(QUIET))
    drain_nets.sort(key=lambda net: QUIET.index(net) if net in QUIET else len(QUIET))
    tallest = max(device["width"] for segment in row for device in segment[2])

    tap_y = y + 0.3
    tap_height = 1.0
    gate_y = {net: tap_y + tap_height + 0.7 + (len(gate_nets) - 1 - index) * TRACK for index, net in enumerate(gate_nets)}
    device_y = max(gate_y.values()) + 0.65
    drain_y = {net: device_y + tallest + 0.65 + index * TRACK for index, net in enumerate(drain_nets)}
    x_left = {}

    for well, tap, devices in row:
        left = devices[0]["x"] - 1.0
        right = devices[-1]["x"] + activ_width(devices[-1])

        # tap strip with a riser into the gate channel
        if well:
            place("ntap1", {"w": size(right - left), "l": "1u"}, left, tap_y)
        else:
            place("ptap1", {"w": size(right - left), "l": "0.78u"}, left, tap_y)
        box(METAL1, left + 0.15, tap_y + 0.3, left + 0.45, gate_y[tap])
        via("Metal1", "Metal2", left + 0.3, gate_y[tap])
        x_left[("gate", tap)] = min(x_left.get(("gate", tap), 1e9), left + 0.3)

        # well, implant and thick oxide over the segment
        top_y = device_y + tallest + 0.62
        box(THICK_OXIDE, devices[0]["x"] - 0.62, gate_y[gate_nets[-1]] - 0.3, right + 0.62, top_y)
        if well:
            box(NWELL, left - 0.24, tap_y - 0.24, right + 0.62, top_y)
            box(PSD, devices[0]["x"] - 0.18, device_y - 0.4, right + 0.18, device_y + tallest + 0.4)

        for device in devices:
            fingers = len(device["gates"])
            params = {"w": size(device["width"] * fingers), "l": size(device["length"]), "ng": str(fingers)}
            place("pmosHV" if well else "nmosHV", params, device["x"], device_y)

            # each finger's gate down to its net's track
            for index, net in enumerate(device["gates"]):
                poly_left = device["x"] + 0.34 + index * pitch(device)
                centre = poly_left + device["length"] / 2
                box(POLY, poly_left, gate_y[net] - 0.15, poly_left + device["length"], device_y)
                via("GatPoly", "Metal2", centre, gate_y[net])
                box(METAL1, centre - 0.145, gate_y[net] - 0.18, centre + 0.145, gate_y[net] + 0.18)
                x_left[("gate", net)] = min(x_left.get(("gate", net), 1e9), centre)

            # each stripe up to its net's track
            for index, net in enumerate(device["stripes"]):
                centre = device["x"] + 0.15 + index * pitch(device)
                if net in LOCAL:
                    # lengthen a narrow device's stripe to Metal1's minimum area (M1.d)
                    box(METAL1, centre - 0.08, device_y, centre + 0.08, device_y + max(device["width"], 0.6))
                    continue
                box(METAL1, centre - 0.08, device_y + device["width"] - 0.1, centre + 0.08, drain_y[net])
                via("Metal1", "Metal2", centre, drain_y[net])
                x_left[("drain", net)] = min(x_left.get(("drain", net), 1e9), centre)

    for (channel, net), left in x_left.items():
        track_y = gate_y[net] if channel == "gate" else drain_y[net]
        tracks.append((net, track_y, left))
    y = max(drain_y.values()) + ROW_GAP

# tracks to the bus
print("ldo_core.py: bus")
for net, track_y, left in tracks:
    box(METAL2, left - 0.145, track_y - 0.13, bus_x[net] + 0.145, track_y + 0.13)
    via("Metal2", "Metal3", bus_x[net], track_y)
    use_column(net, track_y)

print("ldo_core.py: caps")


def mim(size, x, y, bottom, top, bottom_at, top_at, plate_in):
    """A cap_cmim of size x size um with its stubs to the bus: bottom plate (Metal5) on the net
    bottom at bottom_at, top plate (TopMetal1) on top at top_at; plate_in is where each plate's
    strap starts, inside the cap."""
    place("cmim", {"w": size, "l": size}, x, y)
    for net, (stub_x, stub_y) in ((bottom, bottom_at), (top, top_at)):
        box(METAL2, stub_x - 0.145, stub_y - 0.13, bus_x[net] + 0.145, stub_y + 0.13)
        via("Metal2", "Metal3", bus_x[net], stub_y)
        use_column(net, stub_y)
    (bottom_x, bottom_y), (top_x, top_y) = bottom_at, top_at
    via("Metal2", "Metal5", bottom_x, bottom_y, 2, 2)
    box(METAL5, plate_in[0], bottom_y - 0.35, bottom_x, bottom_y + 0.35)
    via("Metal2", "TopMetal1", top_x, top_y, 2, 2)
    box(TOPMETAL1, plate_in[1], top_y - 1.05, top_x + 1.05, top_y + 1.05)


# compensation cap XCC under the rows, its terminals next to the bus: top plate on EAOUT,
# bottom plate on NC, as the netlist's XCC COMP NC orders them
cap_x, cap_y = bus_left - 33.4, -27.0
mim("25u", cap_x, cap_y, "NC", "EAOUT", (cap_x + 27.6, cap_y + 19.0), (cap_x + 30.1, cap_y + 22.0),
    (cap_x + 25.3, cap_x + 24.0))

# soft-start cap XCSS left of XCC, its top beside the first row: top plate on SS, bottom plate
# on GND, as XCSS SS GND orders them; its stubs pass under XCC
row_left = ROWS[0][0][2][0]["x"] - 1.0
ramp_x, ramp_y = min(cap_x - 41.6, row_left - 41.0), cap_y
mim("31.6u", ramp_x, ramp_y, "GND", "SS", (ramp_x + 34.2, ramp_y + 1.0), (ramp_x + 36.7, ramp_y + 4.0),
    (ramp_x + 31.9, ramp_x + 30.6))

# bus columns and port labels
for net, (low, high) in column_span.items():
    box(METAL3, bus_x[net] - 0.15, low - 0.3, bus_x[net] + 0.15, high + 0.3)
for net in PORTS + ["EAOUT"]:
    top.shapes(METAL3_TEXT).insert(db.DText(net, db.DTrans(bus_x[net], column_span[net][1])))

# write through a temporary file so that a failed run leaves no output
bounds = top.dbbox()
print(f"ldo_core.py: {bounds.width():.2f} x {bounds.height():.2f} um, {bounds.area():.0f} um2")
partial = out[:-4] + ".partial.gds"
try:
    os.makedirs(os.path.dirname(os.path.abspath(out)), exist_ok=True)
    layout.write(partial)
    os.replace(partial, out)
except (OSError, RuntimeError) as error:
    if os.path.exists(partial):
        os.remove(partial)
    fail(f"cannot write {out}: {error}")
print(f"ldo_core.py: wrote {out}")

# render the picture for the repository and tag it with its source in a PNG text chunk
if png:
    import pya
    view = pya.LayoutView()
    view.load_layout(out)
    properties = os.path.join(pdk_root, "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    if os.path.exists(properties):
        view.load_layer_props(properties)
    view.max_hier()
    view.zoom_fit()
    height = 720
    view.save_image(png + ".partial", int(height * bounds.width() / bounds.height()) + 40, height)
    with open(png + ".partial", "rb") as picture:
        data = picture.read()
    os.remove(png + ".partial")
    text = b"Comment\0generated by layout/ldo_core.py; do not edit"
    chunk = struct.pack(">I", len(text)) + b"tEXt" + text + struct.pack(">I", zlib.crc32(b"tEXt" + text))
    with open(png, "wb") as picture:
        picture.write(data[:33] + chunk + data[33:])
    print(f"ldo_core.py: wrote {png}")
