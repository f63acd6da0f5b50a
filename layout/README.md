# Spectroscopy channel layout

The layout of the spectroscopy channel is drawn by `layout/channel.tcl`, a Magic script that places every device with the kit's device generators (`magic::gencell sky130::sky130_fd_pr__...`), draws the matched pairs as common-centroid arrays with end dummies, surrounds each group with one tap ring and wires everything on a fixed track scheme. The wiring is read from `layout/devices.tcl`, a device list kept apart from the drawn schematic `xschem/channel.sch` so that LVS compares two descriptions made apart, and the sizes from `build/spectroscopy/sizes.tcl`, so a new sizes file gives a new layout without any change to the script. With the sizes that `bin/golden size` writes for the spectroscopy channel the block measures 193.0 by 67.4 um, 13016 um2 (`signoff run` of 2026-12-23 on this layout; the common-centroid layout before the margins were widened measured 12699 um2, and the layout with one ring per device 9891 um2).

![Floorplan](../docs/spectroscopy_floorplan.png)

## 1 Build

The generator is run from the repository root once `build/spectroscopy/sizes.tcl` exists, which `make` provides.

    magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/channel.tcl

The run takes a few seconds and exits with status 1 when a device cannot be drawn or a matched group cannot be split into equal units. Its outputs are listed in the table below.

| File | Contents |
|---|---|
| `build/spectroscopy/spectroscopy.mag` | flat top cell `spectroscopy` |
| `build/spectroscopy/spectroscopy.gds` | GDS of the top cell, used by the sign-off |
| `build/spectroscopy/spectroscopy.lef` | LEF abstract written by Magic |
| `build/spectroscopy/sky130_fd_pr__*.mag` | generated device cells, before flattening |

The layout is checked with `signoff run signoff/spectroscopy.toml --only drc,lvs,pex` and with the project's three layout checks (`make rules` and `make supply`, Section 5). `make floorplan` renders `docs/spectroscopy_floorplan.png` from the GDS with `layout/picture.py`.

## 2 Floorplan

The PMOS devices sit in an upper row on one n-well tied to `vdd`. The NMOS devices, the native devices and the resistors `RP` and `RH` sit in a lower row on the substrate, which is `vss`. The routing channel lies between the two rows, and the hold capacitor `CH` stands to the right of the channel. Each row is a line of blocks, each in its own closed tap ring: the matched groups, and one block for the rest of the row.

| Row | Blocks, left to right | Rest of the row, left to right |
|---|---|---|
| upper | mirror, sources, rest | MPB3 MPB MPB4 MC1 MC2 |
| lower | input pair, loads, rest | RH MR MF MFB MNB MNB2 MNB3 MNB4 MT MN3 MN4 MS RP |

A device missing from these lists is appended to the rest of its row. In the rest of a row the `m` units of a transistor are drawn as fingers of one device, which LVS merges into the schematic's total width. The `series` strips of a resistor are drawn as one kit device with that many parallel strips, and metal1 bars join neighbouring strips at alternate ends. `RH`, which joins `sense` to `hold`, stands at the left end of the lower rest block, beside the input pair and below the mirror, so that the `sense` track stays short.

`CH` is one kit array of `m` units, 2 by 2 for the spectroscopy channel. The spacing between the MiM plates of neighbouring units is the single value `mim_spacing` (1.6 um) in the script. The MiM spacing rule (capm.2a) asks for 0.84 um.

## 3 Matched groups

Each matched group is one row of equal single-finger units of both devices, at one pitch and with their diffusions on one line, so that the gate centroids of the two devices coincide. A device of `m` units of width `w` is drawn as `m` units of that width, or as `2 m` units of half the width where the group's `split` is 2 (the input pair). The units of a group must come out equal in width and length, or the generator stops. A dummy of the same size stands at each end of the array, with its gate, source and drain on the ring's supply, which LVS drops as a shorted device.

The generator computes the order from the two unit counts, so that a new sizes file keeps the centroids together. Units stand in mirrored pairs about the middle of the row, and the pairs of the two devices are interleaved, each pair going to the device that has the smaller share of its pairs placed. A device with an odd count takes the middle slot. Where both counts are odd no mirrored order exists, so three units of each device take the offsets -3, +1, +2 and +3, -1, -2 about a middle dummy, which sum to zero, and the rest stand in pairs. A device of a single unit then takes the middle itself and dummies fill the other device's three partner offsets. One unit of each device has no such order, and the generator then draws the two a pitch apart, which the rule script fails (`tests/layout_order.test` holds the orders and lists this case as a miss). The orders for the spectroscopy channel are given in the table below (A is the first device, B the second, D a dummy).

| Group | Devices | Unit | Order | Gate |
|---|---|---|---|---|
| input pair | MI1, MI2 | 11.62 / 1 um, native | D A B B A D | a column for each unit (`sense`, `in`) |
| loads | ML1, ML2 | 8 / 2 um | D A B A B B A B A D | one bar on the channel side (`f1`) |
| sources | MP1, MP2 | 8 / 2 um | D A B A B A B A B A B B A B A B A B A B A D | one bar on the channel side (`pb`) |
| mirror | M1, MG | 0.42 / 0.5 um | D B5 A B5 A B3 A B5 A B5 D | one bar on the far side (`gate`) |

M1 has four units and MG twenty-three, so that lambda is set by units that see the same gradient. The mirror's gate bar runs on the far side of the row, away from the channel, so that no `gate` line crosses the drain lines of M1, and each drain of MG comes up to it in metal2. Its dummies are contacted on the channel side.

`layout/groups.txt` gives the nets of each group's two devices, by which `layout/layout_rules.py` finds them in the GDS and in the extracted netlist.

## 4 Guard rings and wells

Every block has one closed tap ring (p+ for the NMOS blocks, n+ in the well for the PMOS blocks), 0.29 um wide and 0.5 um clear of the devices and their wires. The contacts of a ring come in runs of 1 um every 3 um, with local interconnect over each run, and first metal only at the two body pins on the channel-side corners, where the ring's columns go down to the supply track, and where a dummy's gate is tied to it. The contacts of a body pin's run stop 0.12 um short of the ring's outer edge, as the tap must enclose them along the run (licon.7) where no other ring abuts this one; the first metal and its contacts to local interconnect keep the run's full length. A ring with a full row of contacts and first metal all round extracted to 1739 more supply resistors (3649 in all against 1910 for an earlier order of the same units), and its extracted pulse run at tt, 27 C took 96.1 s against 52.7 s, while its figures differed by at most 0.011 mV (`tclsh layout/supply_merge.tcl` on both on 2026-12-23, with other work on the machine, so the times compare only roughly). One n-well covers the whole upper row, 0.5 um beyond its rings, so that no gap between two wells falls under the well spacing rule.

## 5 Routing

Every device terminal is brought to a metal2 column that runs straight into the channel, where it lands by a via on the metal3 track of its net. The terminals are the drain and source strips, a metal1 bar that joins the gate contacts on the channel side (or a group's gate bar), and the ring's body pins. The far end of a resistor chain with an odd strip count, such as `RH`, is first led out beside the device in metal1.

The channel holds one horizontal metal3 track for each net of the upper row and, below them, one for each net of the lower row, in the order of the table below. `sense`, which both rows use, has a single track in the middle. A net used by both rows otherwise has one track in each half, and the two are joined by a metal2 connector at the right end of the channel. The `vdd` and `vss` tracks are 2.4 um wide, run next to their rows, and are joined by six connector columns, so that the supply wiring's IR drop stays out of the held value. The bottom plate net (`vss`) takes the lowest track and runs on into the metal3 bottom plates of `CH`. The top plates are joined in metal4 above the array and come down in metal4 to the `hold` track.

| Part of the channel | Tracks, top to bottom |
|---|---|
| upper | vdd gate x f1 d2 d1 pcas pb ncas |
| middle | sense |
| lower | pb hold pcas ibias ncas out tail d1 d2 s1 s2 f1 x gate in rst vdd vss |

`hold` lies between two bias lines near the top of the lower half, so that only the columns of `sense` and `pb` cross it, and the nets that swing at the peak or at reset (`gate`, `x`, `rst`, `in`) run far from both quiet nets. The `sense` track reaches only the columns of M1, MI1 and RH, at the left of the channel, while `gate` runs from the mirror's bar to the right, so the two cross nowhere.

The wiring capacitances from `sense` and `hold` to the swinging nets, read from the sign-off command's RC extraction by `tclsh layout/coupling.tcl`, are given in the table below. The layout with one ring per device is the netlist of the CI run of 2026-12-23 on commit 08ba276. The figures of this layout come from `make rules` on 2026-12-24, after the margins of the sizing note's Section 8 were widened; the common-centroid layout before that change read the same figures to the printed digit.

| Pair | Limit | One ring per device | This layout |
|---|---|---|---|
| sense - gate | 1.0 fF | 4.245 fF | 0.334 fF |
| sense - x | 0.5 fF | 0.350 fF | 0 |
| sense - rst | 0.5 fF | 0.050 fF | 0.010 fF |
| sense - in | 0.5 fF | 0.011 fF | 0.048 fF |
| hold - gate | 0.5 fF | 0.349 fF | 0.049 fF |
| hold - x | 0.5 fF | 0.010 fF | 0.047 fF |
| hold - rst | 0.5 fF | 0.218 fF | 0.196 fF |
| hold - in | 0.5 fF | 0 | 0 |

The couplings to quiet nets are printed but not limited. The largest are `sense` to `d1` (4.32 fF, 7.90 fF with one ring per device) and `tail` (3.34 fF), the drain and source of MI1 whose gate `sense` is, and `hold` to `pb` and `pcas` (7.90 and 7.16 fF), its neighbour tracks, and to `out` (3.04 fF, 1.09 fF with one ring per device), which follows `hold` through MF.

The supply check (`tclsh layout/supply_merge.tcl`) runs the pulse bench at tt, 3.3 V, 27 C on the extracted netlist and on a copy in which every vdd and vss piece is merged into one node, each run on one thread. The table below gives its figures for three layouts. The layout with one ring per device is the netlist of the CI run on commit 08ba276, and the common-centroid layout is `signoff extract` of commit 6d4c526, both from runs of the script on 2026-12-23 under `taskset` with each of its two runs on a core of its own. This layout, with the widened margins, is `make supply` of 2026-12-24, its two runs side by side on an otherwise idle eight-core machine, where the common-centroid layout took 49.3 s and 16.7 s.

| Figure | One ring per device, extracted | merged | Common centroid, extracted | merged | This layout, extracted | merged |
|---|---|---|---|---|---|---|
| error_max | 6.854 mV | 5.982 mV | 8.577 mV | 8.537 mV | 7.750 mV | 7.714 mV |
| error_0v5 | -4.038 mV | -3.282 mV | -5.639 mV | -5.603 mV | -5.084 mV | -5.053 mV |
| error_1v5 | -5.202 mV | -4.348 mV | -6.891 mV | -6.853 mV | -6.179 mV | -6.146 mV |
| error_2v5 | -6.854 mV | -5.982 mV | -8.577 mV | -8.537 mV | -7.750 mV | -7.714 mV |
| largest move | 0.872 mV | | 0.040 mV | | 0.036 mV | |
| resistors | 2171 | 534 | 1905 | 538 | 2021 | 604 |
| run time on one core | 43.9 s | 12.8 s | 44.0 s | 15.1 s | 51.3 s | 17.2 s |

The common-centroid layout's extracted run took as long as the first although it had 266 fewer resistors, and merging the supply pieces still makes a run about three times faster. Its held value was about 1.7 mV lower at every level than with one ring per device. The `gate` line beside `sense` coupled the gate's rise after the peak into `sense` and pushed the held value up by about that much, a term that the budget's Cgd term, which counts M1 alone, does not hold. This layout's wider bias and tail devices add 116 resistors and about 4 % to the extracted run against the common-centroid layout, on the same basis.

## 6 Labels

The ports are labelled on metal3 at the left end of their tracks and made ports in the schematic's order. The other labels name internal nets, so that benches can read the nodes of the extracted netlist (for example `v(xdut.hold)`) and the rule script can find the matched groups by net. Both sets are listed below.

| Label | Kind | Index |
|---|---|---|
| vdd | port | 1 |
| vss | port | 2 |
| in | port | 3 |
| out | port | 4 |
| rst | port | 5 |
| ibias | port | 6 |
| hold, sense, gate, tail, d1, d2, s1, s2, f1, pb, x | probe | |
