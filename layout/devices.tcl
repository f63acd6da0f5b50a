# ------------------------------------------------------------------
# devices.tcl -- device list and wiring of the PDH channel
# ------------------------------------------------------------------

# The layout generator's own list. The schematic is drawn apart, in
# xschem/channel.sch, and LVS compares the two.

# Terminals are drain gate source body for transistors, the two ends
# and the body for resistors, top and bottom plate for Ch.

set channel_ports {vdd vss in out rst ibias}

set channel_devices {
    MNB   nfet_g5v0d10v5     {ibias ibias vss  vss}
    MT    nfet_g5v0d10v5     {tail  ibias vss  vss}
    MNB2  nfet_g5v0d10v5     {pb    ibias vss  vss}
    MPB   pfet_g5v0d10v5     {pb    pb    vdd  vdd}
    MNB3  nfet_g5v0d10v5     {pcas  ibias vss  vss}
    MPB3  pfet_g5v0d10v5     {pcas  pcas  vdd  vdd}
    MPB4  pfet_g5v0d10v5     {ncas  pb    vdd  vdd}
    MNB4  nfet_g5v0d10v5     {ncas  ncas  vss  vss}
    MI1   nfet_05v0_nvt      {d1    sense tail vss}
    MI2   nfet_05v0_nvt      {d2    in    tail vss}
    MP1   pfet_g5v0d10v5     {d1    pb    vdd  vdd}
    MP2   pfet_g5v0d10v5     {d2    pb    vdd  vdd}
    MC1   pfet_g5v0d10v5     {f1    pcas  d1   vdd}
    MC2   pfet_g5v0d10v5     {x     pcas  d2   vdd}
    MN3   nfet_g5v0d10v5     {f1    ncas  s1   vss}
    MN4   nfet_g5v0d10v5     {x     ncas  s2   vss}
    ML1   nfet_g5v0d10v5     {s1    f1    vss  vss}
    ML2   nfet_g5v0d10v5     {s2    f1    vss  vss}
    MS    nfet_05v0_nvt      {gate  ncas  x    vss}
    MG    pfet_g5v0d10v5     {gate  gate  vdd  vdd}
    RP    res_high_po_0p35   {vdd   gate  vss}
    M1    pfet_g5v0d10v5     {sense gate  vdd  vdd}
    RH    res_high_po_0p35   {sense hold  vss}
    CH    cap_mim_m3_1       {hold  vss}
    MR    nfet_g5v0d10v5     {hold  rst   vss  vss}
    MF    nfet_05v0_nvt      {vdd   hold  out  vss}
    MFB   nfet_g5v0d10v5     {out   ibias vss  vss}
}
