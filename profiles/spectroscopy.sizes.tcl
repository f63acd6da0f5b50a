# ------------------------------------------------------------------
# spectroscopy.sizes.tcl -- hand sizes of the spectroscopy channel
# ------------------------------------------------------------------

# Widths and lengths in um, m is the number of equal parallel units
# and series the number of equal strips in series.
# The derivation of each value is in the sizing note of docs/.

set lambda 5.25

set sizes {
    MNB   {w 4     l 2    m 1}
    MT    {w 4     l 2    m 8}
    MNB2  {w 4     l 2    m 1}
    MPB   {w 8     l 2    m 1}
    MNB3  {w 4     l 2    m 1}
    MPB3  {w 1     l 1.5  m 1}
    MPB4  {w 8     l 2    m 1}
    MNB4  {w 1     l 4    m 1}
    MI1   {w 10    l 1    m 1}
    MI2   {w 10    l 1    m 1}
    MP1   {w 8     l 2    m 9}
    MP2   {w 8     l 2    m 9}
    MC1   {w 4     l 1    m 4}
    MC2   {w 4     l 1    m 4}
    MN3   {w 4     l 1    m 2}
    MN4   {w 4     l 1    m 2}
    ML1   {w 4     l 2    m 4}
    ML2   {w 4     l 2    m 4}
    MS    {w 8     l 0.5  m 1}
    MG    {w 0.42  l 0.5  m 21}
    RP    {w 0.35  l 20   m 1  series 18}
    M1    {w 0.42  l 0.5  m 4}
    RH    {w 0.35  l 3.4  m 1}
    CH    {w 15.7  l 15.7 m 4}
    MR    {w 0.42  l 1    m 1}
    MF    {w 10    l 1    m 1}
    MFB   {w 4     l 2    m 1}
}
