# The views case with a width of MP1 that is not a number.

set lambda 4.25

set sizes {
    MNB   {w 3     l 2.5   m 1}
    MT    {w 3     l 2.5   m 6}
    MNB2  {w 3     l 2.5   m 1}
    MPB   {w 7     l 2.5   m 1}
    MNB3  {w 3     l 2.5   m 1}
    MPB3  {w 1.5   l 1.25  m 1}
    MPB4  {w 7     l 2.5   m 1}
    MNB4  {w 1.5   l 3.5   m 1}
    MI1   {w 12.5  l 1.2   m 1}
    MI2   {w 12.5  l 1.2   m 1}
    MP1   {w 7.0.1    l 2.5   m 7}
    MP2   {w 7     l 2.5   m 7}
    MC1   {w 3.5   l 1.1   m 3}
    MC2   {w 3.5   l 1.1   m 3}
    MN3   {w 3.5   l 1.1   m 2}
    MN4   {w 3.5   l 1.1   m 2}
    ML1   {w 3.5   l 2.2   m 3}
    ML2   {w 3.5   l 2.2   m 3}
    MS    {w 6     l 0.6   m 1}
    RP    {w 0.35  l 10    m 1     series 5}
    RH    {w 0.35  l 2.75  m 2}
    CH    {w 10    l 12    m 2}
    MR    {w 0.5   l 1     m 1}
    MF    {w 8     l 1     m 1}
    MFB   {w 3     l 2.5   m 1}
    M1    {w 0.42  l 0.5   m 4}
    MG    {w 0.42  l 0.5   m 17}
}

set bounds {
    hold_cap 0.5e-12
    RH       {l_min 2.5 l_max 3}
}
