# well_probe

The smallest layout that shows what signoff's extraction does with an n-well. It holds one 10 x 10 um n-well tied to the port W by the kit's ntap1, and a ptap1 on VSS 3 um outside the well. The schematic is empty, since signoff treats both taps as wires.

Copy this folder to a scratch place, because the script and signoff write build/ where they are run. Then, with signoff 1.6c:

    $PYTHON_EXE well_probe.py          # build/well_probe.gds; give a side in um to draw another well
    signoff extract signoff/probe.toml well_probe

The extracted netlist, build/extracted/well_probe.spice, holds a single capacitor from W to VSS, and it is no junction. It shrinks when the well grows, so it comes from the W tie's Metal1 and not from the well. The kit's Magic extraction rules give the n-well no capacitance, and note that it is still to be done, ideally as a diode. The kit's ddnwpsub model gives the junction at 0 V as 70.13 aF/um2 of area, 471.3 aF/um of perimeter and 5.61 fF for the corners, and an ngspice AC run of the model gives the same totals.

| well | extracted C from W to VSS | ddnwpsub at 0 V |
|---|---|---|
| 10 x 10 um | 0.0288 fF | 31.48 fF |
| 20 x 20 um | 0.0184 fF | 71.37 fF |

Both layouts pass DRC. `signoff run signoff/probe.toml --only drc,lvs,pex` fails LVS with "the schematic holds no device", but this does not stop the extraction. A project that simulates a netlist extracted by signoff must therefore add each n-well's junction itself, as a ddnwpsub between the well's net and the substrate.
