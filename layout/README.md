# Spectroscopy channel layout

The layout of the spectroscopy channel is drawn by `layout/channel.tcl`, a Magic script that places every device with the kit's device generators (`magic::gencell sky130::sky130_fd_pr__...`) and wires them on a fixed track scheme. The wiring is read from `golden/channel.tcl`, a device list kept apart from the drawn schematic `xschem/channel.sch` so that LVS compares two descriptions made apart, and the sizes from `build/spectroscopy/sizes.tcl`, so a new sizes file gives a new layout without any change to the script. With the sizes that `bin/golden size` writes for the spectroscopy channel the block measures 9891 um2 (sign-off in the `.ci/run` of commit fcd5636 on 2026-12-23).

## 1 Build

The generator is run from the repository root once `build/spectroscopy/sizes.tcl` exists, which `make` provides.

    magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/channel.tcl

The run takes a few seconds and exits with status 1 when a device cannot be drawn. Its outputs are listed in the table below.

| File | Contents |
|---|---|
| `build/spectroscopy/spectroscopy.mag` | flat top cell `spectroscopy` |
| `build/spectroscopy/spectroscopy.gds` | GDS of the top cell, used by the sign-off |
| `build/spectroscopy/spectroscopy.lef` | LEF abstract written by Magic |
| `build/spectroscopy/sky130_fd_pr__*.mag` | generated device cells, before flattening |

The layout is checked with `signoff run signoff/spectroscopy.toml --only drc,lvs,pex`.

## 2 Floorplan

All PMOS devices sit in an upper row on one n-well tied to `vdd`. The NMOS devices, the native devices and the resistors `RP` and `RH` sit in a lower row on the substrate, which is `vss`. The routing channel lies between the two rows, and the hold capacitor `CH` stands to the right of the channel. Matched devices are placed side by side in the order below.

| Row | Order, left to right |
|---|---|
| upper | MPB3 MPB MPB4 MP1 MP2 MC1 MC2 MG M1 |
| lower | MNB MNB2 MNB3 MNB4 MFB MT MI1 MI2 ML1 ML2 MN3 MN4 MS RP MR RH MF |

A device missing from these lists is appended to its row. Every device has its own guard ring (a p+ ring for NMOS and the resistors, an n+ ring for PMOS), which is its body tie. The `m` units of a transistor are drawn as fingers of one device, and LVS merges them into the schematic's total width. The `series` strips of a resistor are drawn as one kit device with that many parallel strips in one ring, and metal1 bars join neighbouring strips at alternate ends. With an even count, as for the pull-up `RP` (12 strips of 0.35 um by 20 um), both ends of the chain face the routing channel. LVS merges the series strips on both sides.

`CH` is one kit array of `m` units, 2 by 2 for the spectroscopy channel. The spacing between the MiM plates of neighbouring units is the single value `mim_spacing` (1.6 um) in the script. The MiM spacing rule (capm.2a) asks for 0.84 um.

## 3 Routing

Every device terminal is brought to a metal2 strap that runs straight into the channel, where it lands by a via on the metal3 track of its net. The terminals are the drain and source strips, a metal1 bar that joins the gate contacts on the channel side, and a corner of the guard ring for the body. The far end of a resistor chain with an odd strip count, such as `RH`, is first led out of its ring in metal1.

The channel holds one horizontal metal3 track per net for the upper row and, below them, one per net for the lower row. The bottom plate net (`vss`) takes the lowest track. A net used by both rows has one track in each half, and the two are joined by a metal2 connector at the right end of the channel. The `vss` track runs on into the metal3 bottom plates of `CH`. The top plates are joined in metal4 above the array and come down in metal4 to the `hold` track.

## 4 Labels

The ports are labelled on metal3 at the left end of their tracks and made ports in the schematic's order. The probe labels let benches read the nodes of the extracted netlist (for example `v(xdut.hold)`). Both sets are listed below.

| Label | Kind | Index |
|---|---|---|
| vdd | port | 1 |
| vss | port | 2 |
| in | port | 3 |
| out | port | 4 |
| rst | port | 5 |
| ibias | port | 6 |
| hold | probe | |
| sense | probe | |
| gate | probe | |
