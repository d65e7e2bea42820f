# NMOS row at the bottom on a substrate tie, PMOS row above in one well, gate bars facing the channel between.
from layout.draw import METAL, NWELL


def dummy(block, kind, w, l, x, y, outer, gate_side):
    device = block.mos(kind, w, l, 1, x, y)
    bar = device.gate(gate_side)
    device.rail([0, 1], side="bottom" if gate_side == "top" else "top")
    strip = device.strips[outer]
    top = max(bar[3], device.y1) if gate_side == "top" else device.y0
    bottom = device.y0 if gate_side == "top" else min(bar[1], device.y0)
    block.rect(METAL[1], strip - 0.08, bottom, strip + 0.08, top)
    block.rect(METAL[1], min(strip - 0.08, bar[0]), bar[1], max(strip + 0.08, bar[2]), bar[3])
    return device


def cascodes(block, kind, w, x, y, order, side):
    """Ramp (C) and dump (D) cascode fingers in pairs on one diffusion, the shared source strips
    between pairs, a dummy at each end. C gates face the given side, D gates and dummies the other."""
    b = block
    fingers = "X" + order + "X"
    row = b.fingers(kind, w, "0.5u", len(fingers), x, y)
    nets = {"shared": [], "drain_c": [], "drain_d": []}
    # the strip inside a pair is its drain, every strip between pairs the shared source
    for j in range(len(fingers) + 1):
        inside = j % 2 == 0 and 0 < j < len(fingers) - 1
        nets[f"drain_{fingers[j].lower()}" if inside else "shared"].append(j)
    found = {}
    for net, fraction in (("shared", 0.2), ("drain_c", 0.5), ("drain_d", 0.8)):
        found[net] = row.bus(nets[net], fraction=fraction)
    other = "top" if side == "bottom" else "bottom"
    for name, gate_side in (("C", side), ("D", other)):
        bars = [row.gate(gate_side, fingers=[i, i + 1]) for i in range(1, len(fingers) - 1, 2) if fingers[i] == name]
        found[f"gate_{name.lower()}"] = b.rect(METAL[1], bars[0][0], bars[0][1], bars[-1][2], bars[-1][3])
    for finger, strip in ((0, 0), (len(fingers) - 1, len(fingers))):
        bar = row.gate(other, fingers=[finger])
        x_strip = row.strips[strip]
        edge = row.y1 if other == "top" else row.y0
        b.rect(METAL[1], x_strip - 0.08, min(edge, bar[1]), x_strip + 0.08, max(edge, bar[3]))
        b.rect(METAL[1], min(x_strip - 0.08, bar[0]), bar[1], max(x_strip + 0.08, bar[2]), bar[3])
    found["row"] = row
    return found


def draw(block):
    ny, py = 1.5, 9.4
    b = block

    # TIES AND WELL
    ptap = b.tap("ptap1", 0.5, 0.0, 38.0, 0.6)
    ntap = b.tap("ntap1", 0.5, 16.4, 38.0, 17.4)
    b.rect(NWELL, 0.2, py - 0.8, 38.3, 17.7)

    # T4 WITH DUMMIES
    dummy(b, "nmos", "4u", "1u", 1.0, ny, 0, "top")
    t4 = b.mos("nmos", "16u", "1u", 4, 2.38, ny)
    dummy(b, "nmos", "4u", "1u", 2.38 + 5.52, ny, 1, "top")
    gn = t4.gate("top")
    vss4 = t4.rail(t4.even())
    b.rect(METAL[1], 1.0, ptap[3] - 0.1, 9.58, vss4[3])
    n4 = t4.bus(t4.odd())

    # T4C AND T4D INTERLEAVED
    t4x = cascodes(b, "nmos", "4u", 11.0, ny, "CCDDDDCC", "top")
    y_n4 = (t4x["shared"][1] + t4x["shared"][3]) / 2
    b.wire(2, [(n4[2], (n4[1] + n4[3]) / 2), (10.3, (n4[1] + n4[3]) / 2), (10.3, y_n4), (t4x["shared"][0], y_n4)])

    # T3 WITH DUMMIES
    dummy(b, "pmos", "6u", "1u", 1.0, py, 0, "bottom")
    t3 = b.mos("pmos", "48u", "1u", 8, 2.38, py)
    dummy(b, "pmos", "6u", "1u", 2.38 + 11.04, py, 1, "bottom")
    gp = t3.gate("bottom")
    vdd3 = t3.rail(t3.even(), side="top")
    b.rect(METAL[1], 1.0, vdd3[1], 15.1, ntap[1] + 0.1)
    n3 = t3.bus(t3.odd())

    # T3C AND T3D INTERLEAVED
    t3x = cascodes(b, "pmos", "6u", 17.0, py, "CCDDCCDDDDCCDDCC", "bottom")
    y_n3 = (n3[1] + n3[3]) / 2
    y_shared = (t3x["shared"][1] + t3x["shared"][3]) / 2
    b.wire(2, [(n3[2], y_n3), (16.3, y_n3), (16.3, y_shared), (t3x["shared"][0], y_shared)])

    # ENABLE INVERTER AND PRECHARGE SWITCH
    invn = b.mos("nmos", "0.3u", "0.13u", 1, 35.0, ny)
    invp = b.mos("pmos", "0.5u", "0.13u", 1, 35.0, py)
    en_n = invn.gate("top")
    en_p = invp.gate("bottom")
    vss_inv = invn.rail([0])
    b.rect(METAL[1], vss_inv[0], ptap[3] - 0.1, vss_inv[2], vss_inv[3])
    vdd_inv = invp.rail([0], side="top")
    b.rect(METAL[1], vdd_inv[0], vdd_inv[1], vdd_inv[2], ntap[1] + 0.1)
    enb_n = invn.bus([1])
    enb_p = invp.bus([1])
    pre = b.mos("nmos", "0.3u", "0.5u", 1, 29.0, ny)
    enb_gate = pre.gate("top")
    vpre = pre.rail([0])
    ramp_pre = pre.bus([1])

    # ROUTES
    x_en = (en_n[0] + en_n[2]) / 2
    b.wire(1, [(x_en, en_n[3] - 0.15), (x_en, en_p[1] + 0.15)], width=0.26)
    x_enb = invn.strips[1]
    b.wire(3, [(x_enb, (enb_n[1] + enb_n[3]) / 2), (x_enb, (enb_p[1] + enb_p[3]) / 2)])
    b.via(x_enb, (enb_n[1] + enb_n[3]) / 2, 2, 3)
    b.via(x_enb, (enb_p[1] + enb_p[3]) / 2, 2, 3)
    y_enb = 7.4
    x_pre = (enb_gate[0] + enb_gate[2]) / 2
    b.wire(3, [(x_enb, y_enb), (x_pre, y_enb)])
    b.wire(1, [(x_pre, enb_gate[3] - 0.15), (x_pre, y_enb)], width=0.26)
    b.via(x_pre, y_enb, 1, 3)

    ramp_n, ramp_p = t4x["drain_c"], t3x["drain_c"]
    x_ramp = t3x["row"].strips[6]
    y_rn = (ramp_n[1] + ramp_n[3]) / 2
    y_rp = (ramp_p[1] + ramp_p[3]) / 2
    y_rpre = (ramp_pre[1] + ramp_pre[3]) / 2
    b.wire(2, [(ramp_n[2], y_rn), (x_ramp, y_rn)])
    b.wire(2, [(ramp_pre[0], y_rpre), (x_ramp, y_rpre)])
    b.wire(3, [(x_ramp, y_rpre), (x_ramp, y_rp)])
    for y in (y_rn, y_rpre, y_rp):
        b.via(x_ramp, y, 2, 3)

    vdd_n = t4x["drain_d"]
    x_vdd = t4x["row"].strips[4]
    y_vn = (vdd_n[1] + vdd_n[3]) / 2
    y_ntap = (ntap[1] + ntap[3]) / 2
    b.wire(3, [(x_vdd, y_vn), (x_vdd, y_ntap)])
    b.via(x_vdd, y_vn, 2, 3)
    b.via(x_vdd, y_ntap, 1, 3)

    vss_p = t3x["drain_d"]
    x_vss = t3x["row"].strips[8]
    y_vp = (vss_p[1] + vss_p[3]) / 2
    y_ptap = (ptap[1] + ptap[3]) / 2
    b.wire(3, [(x_vss, y_vp), (x_vss, y_ptap)])
    b.via(x_vss, y_vp, 2, 3)
    b.via(x_vss, y_ptap, 1, 3)

    # PINS
    b.pin("gp", 1, *gp)
    b.pin("gn", 1, *gn)
    b.pin("g3c", 1, *t3x["gate_c"])
    b.pin("g3d", 1, *t3x["gate_d"])
    b.pin("g4c", 1, *t4x["gate_c"])
    b.pin("g4d", 1, *t4x["gate_d"])
    b.pin("en", 1, x_en - 0.13, 7.0, x_en + 0.13, 7.6)
    b.pin("vpre", 1, *vpre)
    b.pin("ramp", 3, x_ramp - 0.15, 7.0, x_ramp + 0.15, 7.6)
    b.pin("vdd", 1, *ntap)
    b.pin("vss", 1, *ptap)
