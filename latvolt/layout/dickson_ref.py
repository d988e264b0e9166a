"""Worked-case Dickson chain: diodes, stage capacitors and output capacitor."""

import klayout.db as db

from . import kit, pump_cap, pump_diode

CAP_GAP = 2.0
NODE_RISE = 1.0
NODE_WIRE = 0.5
CAP_RISE = 4.0
RISER = 2.0
BUS = 2.0
BUS_GAP = 2.0
NW_DROP = 2.0
PIN = 1.0


def placed(pins, trans):
    return {name: rect.transformed(trans) for name, rect in pins.items()}


def draw(layout, params, devdir, name="dickson_ref"):
    """Draw the chain with PHI1, PHI2, VIN, VOUT and VSS as ports."""
    stages = params["stages"]
    diode, diode_pins = pump_diode.draw(layout, params["diode_w"], params["diode_l"],
                                        devdir, name="dickson_ref_diode")
    stage_cap, stage_pins = pump_cap.draw(layout, params["c_stage_pf"], devdir,
                                          name="dickson_ref_stage_cap")
    out_cap, out_pins = pump_cap.draw(layout, params["c_out_pf"], devdir,
                                      name="dickson_ref_out_cap")
    top = layout.create_cell(name)
    cap_box = stage_cap.dbbox()
    pitch = kit.snap(cap_box.width() + CAP_GAP)

    # Diodes in a row, mirrored so that each node's wire meets no other stub
    diodes = []
    for index in range(stages + 1):
        trans = db.DTrans(db.DTrans.M90, index * pitch, 0.0)
        top.insert(db.DCellInstArray(diode.cell_index(), trans))
        diodes.append(placed(diode_pins, trans))
    row = diode.dbbox()
    wire_low = row.top + NODE_RISE
    wire_high = wire_low + NODE_WIRE

    # Node wires on met2 from each cathode to the next anode
    nodes = []
    for index in range(stages + 2):
        ends = []
        if index > 0:
            ends.append(diodes[index - 1]["K"])
        if index <= stages:
            ends.append(diodes[index]["A"])
        for rect in ends:
            kit.box(top, "met2", rect.left, rect.top, rect.right, wire_high)
        left = min(rect.left for rect in ends)
        right = max(rect.right for rect in ends)
        nodes.append([left, right])
    nodes[0][0] -= 6.0
    nodes[-1][1] += 6.0
    for left, right in nodes:
        kit.box(top, "met2", left, wire_low, right, wire_high)

    # Stage capacitors turned over, top plate bus facing the diodes
    cap_bottom = wire_high + CAP_RISE
    caps = []
    for stage in range(1, stages + 1):
        centre = (stage - 0.5) * pitch
        trans = db.DTrans(db.DTrans.R180, centre + cap_box.center().x,
                          cap_bottom + cap_box.top)
        top.insert(db.DCellInstArray(stage_cap.cell_index(), trans))
        caps.append(placed(stage_pins, trans))

    # Node risers on met4 up to each top plate
    for stage in range(1, stages + 1):
        left, right = nodes[stage]
        x = (left + right) / 2
        kit.stack(top, "met2", "met4", x - RISER / 2, wire_low - 0.25,
                  x + RISER / 2, wire_high + 0.25)
        kit.box(top, "met4", x - RISER / 2, wire_high, x + RISER / 2,
                caps[stage - 1]["TOP"].top)

    # Clock buses above the capacitors: PHI2 on met3, PHI1 on met3 and met4
    cap_top = max(cap["BOT"].top for cap in caps)
    phi2 = (cap_top + BUS_GAP, cap_top + BUS_GAP + BUS)
    phi1 = (phi2[1] + BUS_GAP, phi2[1] + BUS_GAP + BUS)
    bus_left = -6.0
    bus_right = caps[-1]["BOT"].right
    kit.box(top, "met3", bus_left, phi2[0], bus_right, phi2[1])
    kit.stack(top, "met3", "met4", bus_left, phi1[0], bus_right, phi1[1])
    for stage, cap in enumerate(caps, start=1):
        x = cap["BOT"].center().x
        if stage % 2:
            kit.box(top, "met4", x - RISER / 2, cap["BOT"].top, x + RISER / 2, phi1[0])
        else:
            kit.box(top, "met3", x - RISER / 2, cap["BOT"].top, x + RISER / 2, phi2[0])

    # Substrate rings joined on met1, well rings dropped to a met2 bus
    vss = diodes[0]["VSS"]
    well = diodes[0]["NW"]
    well_bus = (row.bottom - NW_DROP - NODE_WIRE, row.bottom - NW_DROP)
    for pins in diodes:
        x = pins["NW"].center().x
        kit.stack(top, "met1", "met2", x - 0.25, pins["NW"].bottom, x + 0.25, pins["NW"].top)
        kit.box(top, "met2", x - 0.25, well_bus[0], x + 0.25, pins["NW"].top)

    # Output capacitor to the right, bottom plate bus on the substrate bus
    out_box = out_cap.dbbox()
    riser_x = caps[-1]["BOT"].right + 3.0
    out_left = riser_x + 3.0
    out_trans = db.DTrans(out_left - out_box.left, vss.bottom - out_pins["BOT"].bottom)
    top.insert(db.DCellInstArray(out_cap.cell_index(), out_trans))
    out = placed(out_pins, out_trans)
    kit.box(top, "met1", -6.0, vss.bottom, out["BOT"].right, vss.top)
    kit.stack(top, "met1", "met3", out["BOT"].left, out["BOT"].bottom,
              out["BOT"].right, out["BOT"].top)

    # Output node: last cathode, well bus and output top plate on one riser
    kit.box(top, "met2", well.center().x - 0.25, well_bus[0], riser_x + RISER / 2, well_bus[1])
    kit.stack(top, "met2", "met4", riser_x - RISER / 2, well_bus[0] - 0.25,
              riser_x + RISER / 2, well_bus[1] + 0.25)
    kit.box(top, "met2", nodes[-1][0], wire_low, riser_x + RISER / 2, wire_high)
    kit.stack(top, "met2", "met4", riser_x - RISER / 2, wire_low - 0.25,
              riser_x + RISER / 2, wire_high + 0.25)
    kit.box(top, "met4", riser_x - RISER / 2, well_bus[0] - 0.25, riser_x + RISER / 2,
            out["TOP"].top)
    kit.box(top, "met4", riser_x - RISER / 2, out["TOP"].bottom, out["TOP"].left + 1.0,
            out["TOP"].top)

    # Ports
    kit.pin(top, "met2", "VIN", nodes[0][0], wire_low, nodes[0][0] + PIN, wire_high)
    kit.pin(top, "met3", "PHI1", bus_left, phi1[0], bus_left + PIN, phi1[1])
    kit.pin(top, "met3", "PHI2", bus_left, phi2[0], bus_left + PIN, phi2[1])
    kit.pin(top, "met1", "VSS", -6.0, vss.bottom, -6.0 + PIN, vss.top)
    kit.pin(top, "met4", "VOUT", riser_x - RISER / 2, out["TOP"].bottom,
            riser_x + RISER / 2, out["TOP"].top)
    return top
