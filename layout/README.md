# ifm_ota layout

The drawn OTA of appifm: one Magic batch script, `ifm_ota.tcl`, on the
SKY130 kit's device generators (`sky130::sky130_fd_pr__*_draw` through
`magic::gencell_makecell`) and its via, tap and guard-ring helpers. No
router: every wire is a straight rectangle that the script paints.

    make layout        # build/layout/ifm_ota.mag and ifm_ota.gds (flat)
    make layout-png    # docs/ifm_ota-layout.png
    signoff extract signoff/ifm_ota.toml     # LVS and build/extracted/ifm_ota.spice
    signoff run signoff/ifm_ota.toml         # DRC, LVS, extraction, ota_gm_flat, the layout fault

`make layout` fails on any Magic error in the script. DRC (KLayout's deck
and Magic's full rules) and LVS are signoff's, through signoff/ifm_ota.toml.

## Arrangement

Rows of devices, bottom to top, each centred on the core's axis and set in
its own guard ring (p-tap rings on VSS around NMOS rows, n-well with an n-tap
ring on VDD around PMOS rows; neighbouring rings share a line):

| row | devices | arrangement |
|---|---|---|
| bias | XMr1, XMr9, XMun (L 20), XMsw, XMfi_n | reference and I_u copy about one centre: D un r9 r1 r9 un D |
| tails | XMta, XMtb (2 x 30 um), XMtc (2 x 22.5 um), L 20 | D a b c c b a D |
| core | 38 composite units (W 20 / L 1 lvt input device beside its diode), a dummy unit at each end | mirror-symmetric about the row's centre: the outer pairs' single units next to the centre, then the centre pair, then a_p and b_n alternating outwards; every pair's two sides share the row's centre |
| nturn | XMnm, XMno (4 x 12.5 um, L 10) | ABBA BAAB |
| ncasc | XMnk, XMoc (2 x 5 um, L 2, lvt) | ABBA |
| pcasc | XMco, XMcm (2 x 2 um, L 1, lvt) | ABBA |
| pmir1, pmir2 | XMpp, XMpo, XMpn, XMpm (4 x 20 um, L 10 each) | each device's four fingers mirrored about the centre over two rows |
| pbias1, pbias2 | 10 XMup, 11 XMped, 1 XMdly units (W 4 / L 10), XMfi_p | both rows mirror-symmetric; XMdly at the centre |

Every matched group ends in dummies (same W and L; the FAST inverter and
switch sit outside them) with all terminals on the row's supply, which LVS
drops as shorted devices. Tall rows have a tap strip
between fingers (latch-up rule LU.2). Drains sit on the outer side of each
half row, so the halves mirror each other.

Wiring: device strips and gate stubs on metal1; in each row, metal2 tracks
for drains and non-supply sources below the fingers and for gates above
them; sources on a supply run straight down to the ring. Each net that spans
rows has one metal3 trunk (offsets in `TRUNK_DX`). Ports are labelled on the
tracks' left ends (INP INN IBIAS FAST OUT IPED IDLY) and on the rings
(VSS bottom left, VDD top left); the inner nets sp, sn, ta, tb, tc, nc, pu
are labelled too, so that benches can probe them on the extracted netlist.

Size: 176.1 x 230.9 um, 40,659 um2 (signoff's ifm_ota.area_um2), with
3.7 pF of extracted wiring capacitance in all, most of it on the supplies.

The layout fault tests/faults/ota_layout_drain_swap.patch (one unit of outer
pair a with its drain on sn) must fail LVS; signoff/ifm_ota.toml runs it.
