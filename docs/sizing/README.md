# Hand-sizing runs

These decks give the simulated figures quoted in the sizing note. Each is run with `ngspice -b DECK` from this folder, with `set ngbehavior=hsa` in a `.spiceinit` as the kit asks. The A0,max deck reads the channel netlist with Mg taken out, written by `make -C ../.. schematic` followed by `sh without_mg.sh`.
