# ------------------------------------------------------------------
# spectroscopy.drawn.tcl -- drawn sizes of the spectroscopy channel
# ------------------------------------------------------------------

# Widths and lengths in um, m is the number of equal parallel units
# and series the number of equal strips in series. M1 and Mg are left
# to bin/golden size, and so are the widths of MI1 and MI2 and the
# length of RH. The reasons are in the sizing note of docs/.

set drawn {
    MNB   {w 20    l 2    m 2}
    MT    {w 20    l 2    m 14}
    MNB2  {w 20    l 2    m 2}
    MPB   {w 8.4   l 2    m 1}
    MNB3  {w 20    l 2    m 1}
    MPB3  {w 1     l 3    m 1}
    MPB4  {w 4     l 2    m 1}
    MNB4  {w 1     l 5    m 1}
    MI1   {l 1     m 1}
    MI2   {l 1     m 1}
    MP1   {w 8     l 2    m 10}
    MP2   {w 8     l 2    m 10}
    MC1   {w 8     l 1    m 4}
    MC2   {w 8     l 1    m 4}
    MN3   {w 8     l 1    m 2}
    MN4   {w 8     l 1    m 2}
    ML1   {w 8     l 2    m 4}
    ML2   {w 8     l 2    m 4}
    MS    {w 16    l 1    m 1}
    RP    {w 0.35  l 20   m 1  series 12}
    RH    {w 0.35  m 1}
    CH    {w 15.7  l 15.7 m 4}
    MR    {w 0.42  l 1    m 1}
    MF    {w 10    l 1    m 1}
    MFB   {w 10    l 2    m 1}
}
