from drawing import GRID, bus, capacitor, drops, label, place, rect, row, save, spans, start, take, wire

layout, top = start("dco_ring")

# devices (drain gate source), 8 um pmos and 4 um nmos fingers
nmos_ring = [(f"xmn{i}", (f"a{i}", f"a{(i + 1) % 3 + 1}", "ictl"), 40, 0.13, 10) for i in (1, 2, 3)]
pmos_ring = [(f"xmp{i}", (f"a{i}", f"a{(i + 1) % 3 + 1}", "vdda"), 80, 0.13, 10) for i in (1, 2, 3)]
nmos_buffer = [("xmrn", ("b1", "vdda", "bin"), 0.15, 4, 1),
               ("xmb1n", ("b1", "bin", "vss"), 1, 0.13, 1),
               ("xmb2n", ("ckv", "b1", "vss"), 3, 0.13, 1)]
pmos_buffer = [("xmrp", ("b1", "vss", "bin"), 0.3, 4, 1),
               ("xmb1p", ("b1", "bin", "vdda"), 2, 0.13, 1),
               ("xmb2p", ("ckv", "b1", "vdda"), 6, 0.13, 2)]

# channel: each ring node between one vdda and one vss track, bin shielded by vss
tracks = ["vss", "a1", "vdda", "a2", "vss", "a3", "vdda", "b1", "ckv", "vss", "bin", "vss"]
track_y = [GRID * k for k in range(len(tracks))]
nmos_line = -GRID
pmos_line = track_y[-1] + GRID
STAGE = 16 * GRID
ring_start = 2 * GRID

# the source strap sits a little lower, since it joins a wide bus
RAILED = (-0.47, -1.05)

# three equal stages, each with its node capacitor over it, then the buffer
stage = [ring_start + i * STAGE for i in range(3)]
for i in range(3):
    row([nmos_ring[i]], "nmos", nmos_line, False, stage[i], railed=("ictl",), count=2, levels=RAILED)
    row([pmos_ring[i]], "pmos", pmos_line, True, stage[i], railed=("vdda",), count=2, levels=RAILED)
buffer_start = ring_start + 3 * STAGE
nmos_end, _ = row(nmos_buffer, "nmos", nmos_line, False, buffer_start)
pmos_end, _ = row(pmos_buffer, "pmos", pmos_line, True, buffer_start)
width = max(nmos_end, pmos_end)
ring_end = stage[2] + STAGE - 2 * GRID

# ictl: the stages' common source, a wide bus under the nmos row
nmos_base = nmos_line - 4.52
rect("m2", ring_start, nmos_base - 0.9, ring_end, nmos_base - 1.4)
bus(["m2", "m3", "m4"], ring_start, nmos_base - 3.4, ring_end, nmos_base - 1.4)
tap_low = nmos_base - 4.6
place("ptap1", 0, tap_low, w=f"{width:.2f}u", l="1u")
drops.append(("vss", take(buffer_start, width, buffer_start + 1), tap_low + 0.5, "m1"))
drops.append(("vss", take(GRID, GRID, GRID), tap_low + 0.5, "m1"))

# vdda: a bus over the pmos row, on its well tie
pmos_base = pmos_line + 8.52
rect("m2", ring_start, pmos_base + 0.9, ring_end, pmos_base + 1.4)
tap_high = pmos_base + 1.6
place("ntap1", 0, tap_high, w=f"{width:.2f}u", l="1u")
bus(["m1", "m2"], ring_start, tap_high + 0.03, ring_end, tap_high + 0.97)
rect("m2", ring_start, pmos_base + 1.4, ring_end, tap_high + 0.03)
drops.append(("vdda", take(buffer_start, width, buffer_start + 1), tap_high + 0.5, "m1"))
rect("nwell", -0.5, pmos_line, width + 0.5, tap_high + 1.24)

# node capacitors over their stages, the coupling capacitor above the well tie
for i in range(3):
    capacitor(stage[i], pmos_line + 1.5, 5, 6.6, f"a{i + 1}", "vss")
capacitor(stage[2] - 1.2, tap_high + 2.2, 8, 8, "a3", "bin")

# the three node tracks run the same length
span = spans()
links = {net: -GRID * (k + 1) for k, net in enumerate(("vss", "vdda"))}
for net, x in links.items():
    span[net] = (min(span[net][0], x), span[net][1])
ring_span = (min(span[f"a{i}"][0] for i in (1, 2, 3)), max(span[f"a{i}"][1] for i in (1, 2, 3)))
for i in (1, 2, 3):
    span[f"a{i}"] = ring_span
levels = {net: [y for n, y in zip(tracks, track_y) if n == net] for net in span}
wire(levels, span, links)

# ports
for net in ("vdda", "vss", "ckv"):
    label(net, span[net][0], levels[net][0])
label("ictl", ring_start + 0.5, nmos_base - 2.4)
save()
