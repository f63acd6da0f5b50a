# Sizing study runs

These files give the operating-point figures quoted in the sizing note that `bin/golden` does not make. None of them runs in CI.

| File | Run | Gives |
|---|---|---|
| `operating.tcl`, `operating.spice` | `tclsh docs/sizing/operating.tcl scan` from the repository root, after `make` | the temperature scan of the operating point (sizing note, Section 8.1); the saturation margins come from `bin/golden size` itself |
| `crossings.tcl` | `tclsh docs/sizing/crossings.tcl ?JOBS?` from the repository root, after `signoff extract signoff/spectroscopy.toml` | the pulse, edge and droop benches on the extracted channel at sixteen points between the sign-off corners, and 40 mismatch samples at the two of largest error |

The operating-point script reads the schematic netlist `build/spectroscopy/spectroscopy.spice`, takes the model files of each corner point as the sign-off does, and prints its table in Markdown. Each run has its own folder under `build/spectroscopy/operating/` and one thread. M1's full-slope gate voltage and the resistance of the poly strips, which earlier hand runs gave, now come from `bin/golden constants` and `bin/golden size`.

The crossing script runs the sign-off's benches on `build/extracted/spectroscopy.spice`, holds every figure to the limits in `signoff/`, names each point where a held value lies more than 0.1 V from its peak or a node more than 0.1 V past a rail, and keeps its runs and `table.md` under `build/spectroscopy/crossings/`.
