# nw_b1_probe

The smallest layouts that show when signoff's drc enforces NW.b1, the kit's rule that n-wells on different nets stand at least 1.8 um apart. nw_b1_probe holds two n-wells 1.0 um apart, each tied by a 1 um ntap1, the one labelled A and the other B. nw_b1_bridge is the same layout with an nmos (w 1 um, l 0.13 um) in the p-well below the gap. Its source is wired on Metal1 to A, its drain to B, and its gate to VSS, so it is off. Both cells hold a ptap1 on VSS below the gap, which keeps the nmos within reach of a substrate tie for LU.b. Each well reaches 1 um past its tap, so that the nBuLay which ntap1 draws is far enough apart for NBL.c and NBL.d at a 1.8 um gap.

Copy this folder to a scratch place, because the script and signoff write build/ where they are run. Then, with signoff 1.6c:

    $PYTHON_EXE nw_b1_probe.py          # build/nw_b1_probe.gds and build/nw_b1_bridge.gds; give a gap in um to draw another
    signoff run signoff/probe.toml --only drc -v

At the 1.0 um gap, signoff printed these items and ended with SIGNOFF FAIL.

    pass nw_b1_bridge: no violation
    fail nw_b1_probe/NW.b1: KLayout: 1 of '5.1.NW.b1 : Min. PWell width between NWell regions (different net) is 1.8 um' at (2.5, 0.5)
    fail nw_b1_probe/NBL.c: KLayout: 1 of '5.3.NBL.c : Min. PWell width between nBuLay regions (different net) is 3.2 um' at (2.5, 0.5)
    fail nw_b1_probe/NBL.d: KLayout: 1 of '5.3.NBL.d : Min. PWell width between nBuLay and NWell (different net) is 2.2 um' at (2.5, 0.5)

At 1.8 um it printed "no violation" for both cells and ended with SIGNOFF PARTIAL.

| gap between the wells | nw_b1_probe | nw_b1_bridge |
|---|---|---|
| 1.0 um | fails NW.b1, NBL.c and NBL.d | no violation |
| 1.8 um | no violation | no violation |

The bridge passes because the kit's DRC deck decides what "different net" means from its own connectivity, and that connectivity runs through every MOS channel. With CONNECTIVITY_RULES set, the kit's main deck (ihp-sg13g2.drc, in its section on layer connections) connects Cont to nactiv, pactiv, nact_fet and pact_fet, which are Activ of each doping with the part under GatPoly kept. It also connects NWell to ntap, ntap to Cont and Cont to Metal1. The nmos's source and drain contacts therefore sit on one nactiv shape, A and B with their wells become one net, and NW.b1, NBL.c and NBL.d find two wells on the same net. With the drain's wire to B removed, the bridge fails the same three rules as the probe. LVS is not misled, since `--only drc,lvs` matches the bridge's nmos between the separate nets A and B. Signoff's drc therefore misses a gap under 1.8 um between wells on different nets whenever a transistor joins the two nets, and such gaps have to be checked another way.

Without the ptap1, and with the gate then left floating, the bridge failed only LU.b at 1.0 um and the probe's items were unchanged. The probe's LVS fails with "the schematic holds no device", as signoff treats the taps as wires.

## gmcore with the input devices' bulk at VDD

With MA and MA1 at VDD, gmcore's n-wells are at VDD but for MT's well at SC. gmcore_sc_gap.py
draws gmcore with GROUP_GAP cut by 3.0 um, which brings MT's well 1.0 um below the VDD well of
the group source and leaves every other pair of wells on different nets at least 1.8 um apart.
From the root of a copy of the project, with signoff 1.6c:

    PYTHONPATH=. python3 tests/cases/nw_b1_probe/gmcore_sc_gap.py
    signoff run signoff/gmcell.toml --only drc -v

signoff ended with SIGNOFF FAIL. Beside failures of NW.c, NW.c1, NW.f, NW.f1 and pSD.c elsewhere in
the cell, which the closer groups cause and which we did not trace one by one, it printed these:

    fail gmcore/NW.b1: KLayout: 1 of '5.1.NW.b1 : Min. PWell width between NWell regions (different net) is 1.8 um' at (44.043, 39.82)
    fail gmcore/NBL.c: KLayout: 1 of '5.3.NBL.c : Min. PWell width between nBuLay regions (different net) is 3.2 um' at (43.68, 39.82)
    fail gmcore/NBL.d: KLayout: 1 of '5.3.NBL.d : Min. PWell width between nBuLay and NWell (different net) is 2.2 um' at (43.565, 39.82)

The marker sits in the planted gap, between the top of MT's well (y = 39.32 um) and the bottom of
the VDD well (y = 40.32 um). No MOS channel joins SC to VDD, since R lies between SC and S and
the deck does not connect through rppd, so the kit's deck keeps the two wells on different nets
and NW.b1 catches the gap. The fault of the deck that this folder shows stays, but gmcore has no
pair of wells that it would join.
