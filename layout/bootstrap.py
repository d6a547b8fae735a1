import gdstk

import devices as dv
from devices import rect, via_stack

# FLOORPLAN
# Rows from the bottom: VSS rail, logic NMOS, gate channel, logic PMOS, VDD rail, VSS rail,
# the devices at the capacitor's plates with the turn-off stack, and the boot capacitor on top.
LEFT = 1.0
EDGE = 28.4
RAIL_C = 0.30  # Activ bottom of the lower substrate tie
ROW_C_TOP = 3.5
ROW_B = 7.0
VDD_TAP = 9.8
RAIL_A = 11.35
ROW_A = 12.9
BOOT_ROW = 13.4
CAP_METAL5 = 17.0
LOGIC_GAP = 0.8
ROW_A_GAP = 0.45

# channel tracks on Metal2 (bottom edges) and long runs on Metal4 (centres)
TRACK = {"link": 4.25, "EN": 4.85, "ON": 5.45, "PHI1": 6.05}
TRACK_HEIGHT = 0.3
RUN = {"reset_released": 8.5, "on": 9.2, "reset_n": 9.9, "pass_gate_discharge": 10.6}
GATE_LINE = (12.35, 13.65)


def pad(cell, x, y, bottom, top, width=0.5, height=0.3):
    """Via stack centred on (x, y) of the small size that passes Metal2 area."""
    return via_stack(cell, (dv.snap(x - width / 2), dv.snap(y - height / 2),
                            dv.snap(x + width / 2), dv.snap(y + height / 2)), bottom, top)


def vertical(cell, layer, x, y0, y1, width=0.3):
    return rect(cell, layer, x - width / 2, min(y0, y1), x + width / 2, max(y0, y1))


def horizontal(cell, layer, x0, x1, y0, height=TRACK_HEIGHT):
    return rect(cell, layer, min(x0, x1) - 0.25, y0, max(x0, x1) + 0.25, y0 + height)


def track_y(name):
    return TRACK[name] + TRACK_HEIGHT / 2


def source_to_rail(cell, device, rail_y):
    """Run the Metal1 source strips straight to a supply rail."""
    for x0, x1 in device.columns[0::2]:
        if rail_y < device.y:
            rect(cell, "Metal1", x0, rail_y, x1, device.y + 0.1)
        else:
            rect(cell, "Metal1", x0, device.top - 0.1, x1, rail_y)


def draw():
    cell = gdstk.Cell("pfb_bootstrap")

    # SUPPLY RAILS
    dv.tap(cell, "ptap1", 0.4, RAIL_C, 27.6)
    rect(cell, "Metal1", 0.2, RAIL_C, EDGE - 0.1, RAIL_C + 0.78)
    dv.tap(cell, "ptap1", 0.4, RAIL_A, 27.6)
    rect(cell, "Metal1", 0.2, RAIL_A, EDGE - 0.1, RAIL_A + 0.78)
    rail_c_y = RAIL_C + 0.39
    rail_a_y = RAIL_A + 0.39
    for x in (0.4, EDGE - 0.3):
        pad(cell, x, rail_c_y, "Metal1", "Metal3", width=0.4, height=0.6)
        pad(cell, x, rail_a_y, "Metal1", "Metal3", width=0.4, height=0.6)
        vertical(cell, "Metal3", x, rail_c_y, rail_a_y, width=0.4)

    # LOGIC STAGES
    # Each stage is a PMOS in row B over an NMOS in row C with the same finger count, so the
    # drains line up for one Metal3 output strap and the gates meet on a Metal1 strap in the channel.
    stages = [
        ("release", ("pmos", 6, 3), None),
        ("reset", ("pmos", 6, 3), ("nmos", 3, 3)),
        ("reset_n", ("pmos", 4, 2), ("nmos", 2, 2)),
        ("released", ("pmos", 12, 6), ("nmos", 6, 6)),
        ("on", ("pmos", 8, 4), ("nmos", 8, 4)),
        ("off_en", ("pmos", 6, 3), ("nmos", 6, 3)),
        ("off_phi", ("pmos", 6, 3), ("nmos", 6, 3)),
        ("discharge_phi", ("pmos", 6, 3), ("nmos", 6, 3)),
        ("discharge_en", ("pmos", 6, 3), ("nmos", 6, 3)),
    ]
    up, down, strap_x = {}, {}, {}
    x = LEFT
    for name, pmos, nmos in stages:
        up[name] = dv.mos(cell, "pmos", pmos[1], 0.13, pmos[2], x, ROW_B, gate="bottom")
        if nmos:
            width = nmos[1] / nmos[2]
            down[name] = dv.mos(cell, "nmos", nmos[1], 0.13, nmos[2], x, ROW_C_TOP - width, gate="top")
        length = 0.3 + 0.51 * pmos[2]
        strap_x[name] = dv.snap(x + length + LOGIC_GAP / 2)
        x += length + LOGIC_GAP
    logic_right = x - LOGIC_GAP

    # VDD well and its tie
    rect(cell, "NWell", LEFT - 0.31, ROW_B - 0.31, logic_right + 0.31, VDD_TAP + 0.78 + 0.24)
    dv.tap(cell, "ntap1", LEFT, VDD_TAP, dv.snap(logic_right - LEFT))
    rect(cell, "Metal1", LEFT, VDD_TAP, logic_right, VDD_TAP + 0.78)
    vdd_y = VDD_TAP + 0.39

    # sources to the rails, drains on Metal2
    for device in up.values():
        source_to_rail(cell, device, VDD_TAP + 0.1)
    for name, device in down.items():
        if name not in ("off_phi", "discharge_phi"):
            source_to_rail(cell, device, RAIL_C + 0.6)

    pmos_drain = (ROW_B + 0.05, ROW_B + 1.0)
    nmos_drain = (ROW_C_TOP - 0.95, ROW_C_TOP - 0.05)
    nmos_stack = (ROW_C_TOP - 1.95, ROW_C_TOP - 1.2)
    for name in ("release", "reset", "reset_n", "released", "on"):
        up[name].strap(cell, "D", *pmos_drain)
        if name in down:
            down[name].strap(cell, "D", *nmos_drain)
    up["off_en"].strap(cell, "D", *pmos_drain, reach=up["off_phi"].column_x("D")[-1] + 0.105)
    up["off_phi"].strap(cell, "D", *pmos_drain)
    up["discharge_phi"].strap(cell, "D", *pmos_drain, reach=up["discharge_en"].column_x("D")[-1] + 0.105)
    up["discharge_en"].strap(cell, "D", *pmos_drain)
    down["off_phi"].strap(cell, "D", *nmos_drain)
    down["discharge_phi"].strap(cell, "D", *nmos_drain)
    down["off_en"].strap(cell, "D", *nmos_stack, reach=down["off_phi"].column_x("S")[-1] + 0.105)
    down["off_phi"].strap(cell, "S", *nmos_stack)
    down["discharge_phi"].strap(cell, "S", *nmos_stack, reach=down["discharge_en"].column_x("D")[-1] + 0.105)
    down["discharge_en"].strap(cell, "D", *nmos_stack)

    # gate straps across the channel
    for name in up:
        gate_x = strap_x[name]
        bar = up[name].gate_bar
        rect(cell, "Metal1", bar[0], bar[1], gate_x + 0.15, bar[3])
        low = track_y("ON") if name == "release" else None
        if name in down:
            bar_c = down[name].gate_bar
            rect(cell, "Metal1", bar_c[0], bar_c[1], gate_x + 0.15, bar_c[3])
            low = bar_c[1]
        else:
            low -= 0.15
        rect(cell, "Metal1", gate_x - 0.15, low, gate_x + 0.15, bar[3])

    # stage outputs: Metal3 from the PMOS drain strap to the NMOS drain strap, at the first drain
    output_device = {"release": "release", "reset": "reset", "reset_n": "reset_n", "released": "released",
                     "on": "on", "off": "off_phi", "discharge": "discharge_phi"}
    output_x = {name: dv.snap(up[device].column_x("D")[0]) for name, device in output_device.items()}
    pmos_drain_y = sum(pmos_drain) / 2
    nmos_drain_y = sum(nmos_drain) / 2
    runs_up = {"release": "pass_gate_discharge", "reset": "reset_released", "reset_n": "reset_n",
               "released": "reset_released", "on": "on", "discharge": "pass_gate_discharge"}
    for name, x_out in output_x.items():
        device = output_device[name]
        pad(cell, x_out, pmos_drain_y, "Metal2", "Metal3", height=0.5)
        bottom = pmos_drain_y
        if device in down:
            pad(cell, x_out, nmos_drain_y, "Metal2", "Metal3", height=0.5)
            bottom = nmos_drain_y
        top = pmos_drain_y
        if name in runs_up:
            top = RUN[runs_up[name]]
            pad(cell, x_out, top, "Metal3", "Metal4", width=0.4, height=0.4)
        vertical(cell, "Metal3", x_out, bottom, top)

    # channel links from each output to the gate strap of the stage on its left
    links = [("reset_n", "reset"), ("released", "reset_n"), ("on", "released"), ("off", "on")]
    link_y = track_y("link")
    for source, target in links:
        pad(cell, output_x[source], link_y, "Metal2", "Metal3")
        pad(cell, strap_x[target], link_y, "Metal1", "Metal2")
        horizontal(cell, "Metal2", strap_x[target], output_x[source], TRACK["link"])

    pad(cell, output_x["on"], track_y("ON"), "Metal2", "Metal3")
    pad(cell, strap_x["release"], track_y("ON"), "Metal1", "Metal2")
    horizontal(cell, "Metal2", strap_x["release"], output_x["on"], TRACK["ON"])

    for pin, gates in (("EN", ("off_en", "discharge_en")), ("PHI1", ("off_phi", "discharge_phi"))):
        for name in gates:
            pad(cell, strap_x[name], track_y(pin), "Metal1", "Metal2")
        horizontal(cell, "Metal2", strap_x[gates[0]], EDGE - 0.25, TRACK[pin])
        dv.label(cell, pin, EDGE - 0.2, track_y(pin), "Metal2")

    # ROW A
    x = LEFT
    placed = {}
    row_a = [
        ("bottom", "nmos", 8, 4, 2.0),
        ("start", "nmos", 6, 3, 2.0),
        ("well", None, 0, 0, 0),
        ("input_start", "nmos", 4, 2, 2.0),
        ("input", "nmos", 4, 2, 2.0),
        ("cascode", "nmos", 20, 5, 4.0),
        ("pulldown_late", "nmos", 20, 5, 4.0),
        ("pulldown", "nmos", 20, 5, 4.0),
    ]
    for name, kind, width, fingers, finger_width in row_a:
        if name == "well":
            # boot well: PASS and CHARGE with their n-well tie, all on BOOT_TOP
            well_left = x - ROW_A_GAP + 0.31
            x = well_left + 0.31
            placed["pass"] = dv.mos(cell, "pmos", 10, 0.13, 5, x, BOOT_ROW, gate="bottom")
            x += 0.3 + 0.51 * 5 + ROW_A_GAP
            placed["charge"] = dv.mos(cell, "pmos", 8, 0.13, 4, x, BOOT_ROW, gate="bottom")
            x += 0.3 + 0.51 * 4 + 0.74
            boot_tap_x = x
            boot_tap = dv.tap(cell, "ntap1", x, 14.5, 1.0)
            well_right = x + 1.0 + 0.24
            rect(cell, "NWell", well_left, BOOT_ROW - 0.31, well_right, BOOT_ROW + 2.31)
            rect(cell, "pSD", placed["pass"].x - 0.18, BOOT_ROW - 0.3, placed["charge"].x + 2.52, BOOT_ROW + 2.3)
            x = well_right + 1.0
            continue
        placed[name] = dv.mos(cell, kind, width, 0.13, fingers, x, ROW_A, gate="bottom")
        x += 0.3 + 0.51 * fingers + ROW_A_GAP

    lower = (ROW_A + 0.05, ROW_A + 0.8)
    upper = (ROW_A + 1.2, ROW_A + 1.95)
    stack_lower = (ROW_A + 0.05, ROW_A + 1.8)
    stack_upper = (ROW_A + 2.2, ROW_A + 3.95)
    boot_lower = (BOOT_ROW + 0.05, BOOT_ROW + 0.8)
    boot_upper = (BOOT_ROW + 1.2, BOOT_ROW + 1.95)

    # bottom plate devices: BOOT_BOTTOM on the upper strap
    bottom_plate = []
    bottom_plate.append(placed["bottom"].strap(cell, "D", *upper))
    for name in ("start", "input_start", "input"):
        bottom_plate.append(placed[name].strap(cell, "S", *upper))
    placed["bottom"].strap(cell, "S", *lower)
    placed["start"].strap(cell, "D", *lower)
    vin = placed["input_start"].strap(cell, "D", *lower, reach=placed["input"].column_x("D")[-1] + 0.105)
    placed["input"].strap(cell, "D", *lower)
    dv.label(cell, "VIN", (vin[0] + vin[2]) / 2, (vin[1] + vin[3]) / 2, "Metal2")

    for strap in bottom_plate:
        x0, y0, x1, y1 = strap
        box = (x0 + 0.05, y0, x1 - 0.05, y1)
        via_stack(cell, box, "Metal2", "Metal5")
        rect(cell, "Metal5", box[0], y0, box[2], CAP_METAL5 + 0.5)

    # BOTTOM source to the rail on Metal2, clear of the RESET gate stack
    for column in placed["bottom"].column_x("S")[:2]:
        rect(cell, "Metal2", column - 0.15, rail_a_y, column + 0.15, lower[1])
        pad(cell, column, rail_a_y, "Metal1", "Metal2", width=0.3, height=0.5)

    # turn-off stack: GATE and PULLDOWN below, CASCODE and the VSS source above
    cascode, late, pulldown = placed["cascode"], placed["pulldown_late"], placed["pulldown"]
    cascode.strap(cell, "D", *stack_lower)
    cascode.strap(cell, "S", *stack_upper, reach=late.column_x("D")[-1] + 0.105)
    late.strap(cell, "D", *stack_upper)
    late.strap(cell, "S", *stack_lower, reach=pulldown.column_x("D")[-1] + 0.105)
    pulldown.strap(cell, "D", *stack_lower)
    pulldown.strap(cell, "S", *stack_upper)
    upper_y = sum(stack_upper) / 2
    for column in (pulldown.column_x("S")[0], pulldown.column_x("S")[-1]):
        pad(cell, column, upper_y, "Metal2", "Metal3", width=0.4, height=0.6)
        pad(cell, column, rail_a_y, "Metal1", "Metal3", width=0.4, height=0.6)
        vertical(cell, "Metal3", column, rail_a_y, upper_y, width=0.4)

    # boot well straps: BOOT_TOP above, PASS drain (GATE) and CHARGE drain (VDD) below
    pass_device, charge = placed["pass"], placed["charge"]
    boot_top = pass_device.strap(cell, "S", *boot_upper, reach=boot_tap_x + 0.8)
    charge.strap(cell, "S", *boot_upper)
    pass_drain = pass_device.strap(cell, "D", *boot_lower)
    charge.strap(cell, "D", *boot_lower)
    tap_y = (boot_tap[1] + boot_tap[3]) / 2
    pad(cell, boot_tap_x + 0.5, tap_y, "Metal1", "Metal2", width=0.5, height=0.5)

    # BOOT_TOP up to TopMetal1
    island = (boot_top[0], boot_top[1], charge.column_x("S")[-1] + 0.105, boot_top[3])
    for column in pass_device.column_x("S") + charge.column_x("S"):
        via_stack(cell, (column - 0.2, island[1], column + 0.2, island[3]), "Metal2", "Metal5")
    rect(cell, "Metal5", *island)
    dv.cut_array(cell, "TopVia1", island, 0.42, 0.42, 0.42, 0.165)
    rect(cell, "TopMetal1", island[0] - 0.3, island[1] - 0.3, island[2] + 0.3, CAP_METAL5 + 1.3)

    # GATE line on Metal4, out at the right edge
    rect(cell, "Metal4", pass_device.x, GATE_LINE[0], EDGE, GATE_LINE[1])
    dv.label(cell, "GATE", EDGE - 0.3, sum(GATE_LINE) / 2, "Metal4")
    for column in pass_device.column_x("D"):
        via_stack(cell, (column - 0.2, pass_drain[1], column + 0.2, pass_drain[3]), "Metal2", "Metal4")
        rect(cell, "Metal4", column - 0.2, GATE_LINE[1] - 0.1, column + 0.2, pass_drain[3])
    for column in cascode.column_x("D"):
        via_stack(cell, (column - 0.2, stack_lower[0], column + 0.2, GATE_LINE[1]), "Metal2", "Metal4")
    for device in (charge, placed["input"]):
        bar = device.gate_bar
        pad(cell, bar[2] - 0.35, (bar[1] + bar[3]) / 2, "Metal1", "Metal4")

    # VDD to CHARGE drain and the cascode gate
    charge_vdd_x = charge.column_x("D")[0]
    pad(cell, charge_vdd_x, vdd_y, "Metal1", "Metal3", width=0.4, height=0.6)
    pad(cell, charge_vdd_x, sum(boot_lower) / 2, "Metal2", "Metal3", width=0.4, height=0.6)
    vertical(cell, "Metal3", charge_vdd_x, vdd_y, sum(boot_lower) / 2)
    cascode_gate_x = (cascode.gate_bar[0] + cascode.gate_bar[2]) / 2
    pad(cell, cascode_gate_x, vdd_y, "Metal1", "Metal3", width=0.4, height=0.6)
    pad(cell, cascode_gate_x, (cascode.gate_bar[1] + cascode.gate_bar[3]) / 2, "Metal1", "Metal3")
    vertical(cell, "Metal3", cascode_gate_x, vdd_y, (cascode.gate_bar[1] + cascode.gate_bar[3]) / 2)

    # ROW A GATES FROM THE LOGIC
    def drop(run, x_drop, y_end, bottom="Metal1"):
        pad(cell, x_drop, RUN[run], "Metal3", "Metal4", width=0.4, height=0.4)
        pad(cell, x_drop, y_end, bottom, "Metal3")
        vertical(cell, "Metal3", x_drop, RUN[run], y_end)

    def gate_y(device):
        return (device.gate_bar[1] + device.gate_bar[3]) / 2

    def run(name, x0, x1):
        rect(cell, "Metal4", min(x0, x1) - 0.2, RUN[name] - 0.2, max(x0, x1) + 0.2, RUN[name] + 0.2)

    reset_x = placed["bottom"].gate_bar[2] - 0.05
    drop("reset_released", reset_x, gate_y(placed["bottom"]))
    run("reset_released", reset_x, output_x["reset"])

    late_x = (late.gate_bar[0] + late.gate_bar[2]) / 2
    drop("reset_released", late_x, gate_y(late))
    run("reset_released", output_x["released"], late_x)

    on_x = placed["start"].gate_bar[2] - 0.25
    drop("on", on_x, gate_y(placed["start"]))
    run("on", on_x, output_x["on"])

    reset_n_x = (placed["input_start"].gate_bar[0] + placed["input_start"].gate_bar[2]) / 2
    drop("reset_n", reset_n_x, gate_y(placed["input_start"]))
    run("reset_n", output_x["reset_n"], reset_n_x)

    start_drain_x = placed["start"].column_x("D")[0]
    drop("pass_gate_discharge", start_drain_x, sum(lower) / 2, bottom="Metal2")
    pass_gate_x = pass_device.gate_bar[2] - 0.3
    drop("pass_gate_discharge", pass_gate_x, gate_y(pass_device))
    run("pass_gate_discharge", output_x["release"], pass_gate_x)

    discharge_x = (pulldown.column_x("S")[0] + pulldown.column_x("S")[-1]) / 2
    drop("pass_gate_discharge", discharge_x, gate_y(pulldown))
    run("pass_gate_discharge", output_x["discharge"], discharge_x)

    # BOOT CAPACITOR
    cap = dv.pcell("cmim", w="25.8u", l="25.8u")
    dv.place(cell, cap, 0.7 + 0.6, CAP_METAL5 + 0.6)

    # PORT LABELS
    dv.label(cell, "VDD", LEFT + 0.5, vdd_y, "Metal1")
    dv.label(cell, "VSS", LEFT + 0.5, rail_c_y, "Metal1")
    return cell
